import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import transfer  # noqa: E402

CASES = Path(__file__).parent / "cases"

# the record was made from these terms, the trim-4 levels of model_ladder_run.log, an OTA gain of
# 80 dB and an OTA offset of 0.5 mV
KNOWN = {
    "sample_gain_1": 1.0105, "sample_offset_1_v": 0.0004, "transfer_gain_1": 8.0372, "transfer_offset_1_v": 1.6168,
    "sample_gain_2": 0.9902, "sample_offset_2_v": -0.0027, "transfer_gain_2": 7.9504, "transfer_offset_2_v": 1.5962}
LEVELS = [-1.60315, -1.20428, -0.80098, -0.402093, 0.0, 0.398864, 0.802167, 1.20106]


def known_reads():
    return transfer.parse_transfer((CASES / "transfer_known.log").read_text())


def test_record_of_known_terms_gives_them_back():
    terms = transfer.transfer_terms(known_reads(), LEVELS, 1e4, 0.0005)
    assert sorted(terms) == sorted(KNOWN)
    for name, value in KNOWN.items():
        assert terms[name] == pytest.approx(value, rel=1e-6, abs=1e-7), name


def test_reads_in_order_with_codes():
    reads = known_reads()
    assert [read["codes"] for read in reads] == [[2, 6, 6], [4, 4, 3], [6, 1, 1]]
    assert reads[1]["vin"] == pytest.approx(0.17195)
    assert reads[2]["y2_held"] == pytest.approx(0.318004097)


def test_finite_gain_and_offset_come_off():
    # ignoring the OTA's static error and offset moves the terms away from the known ones
    terms = transfer.transfer_terms(known_reads(), LEVELS, 1e12, 0.0)
    assert terms["transfer_offset_1_v"] != pytest.approx(KNOWN["transfer_offset_1_v"], abs=1e-4)
    assert terms["sample_offset_1_v"] != pytest.approx(KNOWN["sample_offset_1_v"], abs=1e-6)
    assert terms["transfer_gain_1"] != pytest.approx(KNOWN["transfer_gain_1"], abs=1e-4)


def test_missing_line_fails():
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer((CASES / "transfer_missing.log").read_text())


def test_garbled_number_fails():
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer((CASES / "transfer_garbled.log").read_text())


def test_two_residues_fail():
    with pytest.raises(transfer.TransferError):
        transfer.transfer_terms(known_reads()[:2], LEVELS, 1e4, 0.0005)


def test_levels_without_zero_at_mid_scale_fail():
    with pytest.raises(transfer.TransferError):
        transfer.transfer_terms(known_reads(), [level + 0.001 for level in LEVELS], 1e4, 0.0005)


def test_command_prints_the_terms(capsys):
    arguments = [str(CASES / "transfer_known.log"), str(CASES / "model_ladder_run.log"), str(CASES / "transfer_ota.log")]
    assert transfer.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["transfer_gain_1"]) == pytest.approx(KNOWN["transfer_gain_1"], rel=1e-6)
    assert float(printed["sample_offset_2_v"]) == pytest.approx(KNOWN["sample_offset_2_v"], rel=1e-5)


def test_command_fails_on_a_missing_line():
    arguments = [str(CASES / "transfer_missing.log"), str(CASES / "model_ladder_run.log"), str(CASES / "transfer_ota.log")]
    assert transfer.main(arguments) == 1
