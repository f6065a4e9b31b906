import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_linearity_table_makes_a_png(tmp_path):
    table = tmp_path / "linearity_table.txt"
    table.write_text("# code dnl_lsb inl_lsb\n1 0.1 0.0\n2 -0.2 0.1\n3 nan -0.1\n")
    out = tmp_path / "linearity.png"
    assert plots.main(["linearity", str(table), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_settling_wave_with_a_header_line(tmp_path):
    wave = tmp_path / "settle_wave.txt"
    wave.write_text(" time out \n 4.8e-05 0.0\n 5.0e-05 -1.2\n 5.5e-05 -1.6\n")
    out = tmp_path / "settling.png"
    assert plots.main(["settling", str(wave), str(out)]) == 0
    assert out.exists()


def test_missing_table_fails(tmp_path):
    assert plots.main(["spectrum", str(tmp_path / "none.txt"), str(tmp_path / "out.png")]) == 1


def test_garbled_row_fails(tmp_path):
    table = tmp_path / "spectrum_table.txt"
    table.write_text("# bin dbfs\n1 -90.0\n2 -abc\n")
    assert plots.main(["spectrum", str(table), str(tmp_path / "out.png")]) == 1


def test_nan_in_the_first_column_fails(tmp_path):
    table = tmp_path / "linearity_table.txt"
    table.write_text("1 0.1 0.0\nnan 0.1 0.0\n")
    assert plots.main(["linearity", str(table), str(tmp_path / "out.png")]) == 1


def test_settling_window_without_points_fails(tmp_path):
    wave = tmp_path / "settle_wave.txt"
    wave.write_text("1e-6 0.0\n2e-6 0.1\n")
    assert plots.main(["settling", str(wave), str(tmp_path / "out.png")]) == 1
