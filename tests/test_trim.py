import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB = trim.LSB_MV


def quantiser(level, lower_255, upper_256):
    """Codes of a converter whose code 255 starts at lower_255 and code 256 ends at upper_256, with
    the edge between them at 0 mV and ideal codes beyond."""
    if level < lower_255:
        return 254 if level >= lower_255 - LSB else 253
    if level < 0:
        return 255
    if level < upper_256:
        return 256
    return 257 if level < upper_256 + LSB else 258


def ramp_lines(widths_lsb, step=0.05):
    """A ramp for each trim code; code 255 takes widths_lsb[trim] LSB, code 256 exactly one."""
    lines = []
    for code, width in enumerate(widths_lsb):
        level = -20.0
        while level <= 20.0:
            lines.append(f"{code} {level:.4f} {quantiser(level, -width * LSB, LSB)}")
            level += step
    return lines


def write(tmp_path, lines):
    path = tmp_path / "ramps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answer(tmp_path, capsys):
    widths = [0.2, 0.45, 0.7, 0.9, 1.3, 1.6, 1.8, 2.0]
    assert trim.main([str(write(tmp_path, ramp_lines(widths)))]) == 0
    out = capsys.readouterr().out
    assert out.strip().endswith("trim_code = 3")
    assert "trim 3: code 255 from -5.6" in out


def test_edges_are_read_to_the_step():
    ramp = [(-20 + 0.05 * index, quantiser(-20 + 0.05 * index, -4.0, 6.25)) for index in range(801)]
    lower, upper = trim.edges(ramp)
    assert lower == pytest.approx(-4.0, abs=0.05)
    assert upper == pytest.approx(6.25, abs=0.05)


def test_nearest_code_from_above_and_below():
    # distance 2.1 LSB at code 2 against 1.95 LSB at code 5, then the other way round
    far = {code: (-6.0 * LSB, 0.0) for code in range(8)}
    above = {**far, 2: (-1.1 * LSB, LSB), 5: (-0.95 * LSB, LSB)}
    below = {**far, 2: (-0.95 * LSB, LSB), 5: (-1.1 * LSB, LSB)}
    assert trim.pick(above) == 5
    assert trim.pick(below) == 2


def test_equal_distances_take_the_lower_code():
    far = {code: (-6.0 * LSB, 0.0) for code in range(8)}
    levels = {**far, 6: (-1.1 * LSB, LSB), 1: (-0.9 * LSB, LSB)}
    assert trim.pick(levels) == 1


def test_missing_trim_code_fails(tmp_path):
    lines = [line for line in ramp_lines([1.0] * 8) if not line.startswith("4 ")]
    assert trim.main([str(write(tmp_path, lines))]) == 2


def test_garbled_record_fails():
    assert trim.main([str(CASES / "trim_garbled.txt")]) == 2


def test_missing_record_fails(tmp_path):
    assert trim.main([str(tmp_path / "none.txt")]) == 2


def test_ramp_short_of_code_257_fails(tmp_path):
    lines = [line for line in ramp_lines([1.0] * 8) if float(line.split()[1]) < 5.0]
    assert trim.main([str(write(tmp_path, lines))]) == 2


def test_edges_out_of_order_fail():
    levels = {code: (-6.0, 6.0) for code in range(8)}
    levels[3] = (6.0, -6.0)
    with pytest.raises(trim.RecordError):
        trim.pick(levels)
