import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import edges  # noqa: E402

LSB = edges.LSB_MV


def converter(shifts_lsb):
    """An ideal quantiser whose lower edges of the listed codes are moved by so many LSB."""
    def code_of(vin_mv):
        code = min(511, max(0, math.floor(vin_mv / LSB) + 256))
        for moved, shift in shifts_lsb.items():
            if code == moved - 1 and vin_mv >= (moved - 256 + shift) * LSB:
                return moved
            if code == moved and vin_mv < (moved - 256 + shift) * LSB:
                return moved - 1
        return code
    return code_of


def search(shifts_lsb, guesses_lsb=None):
    code_of = converter(shifts_lsb)
    guesses = {code: (code - 256 + (guesses_lsb or {}).get(code, 0.0)) * LSB for code in edges.CODES}
    finder = edges.EdgeSearch(guesses)
    conversions = 0
    for _ in range(20):
        probes = finder.probes()
        if not probes:
            break
        for vin in probes:
            finder.record(vin, code_of(vin))
            conversions += 1
    return finder.edges(), conversions


@pytest.mark.parametrize("shift", [0.37, -0.37, 0.9, -0.9])
def test_moved_edges_are_found_to_half_the_resolution(shift):
    found, _ = search({255: shift, 383: -shift})
    assert found[255] == pytest.approx((-1 + shift) * LSB, abs=0.05 * LSB)
    assert found[383] == pytest.approx((127 - shift) * LSB, abs=0.05 * LSB)
    assert found[128] == pytest.approx(-128 * LSB, abs=0.05 * LSB)


@pytest.mark.parametrize("miss", [2.6, -2.6])
def test_a_guess_far_off_is_stepped_away_from(miss):
    found, _ = search({}, {255: miss, 384: -miss})
    assert found[255] == pytest.approx(-LSB, abs=0.05 * LSB)
    assert found[384] == pytest.approx(128 * LSB, abs=0.05 * LSB)


def test_a_good_guess_takes_few_conversions():
    _, conversions = search({}, {code: 0.01 for code in edges.CODES})
    assert conversions <= 5 * len(edges.CODES)


def test_a_converter_that_is_not_monotonic_fails():
    finder = edges.EdgeSearch({255: -LSB})
    finder.record(-10.0, 255)
    with pytest.raises(edges.SearchError):
        finder.record(-5.0, 254)


def test_an_edge_not_yet_bracketed_fails():
    finder = edges.EdgeSearch({255: -LSB})
    finder.record(-LSB, 255)
    with pytest.raises(edges.SearchError, match="255"):
        finder.edges()


def test_table_gives_the_difference_in_lsb():
    text = edges.table([("tt", 3, 255, -8.0, -6.25, -0.28)])
    assert "| tt | 3 | 255 | -8.000 | -6.250 | -0.280 |" in text
