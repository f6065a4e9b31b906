import shutil
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"


def make_run(out, crossing, bench, console, run_log=None, core=None):
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "layouts.txt").write_text("core build/gds/core.gds sha256 0123\n")
    (out / "logs" / f"{crossing}.{bench}.log").write_text(console)
    folder = out / "runs" / crossing / bench
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    if run_log is not None:
        # the convert command bench keeps its conversion's ngspice log one level down
        run = folder / "spec" / bench / crossing / ("transistors" if bench == "convert" else "")
        run.mkdir(parents=True)
        (run / "run.log").write_text(run_log)
    if core is not None:
        (folder / "netlists" / "core.spice").write_text(core)


def settle_run(out, run_log=None, console=None, core=None):
    make_run(out, "slow_hot", "settle",
             console if console is not None else (CASES / "crossings_settle.log").read_text(),
             run_log if run_log is not None else (CASES / "crossings_settle_run.log").read_text(),
             core if core is not None else (CASES / "crossings_core.spice").read_text())


def only(monkeypatch, *benches):
    monkeypatch.setattr(crossings, "CROSSINGS", [crossings.Crossing("slow_hot", "ss", 3.0, 105,
                                                                    benches=list(benches))])


def test_figures_come_in_printed_order_from_the_extracted_core(tmp_path):
    settle_run(tmp_path)
    result = crossings.read_run(tmp_path, "slow_hot", "settle")
    assert result["figures"] == [("error_mv", 0.1), ("error_mv", 0.2)]
    assert result["source"] == "extracted core"
    assert result["failure"] == ""
    assert result["exit"] == 0 and result["wall_s"] == 185
    assert result["rows"] == ["residue_settling, met on the extracted layout: 0.2 mV (at most 1) at slow_hot"]


def test_a_failed_run_is_kept_as_a_failure(tmp_path):
    make_run(tmp_path, "slow_hot", "ota_loop", (CASES / "crossings_failure.log").read_text(),
             (CASES / "crossings_ota_loop_run.log").read_text())
    result = crossings.read_run(tmp_path, "slow_hot", "ota_loop")
    assert result["figures"] == []
    assert result["failure"].startswith("ngspice: error: the cmfb did not settle")
    assert result["exit"] == 1
    assert result["source"] == "schematic"


def test_a_run_with_parameters_is_read():
    result = crossings.parse_console((CASES / "crossings_convert.log").read_text(), "convert", "fast_cold")
    assert result["failure"] == "" and result["exit"] == 1
    assert [row.split(",")[0] for row in result["misses"]] == ["model_agreement"]
    figures = crossings.parse_figures("code = 192\nerror_lsb = 1\npower_uw = 41.2\nvin = -403.125\n", "convert")
    assert figures == [("code", 192.0), ("error_lsb", 1.0), ("power_uw", 41.2)]


def test_a_nonzero_exit_without_a_message_is_a_failure():
    text = (CASES / "crossings_settle.log").read_text().replace("exit 0,", "exit 2,")
    assert crossings.parse_console(text, "settle", "slow_hot")["failure"].startswith("signoff exited with 2")


def test_a_figure_that_is_no_number_fails(tmp_path):
    settle_run(tmp_path, run_log=(CASES / "crossings_settle_run.log").read_text().replace("= 0.2", "= O.2"))
    with pytest.raises(ValueError):
        crossings.read_run(tmp_path, "slow_hot", "settle")


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(ValueError, match="nan"):
        crossings.parse_figures("error_mv = nan\n", "settle")


def test_a_passed_run_without_its_figures_fails(tmp_path):
    settle_run(tmp_path, run_log="Note: Simulation executed from .control section\n")
    with pytest.raises(ValueError, match="printed none"):
        crossings.read_run(tmp_path, "slow_hot", "settle")


def test_a_passed_run_without_its_ngspice_log_fails(tmp_path):
    settle_run(tmp_path)
    shutil.rmtree(tmp_path / "runs" / "slow_hot" / "settle" / "spec")
    with pytest.raises(ValueError, match="0 ngspice logs"):
        crossings.read_run(tmp_path, "slow_hot", "settle")


def test_a_core_not_marked_as_extracted_fails(tmp_path):
    settle_run(tmp_path, core=".subckt core ap an vdd vss\n.ends core\n")
    with pytest.raises(ValueError, match="not marked"):
        crossings.read_run(tmp_path, "slow_hot", "settle")


def test_a_run_that_did_not_finish_fails():
    text = "".join(line for line in (CASES / "crossings_settle.log").read_text().splitlines(True)
                   if not line.startswith("exit "))
    with pytest.raises(ValueError, match="exit line"):
        crossings.parse_console(text, "settle", "slow_hot")


def test_a_log_of_another_corner_fails():
    with pytest.raises(ValueError, match="no result line"):
        crossings.parse_console((CASES / "crossings_settle.log").read_text(), "settle", "fast_cold")


def test_an_empty_log_fails():
    with pytest.raises(ValueError):
        crossings.parse_console("", "settle", "slow_hot")


def test_a_missing_log_fails(tmp_path, monkeypatch):
    only(monkeypatch, "settle")
    (tmp_path / "layouts.txt").write_text("core build/gds/core.gds sha256 0123\n")
    with pytest.raises(ValueError, match="no log"):
        crossings.collect(tmp_path)


def test_a_run_without_its_layout_record_fails(tmp_path, monkeypatch):
    only(monkeypatch, "settle")
    settle_run(tmp_path)
    (tmp_path / "layouts.txt").unlink()
    with pytest.raises(ValueError, match="no record of the layouts"):
        crossings.collect(tmp_path)


