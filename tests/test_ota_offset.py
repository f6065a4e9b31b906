import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_offset.sp"
FEEDBACK_N = "vfeedback_n outn inp 0"
REFERENCE = "ireference bench_supply bias_diode 1u"

# kit models without mismatch, typical corner, and the two cells the bench uses
HEADER = """.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include {root}/cells/ota.spice
.include {root}/cells/tg.spice
"""


def run_bench(tmp_path, text):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    title, body = text.split("\n", 1)
    deck = tmp_path / "ota_offset.sp"
    deck.write_text(title + "\n" + HEADER.format(root=ROOT) + body)
    spiceinit = pdk / "libs.tech/ngspice/.spiceinit"
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def offset_mv(log):
    found = re.findall(r"^offset_mv = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, log[-3000:]
    return float(found[0])


def with_input_shift(shift_mv):
    # a source in series with the positive input adds shift_mv to the offset
    text = BENCH.read_text()
    assert text.count(FEEDBACK_N) == 1
    return text.replace(FEEDBACK_N, f"vfeedback_n inp outn {shift_mv}m")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    code, log = run_bench(tmp_path_factory.mktemp("nominal"), BENCH.read_text())
    assert code == 0, log[-3000:]
    return offset_mv(log)


def test_nominal_offset_is_small(nominal):
    assert abs(nominal) < 0.05


@pytest.mark.parametrize("shift_mv", [1.0, -1.0])
def test_known_input_shift(tmp_path, nominal, shift_mv):
    code, log = run_bench(tmp_path, with_input_shift(shift_mv))
    assert code == 0, log[-3000:]
    assert offset_mv(log) - nominal == pytest.approx(shift_mv, abs=0.01)


def test_dead_bias_prints_no_figure(tmp_path):
    text = BENCH.read_text()
    assert text.count(REFERENCE) == 1
    _, log = run_bench(tmp_path, text.replace(REFERENCE, "ireference bench_supply bias_diode 0"))
    assert "offset_mv" not in log
    assert "error: no figure printed" in log
