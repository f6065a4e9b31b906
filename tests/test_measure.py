import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"

LSB_MV = 6.25
IDEAL_EDGES_MV = -1600.0 + LSB_MV * np.arange(1, 512)

# Both steps are exact in binary, so every ramp input is exact. At 1/80 LSB the ideal
# edges fall on ramp samples, and on_grid keeps a moved edge on one.
SIXTEENTH_MV = LSB_MV / 16
EIGHTIETH_MV = LSB_MV / 80


def quantise(vin_mv):
    return np.clip(np.floor(vin_mv / LSB_MV).astype(int) + 256, 0, 511)


def ramp(step_mv, span_mv=1610.0):
    return np.arange(-span_mv, span_mv, step_mv)


def convert(edges_mv, vin_mv):
    """Code of each input for a transfer with these edges of codes 1..511."""
    return np.searchsorted(edges_mv, vin_mv, side="right")


def on_grid(edges_mv):
    """Edges rounded to the 1/80 LSB ramp, which a sum of widths such as 1.3 misses by a hair."""
    return np.rint(edges_mv / EIGHTIETH_MV) * EIGHTIETH_MV


def edges_from_widths(widths_lsb):
    """Edges of codes 1..511 from the widths of codes 1..510, the first edge ideal."""
    return on_grid(IDEAL_EDGES_MV[0] + LSB_MV * np.concatenate([[0.0], np.cumsum(widths_lsb)]))


def skewed(widths_lsb):
    vin = ramp(EIGHTIETH_MV)
    return measure.linearity(vin, convert(edges_from_widths(widths_lsb), vin))


def write_ramp(path, vin_mv, codes):
    path.write_text("# input_mv code\n" + "".join(f"{v:.6f} {c}\n" for v, c in zip(vin_mv, codes)))
    return path


