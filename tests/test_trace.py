import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trace  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB = 6.25e-3

# -8.455 mV on the ideal model converts to 254: D1 = 3, D2 = 0, D3 = 6
CODE = 254


def model_reads(case="trace_model_ideal.txt"):
    return trace.model_reads((CASES / case).read_text())


def transistor_figures(changes=None):
    reads = model_reads()
    figures = {name: value for (name, *_), value in zip(trace.READS, reads)}
    for name, change in (changes or {}).items():
        figures[name] += change
    return figures


def figure(changes, transistor_code=CODE, model_code=CODE):
    differences = trace.compare(trace.transistor_reads(transistor_figures(changes)), model_reads(),
                                transistor_code, model_code)
    return trace.worst(differences)


def test_decisions_in_strobe_order():
    assert trace.decisions(254) == [0, 1, 1, 0, 0, 0, 1, 1, 0]
    assert trace.decisions(0) == [0, 0, 0, 1, 1, 1, 0, 0, 0]
    with pytest.raises(trace.TraceError):
        trace.decisions(512)


def test_equal_reads_give_zero():
    assert figure({}) == (0.0, "phase1_bit2")


def test_each_phase_is_referred_to_the_input():
    # one LSB at the input is 6.25 mV in phase 1 and the first residue, 50 mV in phase 2 and the
    # second residue, 400 mV in phase 3
    assert figure({"phase1_bit0": 2 * LSB})[0] == pytest.approx(2.0)
    assert figure({"residue_1": -LSB})[0] == pytest.approx(1.0)
    assert figure({"phase2_bit1": 8 * LSB})[0] == pytest.approx(1.0)
    assert figure({"residue_2": 8 * LSB})[0] == pytest.approx(1.0)
    assert figure({"phase3_bit1": 0.2})[0] == pytest.approx(0.5)


def test_worst_in_both_orders():
    early, late = {"phase1_bit0": 0.3 * LSB}, {"phase3_bit0": 64 * 0.2 * LSB}
    assert figure(early | late) == (pytest.approx(0.3), "phase1_bit0")
    early, late = {"phase1_bit0": 0.2 * LSB}, {"phase3_bit0": 64 * 0.3 * LSB}
    assert figure(early | late) == (pytest.approx(0.3), "phase3_bit0")


def test_a_read_beyond_the_window_does_not_count_but_a_residue_does():
    # phase 2's bit-2 read lies at -1.53 V, outside 0.8 V, and phase 1's bit-1 read at 0.79 V inside
    assert figure({"phase2_bit2": 0.5, "phase1_bit1": 0.1 * LSB}) == (pytest.approx(0.1), "phase1_bit1")
    reads = trace.transistor_reads(transistor_figures({"residue_1": 0.5}))
    reads[3] = 0.9
    differences = trace.compare(reads, model_reads(), CODE, CODE)
    assert "residue_1" in differences and "phase2_bit2" not in differences


def test_a_decision_that_differs_names_the_read_after_it():
    # 254 and 246 differ in phase 2's bit 0 (D2 0 and 1), which comes before the second residue
    with pytest.raises(trace.TraceError, match="residue_2"):
        figure({}, transistor_code=254, model_code=246)
    # 254 and 255 differ only in the last decision, which no read follows
    assert figure({}, transistor_code=254, model_code=255)[0] == 0.0


def test_missing_or_garbled_reads_fail():
    figures = transistor_figures()
    del figures["phase2_bit0"]
    with pytest.raises(trace.TraceError, match="phase2_bit0"):
        trace.transistor_reads(figures)
    for case in ["trace_model_short.txt", "trace_model_garbled.txt", "trace_model_wrong_cycle.txt"]:
        with pytest.raises(trace.TraceError):
            model_reads(case)
    with pytest.raises(trace.TraceError):
        trace.worst({})
