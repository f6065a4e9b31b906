import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(Path(__file__).parent))
import draw_rule_cases  # noqa: E402
import rules  # noqa: E402

RULE_NAMES = ["LU.b"] + [rule.name for rule in rules.SPACE_RULES]
MEASURED = draw_rule_cases.measured_cases()
LINE = re.compile(r"^(\S+)\s+(\d+)\s")


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(Path(__file__).parent / "draw_rule_cases.py"), str(folder)], check=True)
    return folder


def run(*args):
    command = [sys.executable, str(ROOT / "layout" / "rules.py")] + [str(arg) for arg in args]
    return subprocess.run(command, capture_output=True, text=True)


def measure(capsys, *args):
    status = rules.main([str(arg) for arg in args])
    out = capsys.readouterr().out
    return status, out


def counts(out):
    found = {}
    for line in out.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in RULE_NAMES:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = int(match.group(2))
    assert sorted(found) == sorted(RULE_NAMES), out
    return found


# counts of every drawn case
@pytest.mark.parametrize("name", sorted(MEASURED))
def test_case_count(drawn, capsys, name):
    expected = {rule: MEASURED[name][1].get(rule, 0) for rule in RULE_NAMES}
    status, out = measure(capsys, drawn / f"{name}.gds")
    assert counts(out) == expected
    assert status == (1 if any(expected.values()) else 0)


def test_every_rule_has_a_fail_and_a_pass():
    for rule in RULE_NAMES:
        fails = [name for name, (_, expected) in MEASURED.items() if expected.get(rule)]
        assert fails, rule
    stems = {rule.lower().replace(".", "_") for rule in RULE_NAMES if rule != "LU.b"}
    for stem in stems:
        for suffix in ("fail", "pass", "run_at_limit", "width_at_limit"):
            assert f"{stem}_{suffix}" in MEASURED


# reported values
def test_metal1_space_is_reported_in_microns(drawn, capsys):
    _, out = measure(capsys, drawn / "m1_e_fail.gds")
    line = next(line for line in out.splitlines() if line.startswith("M1.e"))
    assert "space 0.210 um" in line


def test_topmetal2_space_is_reported_in_microns(drawn, capsys):
    _, out = measure(capsys, drawn / "tm2_br_fail.gds")
    line = next(line for line in out.splitlines() if line.startswith("TM2.bR"))
    assert "space 4.990 um" in line


@pytest.mark.parametrize("name", ["m1_e_closer_below", "m1_e_closer_above"])
def test_each_gap_keeps_its_own_space(drawn, capsys, name):
    _, out = measure(capsys, drawn / f"{name}.gds")
    line = next(line for line in out.splitlines() if line.startswith("M1.e"))
    assert line.count("space 0.200 um") == 1
    assert line.count("space 0.210 um") == 1


def test_only_the_far_end_of_a_strip_is_flagged(drawn, capsys):
    _, out = measure(capsys, drawn / "lu_b_long_strip.gds")
    line = next(line for line in out.splitlines() if line.startswith("LU.b"))
    assert "(19.000, 0.000) to (30.000, 1.000)" in line


# top cell choice
def test_named_cell_is_measured(drawn, capsys):
    status, out = measure(capsys, drawn / "two_top_cells.gds", "--cell", "LEFT")
    assert status == 1
    assert counts(out)["M1.e"] == 1
    status, out = measure(capsys, drawn / "two_top_cells.gds", "--cell", "RIGHT")
    assert status == 0
    assert counts(out)["M1.e"] == 0


# command line
def test_command_line_exit_codes(drawn):
    failing = run(drawn / "m1_e_fail.gds")
    assert failing.returncode == 1
    assert counts(failing.stdout)["M1.e"] == 1
    passing = run(drawn / "m1_e_pass.gds")
    assert passing.returncode == 0
    assert sum(counts(passing.stdout).values()) == 0


# inputs that must fail
def assert_refused(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    assert_refused(run(tmp_path / "absent.gds"), "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_refused(run(path), "not a GDS file")


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("LU.b 0\n")
    assert_refused(run(path), "not a GDS file")


def test_truncated_gds_fails(drawn, tmp_path):
    data = (drawn / "m1_e_fail.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    assert_refused(run(path), "unreadable GDS")


def test_garbled_gds_fails(drawn, tmp_path):
    data = (drawn / "m1_e_fail.gds").read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(data[:6] + bytes(range(256)) * 2)
    assert_refused(run(path), "unreadable GDS")


def test_two_top_cells_fail_without_a_name(drawn):
    assert_refused(run(drawn / "two_top_cells.gds"), "2 top cells (LEFT, RIGHT)")


def test_unknown_cell_name_fails(drawn):
    assert_refused(run(drawn / "two_top_cells.gds", "--cell", "NOPE"), "no cell named NOPE")


def test_undefined_cell_fails(drawn):
    assert_refused(run(drawn / "undefined_cell.gds"), "not defined in the file: MISSING")


def test_layout_without_a_measured_layer_fails(drawn):
    assert_refused(run(drawn / "no_measured_layer.gds"), "no shape on any layer")
