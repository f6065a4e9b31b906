import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

TIMING = """[INFO] reading the routed design
result setup_slack_ns 9.3793
result hold_slack_ns -0.0310
result electrical_violations 0
result cells 475
result cell_area_um2 7188.7
result die_width_um 159.84
result die_height_um 159.84
"""

VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def write_route(base, drc_violations, logged_drc, antenna_nets, logged_antenna):
    reports, logs = base / "reports", base / "logs"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(VIOLATION * drc_violations)
    (reports / "drt_antennas.log").write_text("".join(f"Net: net{index}\n  Pin: x\n" for index in range(antenna_nets)))
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 7.\n"
        f"[INFO DRT-0199]   Number of violations = {logged_drc}.\n"
        f"[INFO ANT-0002] Found {logged_antenna} net violations.\n")
    return reports, logs


def test_timing_figures_keep_their_sign(tmp_path):
    log = tmp_path / "timing_slow.log"
    log.write_text(TIMING)
    figures = run_flow.read_timing(log)
    assert figures["setup_slack_ns"] == 9.3793
    assert figures["hold_slack_ns"] == -0.031
    assert figures["cells"] == 475


def test_timing_without_a_figure_fails(tmp_path):
    log = tmp_path / "timing_fast.log"
    log.write_text(TIMING.replace("result hold_slack_ns -0.0310\n", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_timing(log)


def test_garbled_or_repeated_timing_fails(tmp_path):
    log = tmp_path / "timing_slow.log"
    log.write_text(TIMING.replace("9.3793", "nan"))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_timing(log)
    log.write_text(TIMING + "result setup_slack_ns 1.0\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_timing(log)


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_timing(tmp_path / "timing_slow.log")


def test_route_violations_count_both_reports(tmp_path):
    reports, logs = write_route(tmp_path, 2, 2, 3, 3)
    assert run_flow.route_violations(reports, logs) == (2, 3)


def test_route_reports_that_disagree_with_the_log_fail(tmp_path):
    reports, logs = write_route(tmp_path / "drc", 2, 0, 0, 0)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(reports, logs)
    reports, logs = write_route(tmp_path / "antenna", 0, 0, 1, 0)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(reports, logs)


def test_route_log_without_counts_fails(tmp_path):
    reports, logs = write_route(tmp_path, 0, 0, 0, 0)
    (logs / "5_2_route.log").write_text("[INFO] routing done\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(reports, logs)