def test_collect_lists_each_failure(tmp_path, monkeypatch):
    only(monkeypatch, "settle", "ota_loop")
    settle_run(tmp_path)
    make_run(tmp_path, "slow_hot", "ota_loop", (CASES / "crossings_failure.log").read_text(),
             (CASES / "crossings_ota_loop_run.log").read_text())
    failures = crossings.collect(tmp_path)
    assert len(failures) == 1 and failures[0].startswith("slow_hot ota_loop: ngspice: error")
    summary = (tmp_path / "summary.md").read_text()
    assert summary.startswith("layout simulated: core build/gds/core.gds sha256 0123")
    assert "| slow_hot | settle | error_mv 0.1, error_mv 0.2 | extracted core |" in summary
    assert "1 failures and rows short of their limit" in summary
    assert "ota_phase_margin (not measured)" in summary
    assert (tmp_path / "figures.csv").read_text().splitlines()[1] == "slow_hot,settle,error_mv,0.1,extracted core"


def test_a_missed_row_is_listed_and_a_pending_row_is_not(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("tracyc:spec:model_agreement  the model is not built\n")
    monkeypatch.setattr(crossings, "PENDING", pending)
    monkeypatch.setattr(crossings, "CROSSINGS", [
        crossings.Crossing("slow_cold_bcs", "ss", 3.0, -40, passives="bcs", benches=["ota_loop"]),
        crossings.Crossing("fast_cold", "ff", 3.6, -40, benches=["convert"])])
    make_run(tmp_path, "slow_cold_bcs", "ota_loop", (CASES / "crossings_missed.log").read_text(),
             (CASES / "crossings_missed_run.log").read_text())
    make_run(tmp_path, "fast_cold", "convert", (CASES / "crossings_convert.log").read_text(),
             "error_lsb = 1\n", (CASES / "crossings_core.spice").read_text())
    failures = crossings.collect(tmp_path)
    assert failures == ["slow_cold_bcs ota_loop: ota_phase_margin, missed on the schematic: "
                        "59.9711 deg (at least 60) at slow_cold_bcs"]
    summary = (tmp_path / "summary.md").read_text()
    assert "| fast_cold | convert | error_lsb 1 | extracted core | model_agreement (pending) |" in summary
    assert "| slow_cold_bcs | ota_loop | pm_deg 59.971, cm_pm_deg 94.848 | schematic |" in summary


def make_project(root, layout=True):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "tracyc.limits.toml").write_text(
        '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "slow_cold"\n')
    (root / "signoff" / "tracyc.toml").write_text(
        'include = "signoff/tracyc.limits.toml"\n\n[[cell]]\nname = "core"\n'
        'layout = "build/gds/core.gds"\nparasitics = "c"\n')
    if layout:
        (root / "build" / "gds").mkdir(parents=True)
        (root / "build" / "gds" / "core.gds").write_bytes(b"drawn core")


def test_the_configuration_holds_every_crossing_and_a_copy_of_the_core(tmp_path, monkeypatch):
    make_project(tmp_path)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    out = tmp_path / "build" / "crossings"
    out.mkdir(parents=True)
    config = tomllib.loads(crossings.write_config(out).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    low = corners["fast_hot_low_supply"]
    assert (low["process"], low["vdd"], low["temp"], low["params"]["vddd"]) == ("ff", 3.0, 105, 1.08)
    assert "res" not in low
    assert corners["slow_cold_bcs"]["cap"] == "bcs"
    assert corners["fast_hot_wcs"]["res"] == "wcs"
    assert corners["shifter_limit"]["vdd"] == 3.6 and corners["shifter_limit"]["params"]["vddd"] == 1.08
    assert config["cell"][0]["layout"] == "build/crossings/layouts/core.gds"
    assert (out / "layouts" / "core.gds").read_bytes() == b"drawn core"
    assert (out / "layouts.txt").read_text().startswith("core build/gds/core.gds sha256 ")


def test_a_missing_core_layout_fails(tmp_path, monkeypatch):
    make_project(tmp_path, layout=False)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="layout of core is missing"):
        crossings.write_config(tmp_path)


def test_a_crossing_named_like_a_corner_of_the_specification_fails(tmp_path, monkeypatch):
    make_project(tmp_path)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "CROSSINGS", [crossings.Crossing("slow_cold", "ss", 3.0, -40)])
    with pytest.raises(ValueError, match="already used"):
        crossings.write_config(tmp_path)


def test_the_range_ends_beside_a_crossing_are_left_out():
    text = ("$ signoff sim build/crossings/tracyc.toml ota_open_loop --corner slow_hot\n"
            "ota_open_loop slow_hot: gain_db=105.53\n"
            "ota_open_loop slow_hot temp=-40 vdd=3.0: gain_db=108.88\n"
            "ota_open_loop slow_hot temp=105 vdd=3.6: ngspice: doAnalyses: TRAN:  Timestep too small\n"
            "row ota_dc_gain, met on the schematic: 105.526 dB (at least 75) at slow_hot\n"
            "exit 0, wall 91 s\n")
    result = crossings.parse_console(text, "ota_open_loop", "slow_hot")
    assert result["failure"] == "" and result["exit"] == 0
    with pytest.raises(ValueError, match="no result line"):
        crossings.parse_console(text.replace("ota_open_loop slow_hot: gain_db=105.53\n", ""), "ota_open_loop", "slow_hot")


def test_the_runs_of_the_range_ends_are_not_read(tmp_path):
    settle_run(tmp_path)
    beside = tmp_path / "runs" / "slow_hot" / "settle" / "spec" / "settle" / "slow_hot_temp_-40_vdd_3.6"
    beside.mkdir(parents=True)
    (beside / "run.log").write_text("error_mv = 7\n")
    assert crossings.read_run(tmp_path, "slow_hot", "settle")["figures"] == [("error_mv", 0.1), ("error_mv", 0.2)]