def write_codes(path, codes):
    path.write_text("".join(f"{c}\n" for c in codes))
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def sine(cycles, amplitude, length=4096, phase=0.0):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def test_ideal_quantiser_ramp_is_linear(tmp_path, capsys):
    vin = ramp(SIXTEENTH_MV)
    result = measure.linearity(vin, quantise(vin))
    assert np.nanmax(np.abs(result.dnl)) <= 1 / 16
    assert np.nanmax(np.abs(result.inl)) <= 1 / 16
    assert result.lsb_mv == pytest.approx(LSB_MV, abs=SIXTEENTH_MV / 510)
    assert result.missing == []

    record = write_ramp(tmp_path / "ramp.txt", vin, quantise(vin))
    assert measure.main(["linearity", str(record)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["dnl_lsb"] <= 1 / 16
    assert printed["inl_lsb"] <= 1 / 16


def test_ideal_edges_agree_with_the_formula():
    vin = ramp(SIXTEENTH_MV)
    assert (convert(IDEAL_EDGES_MV, vin) == quantise(vin)).all()


def test_narrow_code_gives_negative_dnl():
    widths = np.ones(510)
    widths[254] = 0.5
    result = skewed(widths)
    assert result.dnl[255] == pytest.approx(-0.5, abs=0.01)
    assert measure.worst(result.dnl) == (255, pytest.approx(-0.5, abs=0.01))
    assert result.dnl[254] == pytest.approx(0.0, abs=0.01)
    assert result.inl[255] == pytest.approx(0.25, abs=0.01)
    assert result.inl[256] == pytest.approx(-0.25, abs=0.01)
    assert result.lsb_mv == pytest.approx(LSB_MV * 509.5 / 510)


def test_missing_code_gives_dnl_of_minus_one():
    widths = np.ones(510)
    widths[254] = 0.0
    result = skewed(widths)
    assert result.dnl[255] == pytest.approx(-1.0, abs=1e-9)
    assert result.missing == [255]
    assert measure.worst(result.dnl) == (255, pytest.approx(-1.0, abs=1e-9))
    assert result.inl[255] == pytest.approx(0.5, abs=0.01)
    assert result.inl[256] == pytest.approx(-0.5, abs=0.01)
    assert "info: 1 missing codes: 255" in measure.linearity_lines(result)


def test_wide_code_gives_positive_dnl_and_the_opposite_inl():
    widths = np.ones(510)
    widths[254] = 1.5
    result = skewed(widths)
    assert result.dnl[255] == pytest.approx(0.5, abs=0.01)
    assert measure.worst(result.dnl) == (255, pytest.approx(0.5, abs=0.01))
    assert result.inl[255] == pytest.approx(-0.25, abs=0.01)
    assert result.inl[256] == pytest.approx(0.25, abs=0.01)


def test_moved_edge_gives_inl_of_its_sign():
    edges = IDEAL_EDGES_MV.copy()
    edges[255 - 1] += 0.5 * LSB_MV
    vin = ramp(EIGHTIETH_MV)
    result = measure.linearity(vin, convert(on_grid(edges), vin))
    assert result.inl[255] == pytest.approx(0.5, abs=1e-9)
    assert result.dnl[254] == pytest.approx(0.5, abs=1e-9)
    assert result.dnl[255] == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_gain_error_goes_into_the_average_lsb(gain, tmp_path, capsys):
    # The endpoint fit takes the gain out of DNL and INL, so only the average LSB and the
    # printed gain show it; dividing by the ideal LSB would give DNL of gain - 1 everywhere.
    vin = ramp(SIXTEENTH_MV, span_mv=1610.0 / min(gain, 1.0))
    codes = quantise(vin * gain)
    result = measure.linearity(vin, codes)
    assert result.lsb_mv == pytest.approx(LSB_MV / gain, rel=1e-3)
    assert np.nanmax(np.abs(result.dnl)) < 0.02
    assert np.nanmax(np.abs(result.inl)) < 0.02

    record = write_ramp(tmp_path / "ramp.txt", vin, codes)
    assert measure.main(["linearity", str(record)]) == 0
    out = capsys.readouterr().out
    assert f"average lsb {LSB_MV / gain:.4f} mV" in out
    assert f"endpoint gain {gain:.3f}" in out


@pytest.mark.parametrize("width_100, width_300, value, code", [
    (+0.4, -0.3, +0.4, 100),
    (-0.3, +0.4, +0.4, 300),
    (+0.3, -0.4, -0.4, 300),
    (-0.4, +0.3, -0.4, 100),
])
def test_worst_dnl_in_both_orders(width_100, width_300, value, code):
    widths = np.ones(510)
    widths[99] += width_100
    widths[299] += width_300
    result = skewed(widths)
    assert measure.worst(result.dnl) == (code, pytest.approx(value, abs=0.01))
    assert f"info: worst dnl {value:+.3f} at code {code}" in measure.linearity_lines(result)
    assert f"dnl_lsb = {abs(value):.3f}" in measure.linearity_lines(result)


@pytest.mark.parametrize("shift_200, shift_400, value, code", [
    (+0.4, -0.3, +0.4, 200),
    (-0.3, +0.4, +0.4, 400),
    (+0.3, -0.4, -0.4, 400),
    (-0.4, +0.3, -0.4, 200),
])
def test_worst_inl_in_both_orders(shift_200, shift_400, value, code):
    edges = IDEAL_EDGES_MV.copy()
    edges[200 - 1] += shift_200 * LSB_MV
    edges[400 - 1] += shift_400 * LSB_MV
    vin = ramp(EIGHTIETH_MV)
    result = measure.linearity(vin, convert(on_grid(edges), vin))
    assert measure.worst(result.inl) == (code, pytest.approx(value, abs=1e-9))
    assert f"info: worst inl {value:+.3f} at code {code}" in measure.linearity_lines(result)
    assert f"inl_lsb = {abs(value):.3f}" in measure.linearity_lines(result)


def test_coarse_ramp_case(capsys):
    # Five samples 800 mV apart leave codes 1 to 127 empty and put all of them on code 128.
    assert measure.main(["linearity", str(CASES / "measure_ramp_coarse.txt")]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 169.000" in out
    assert "info: worst dnl +169.000 at code 128" in out
    assert "info: worst inl -127.000 at code 128" in out


def test_table_holds_every_code(tmp_path, capsys):
    widths = np.ones(510)
    widths[254] = 0.5
    vin = ramp(SIXTEENTH_MV)
    record = write_ramp(tmp_path / "ramp.txt", vin, convert(edges_from_widths(widths), vin))
    table = tmp_path / "table.txt"
    assert measure.main(["linearity", str(record), "--table", str(table)]) == 0
    rows = np.loadtxt(table)
    assert rows.shape == (511, 3)
    assert rows[0, 0] == 1 and rows[-1, 0] == 511
    assert rows[254, 0] == 255
    assert rows[254, 1] == pytest.approx(-0.5, abs=0.01)
    assert math.isnan(rows[-1, 1])
    assert rows[-1, 2] == 0


def test_ideal_quantiser_sndr(tmp_path, capsys):
    vin = sine(41, 1599.0)
    codes = quantise(vin)

    # time domain: the known sine against the quantisation error less its mean
    error = codes - 255.5 - vin / LSB_MV
    exact = 10 * math.log10((1599.0 / LSB_MV) ** 2 / 2 / np.var(error))

    # least-squares sine at the known frequency, whose residual is exactly what the
    # other bins of a coherent record hold
    n = np.arange(len(codes))
    basis = np.column_stack([np.ones(len(codes)), np.sin(2 * np.pi * 41 * n / 4096),
                             np.cos(2 * np.pi * 41 * n / 4096)])
    fit, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    residual = codes - basis @ fit
    fitted = 10 * math.log10((fit[1] ** 2 + fit[2] ** 2) / 2 / np.mean(residual ** 2))

    result = measure.spectrum(codes)
    assert result.sndr_db == pytest.approx(exact, abs=0.1)
    assert result.sndr_db == pytest.approx(fitted, abs=1e-6)
    assert result.signal_bin == 41

    record = write_codes(tmp_path / "sine.txt", codes)
    assert measure.main(["spectrum", str(record)]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["sndr_db"] == pytest.approx(exact, abs=0.1)
    assert "info: signal in bin 41 of a record of 4096 samples" in captured.out
    assert captured.err == ""


@pytest.mark.parametrize("signal_bin, tone_bin", [(41, 300), (300, 41)])
def test_added_tone_sets_the_sndr(signal_bin, tone_bin):
    samples = 256 + sine(signal_bin, 200.0, phase=0.3) + sine(tone_bin, 2.0, phase=1.1)
    result = measure.spectrum(samples)
    assert result.signal_bin == signal_bin
    assert result.sndr_db == pytest.approx(40.0, abs=1e-6)


def test_nyquist_tone_counts_once():
    # A tone of amplitude 2 at N/2 holds power 4, against 20000 of the sine.
    samples = 256 + sine(41, 200.0) + 2.0 * (-1.0) ** np.arange(4096)
    assert measure.spectrum(samples).sndr_db == pytest.approx(10 * math.log10(5000), abs=1e-6)


def test_known_noise_sets_the_sndr():
    # Noise with its mean and its part at the signal bin removed holds exactly its own variance.
    noise = np.random.default_rng(1).normal(0.0, 1.0, 4096)
    noise -= noise.mean()
    n = np.arange(4096)
    for part in (np.sin(2 * np.pi * 41 * n / 4096), np.cos(2 * np.pi * 41 * n / 4096)):
        noise -= part * (noise @ part) / (part @ part)
    samples = 256 + sine(41, 100.0) + noise
    expected = 10 * math.log10(100.0 ** 2 / 2 / np.mean(noise ** 2))
    assert measure.spectrum(samples).sndr_db == pytest.approx(expected, abs=1e-6)


def test_full_scale_sine_reads_zero_dbfs(tmp_path, capsys):
    # The small tone keeps the record from being free of noise, which would be refused.
    samples = 256 + sine(41, 256.0) + sine(300, 2.56)
    result = measure.spectrum(samples)
    assert result.signal_dbfs == pytest.approx(0.0, abs=1e-9)

    codes = quantise(sine(41, 1599.0))
    plot = tmp_path / "spectrum.txt"
    record = write_codes(tmp_path / "sine.txt", codes)
    assert measure.main(["spectrum", str(record), "--spectrum", str(plot)]) == 0
    rows = np.loadtxt(plot)
    assert rows.shape == (2048, 2)
    assert rows[40, 0] == 41
    assert rows[40, 1] == pytest.approx(20 * math.log10(1599.0 / 1600.0), abs=0.01)


def test_non_coherent_record_is_measured_with_a_warning(tmp_path, capsys):
    # Leakage counts as noise and can only lower the figure, so the record is measured
    # as it is and a warning names the neighbour bin.
    codes = quantise(sine(40.5, 1599.0))
    assert measure.main(["spectrum", str(write_codes(tmp_path / "sine.txt", codes))]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["sndr_db"] < 10.0
    assert "not coherent" in captured.err


GARBLED = [
    ("linearity", "measure_ramp_text.txt", "measure_ramp_text.txt:4"),
    ("linearity", "measure_ramp_code_600.txt", "code 600"),
    ("linearity", "measure_ramp_decreasing.txt", "does not rise"),
    ("linearity", "measure_ramp_uneven.txt", "mean step"),
    ("linearity", "measure_ramp_short.txt", "ends in code 384"),
    ("linearity", "measure_ramp_late.txt", "starts in code 128"),
    ("linearity", "measure_empty.txt", "no sample"),
    ("edges", "measure_edges_short.txt", "edges of codes 1 to 510"),
    ("edges", "measure_edges_falling.txt", "edge of code 100 lies below"),
    ("edges", "measure_edges_text.txt", "unreadable edge 'overload'"),
    ("edges", "measure_edges_order.txt", "code 12 where code 11 was due"),
    ("edges", "measure_empty.txt", "edges of codes 1 to 0"),
    ("spectrum", "measure_sine_text.txt", "unreadable code 'overload'"),
    ("spectrum", "measure_sine_code_600.txt", "code 600"),
    ("spectrum", "measure_sine_dc.txt", "DC only"),
    ("spectrum", "measure_empty.txt", "no sample"),
]


@pytest.mark.parametrize("command, name, reason", GARBLED)
def test_garbled_record_fails(command, name, reason, capsys):
    resolution = ["--resolution", "0.05"] if command == "edges" else []
    assert measure.main([command, str(CASES / name)] + resolution) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert reason in captured.err


@pytest.mark.parametrize("command", ["linearity", "edges", "spectrum"])
def test_missing_record_fails(command, tmp_path, capsys):
    resolution = ["--resolution", "0.05"] if command == "edges" else []
    assert measure.main([command, str(tmp_path / "none.txt")] + resolution) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")


def test_ramp_without_inner_codes_fails():
    with pytest.raises(ValueError, match="no code between"):
        measure.linearity([-1600.0, 1600.0], [0, 511])


def test_unknown_command_fails(capsys):
    assert measure.main(["histogram", str(CASES / "measure_ramp_coarse.txt")]) == 2
    assert capsys.readouterr().out == ""


def write_edges(path, edges_mv):
    path.write_text("# code edge_mv\n" + "".join(f"{code} {edge:.6f}\n" for code, edge in enumerate(edges_mv, 1)))
    return path


def edge_record(tmp_path, edges_mv, capsys):
    record = write_edges(tmp_path / "edges.txt", edges_mv)
    assert measure.main(["edges", str(record), "--resolution", "0.05"]) == 0
    return figures(capsys.readouterr().out)


def test_edges_known_to_a_hundredth_of_an_lsb(tmp_path, capsys):
    # code 300 made 0.03 LSB wider by its upper edge: DNL +0.03 there and -0.03 above
    edges = IDEAL_EDGES_MV.copy()
    edges[300] += 0.03 * LSB_MV
    result = measure.from_edges(np.concatenate([[np.nan], edges]), 0.05)
    assert result.dnl[300] == pytest.approx(0.03, abs=1e-4)
    assert result.dnl[301] == pytest.approx(-0.03, abs=1e-4)
    assert result.inl[301] == pytest.approx(0.03, abs=1e-4)
    assert edge_record(tmp_path, edges, capsys) == {"dnl_lsb": 0.03, "inl_lsb": 0.03}


@pytest.mark.parametrize("width, dnl, inl", [(0.5, -0.5, 0.25), (0.0, -1.0, 0.5), (1.5, 0.5, -0.25)])
def test_skewed_edges(width, dnl, inl):
    widths = np.ones(510)
    widths[254] = width
    edges = IDEAL_EDGES_MV[0] + LSB_MV * np.concatenate([[0.0], np.cumsum(widths)])
    result = measure.from_edges(np.concatenate([[np.nan], edges]), 0.05)
    assert measure.worst(result.dnl) == (255, pytest.approx(dnl, abs=0.005))
    assert result.inl[255] == pytest.approx(inl, abs=0.005)
    assert result.missing == ([255] if width == 0.0 else [])


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_moved_edge_of_either_sign(shift):
    edges = IDEAL_EDGES_MV.copy()
    edges[255 - 1] += shift * LSB_MV
    result = measure.from_edges(np.concatenate([[np.nan], edges]), 0.05)
    assert result.inl[255] == pytest.approx(shift, abs=1e-9)
    assert result.dnl[254] == pytest.approx(shift, abs=1e-9)
    assert result.dnl[255] == pytest.approx(-shift, abs=1e-9)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_edges_with_a_gain_error(gain):
    edges = gain * IDEAL_EDGES_MV
    result = measure.from_edges(np.concatenate([[np.nan], edges]), 0.05)
    assert result.lsb_mv == pytest.approx(gain * LSB_MV)
    assert np.nanmax(np.abs(result.dnl)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, value, code", [(0.4, 0.2, 0.4, 100), (0.2, 0.4, 0.4, 300)])
def test_worst_edge_in_both_orders(first, second, value, code):
    widths = np.ones(510)
    widths[99] += first
    widths[299] += second
    edges = IDEAL_EDGES_MV[0] + LSB_MV * np.concatenate([[0.0], np.cumsum(widths)])
    result = measure.from_edges(np.concatenate([[np.nan], edges]), 0.05)
    worst_code, worst_value = measure.worst(result.dnl)
    assert worst_code == code
    assert worst_value == pytest.approx((1 + value) / (1 + 0.6 / 510) - 1, abs=1e-9)
