import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

BITS = 9
CODES = 1 << BITS
FULL_SCALE_MV = 3200.0
LSB_MV = FULL_SCALE_MV / CODES
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2

# Printed inputs carry rounding of their last digit; one percent of the step lies far
# above that and far below any real gap or repeat in a ramp.
STEP_TOLERANCE = 0.01

# An ideal 9-bit record leaves about -110 dBc in a bin beside the signal and a record half a
# bin off coherence about 0 dBc. With the signal in bin 1, a second harmonic above this
# level also raises the warning.
LEAKAGE_DBC = -40.0

FLOOR_DBFS = -200.0

INTEGER = re.compile(r"[+-]?\d+")


@dataclass
class Linearity:
    step_mv: float
    lsb_mv: float
    edges_mv: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: list


@dataclass
class Spectrum:
    sndr_db: float
    signal_bin: int
    length: int
    signal_dbfs: float
    neighbour_bin: int
    neighbour_dbc: float
    power: np.ndarray


def data_lines(path):
    """Line number and words of each line that is neither blank nor a comment."""
    with open(path) as record:
        for number, line in enumerate(record, 1):
            words = line.split()
            if words and not words[0].startswith("#"):
                yield number, words


def read_code(path, number, word):
    if not INTEGER.fullmatch(word):
        raise ValueError(f"{path}:{number}: unreadable code {word!r}")
    code = int(word)
    if not 0 <= code < CODES:
        raise ValueError(f"{path}:{number}: code {code} outside 0..{CODES - 1}")
    return code


def read_ramp(path):
    """Inputs in mV and codes of a ramp record, one `<input_mv> <code>` a line."""
    inputs, codes = [], []
    for number, words in data_lines(path):
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected an input in mV and a code, found {len(words)} words")
        try:
            vin = float(words[0])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable input {words[0]!r}") from None
        if not math.isfinite(vin):
            raise ValueError(f"{path}:{number}: input {words[0]!r} is not a finite number")
        inputs.append(vin)
        codes.append(read_code(path, number, words[1]))
    if not codes:
        raise ValueError(f"{path}: no sample")
    return np.array(inputs), np.array(codes)


def read_codes(path):
    """Codes of a sine record, one a line."""
    codes = []
    for number, words in data_lines(path):
        if len(words) != 1:
            raise ValueError(f"{path}:{number}: expected one code, found {len(words)} words")
        codes.append(read_code(path, number, words[0]))
    if not codes:
        raise ValueError(f"{path}: no sample")
    return np.array(codes)


def read_edges(path):
    """Transition levels in mV of codes 1..511 from an edge record, one `<code> <edge_mv>` a line."""
    edges = np.full(CODES, np.nan)
    expected = 1
    for number, words in data_lines(path):
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected a code and an edge in mV, found {len(words)} words")
        code = read_code(path, number, words[0])
        if code != expected:
            raise ValueError(f"{path}:{number}: code {code} where code {expected} was due")
        try:
            edges[code] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable edge {words[1]!r}") from None
        if not math.isfinite(edges[code]):
            raise ValueError(f"{path}:{number}: edge {words[1]!r} is not a finite number")
        expected += 1
    if expected != CODES:
        raise ValueError(f"{path}: edges of codes 1 to {expected - 1}, not 1 to {CODES - 1}")
    falls = np.flatnonzero(np.diff(edges[1:]) < 0)
    if falls.size:
        code = int(falls[0]) + 1
        raise ValueError(f"{path}: the edge of code {code + 1} lies below that of code {code}")
    return edges


def ramp_step(inputs_mv, codes):
    """The ramp's uniform step in mV, after checking that it is one."""
    if len(inputs_mv) < 2:
        raise ValueError("a ramp needs at least two samples")

    # uniform rising step
    steps = np.diff(inputs_mv)
    falls = np.flatnonzero(steps <= 0)
    if falls.size:
        at = falls[0]
        raise ValueError(f"the input does not rise from {inputs_mv[at]:g} mV to {inputs_mv[at + 1]:g} mV "
                         f"at sample {at + 2}")
    step = (inputs_mv[-1] - inputs_mv[0]) / (len(inputs_mv) - 1)
    uneven = np.flatnonzero(np.abs(steps - step) > STEP_TOLERANCE * step)
    if uneven.size:
        at = uneven[0]
        raise ValueError(f"step of {steps[at]:g} mV at sample {at + 2} against the mean step of {step:g} mV")

    # both end codes
    if codes[0] != 0:
        raise ValueError(f"the ramp starts in code {codes[0]}, not in code 0")
    if codes[-1] != CODES - 1:
        raise ValueError(f"the ramp ends in code {codes[-1]}, not in code {CODES - 1}")
    return step


def linearity(inputs_mv, codes):
    """Code edges by code density, and DNL and INL against the endpoint fit.

    The arrays are indexed by code. edges_mv holds codes 1..511, inl codes 1..511 and dnl
    codes 1..510; the other entries are nan. A positive INL is an edge above the endpoint line.
    Each edge falls on the first sample in its code or above, up to one step above the true
    edge; the shift is common to every edge and cancels in DNL and INL.
    """
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    codes = np.asarray(codes)
    step = ramp_step(inputs_mv, codes)

    # edges by code density
    counts = np.bincount(codes, minlength=CODES)
    edges = np.full(CODES, np.nan)
    edges[1:] = inputs_mv[0] + step * np.cumsum(counts)[:-1]
    return from_edges(edges, step)


def from_edges(edges, resolution_mv):
    """DNL and INL of the edges of codes 1..511 (entries 1..511 of an array indexed by code) against
    the endpoint fit; a code whose two edges coincide is missing."""
    edges = np.asarray(edges, dtype=float)

    # endpoint fit
    lsb = (edges[CODES - 1] - edges[1]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError(f"no code between 0 and {CODES - 1} occurs, so the endpoints span nothing")
    line = edges[1] + lsb * np.arange(CODES - 1)

    # dnl and inl
    dnl = np.full(CODES, np.nan)
    dnl[1:CODES - 1] = np.diff(edges[1:]) / lsb - 1
    inl = np.full(CODES, np.nan)
    inl[1:] = (edges[1:] - line) / lsb
    missing = [int(code) for code in np.flatnonzero(np.diff(edges[1:]) == 0) + 1]
    return Linearity(resolution_mv, lsb, edges, dnl, inl, missing)


def worst(values):
    """Code and value of the largest magnitude; the lowest code wins a tie."""
    code = int(np.nanargmax(np.abs(values)))
    return code, float(values[code])


def power_spectrum(samples):
    """One-sided power of bins 0..N/2 in codes squared; a sine of amplitude A gives A**2 / 2."""
    length = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / length ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def spectrum(samples):
    """SNDR of a record without a window: the largest non-DC bin against every other non-DC bin."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 4:
        raise ValueError(f"a sine record needs at least 4 samples, found {length}")
    if np.ptp(samples) == 0:
        raise ValueError(f"the record holds DC only (every sample is {samples[0]:g})")

    # one-sided power
    power = power_spectrum(samples - samples.mean())
    signal_bin = int(np.argmax(power[1:])) + 1
    signal = power[signal_bin]
    noise = power[1:signal_bin].sum() + power[signal_bin + 1:].sum()

    # A record with no error at all leaves only FFT rounding outside the signal bin.
    if noise <= signal * 1e-20:
        raise ValueError("no power outside DC and the signal bin, so the SNDR is unbounded")

    # leakage into the neighbours
    neighbours = [index for index in (signal_bin - 1, signal_bin + 1) if 1 <= index < len(power)]
    neighbour_bin = max(neighbours, key=lambda index: power[index])
    neighbour_dbc = 10 * math.log10(max(power[neighbour_bin], 1e-300) / signal)

    return Spectrum(10 * math.log10(signal / noise), signal_bin, length,
                    10 * math.log10(signal / FULL_SCALE_POWER), neighbour_bin, neighbour_dbc, power)


def dbfs(power):
    """Bins with no power at all are written at FLOOR_DBFS, so that a plot keeps every row."""
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / FULL_SCALE_POWER)
    return np.maximum(levels, FLOOR_DBFS)


def linearity_lines(result):
    dnl_code, dnl = worst(result.dnl)
    inl_code, inl = worst(result.inl)
    lines = [
        f"dnl_lsb = {abs(dnl):.3f}",
        f"inl_lsb = {abs(inl):.3f}",
        f"info: worst dnl {dnl:+.3f} at code {dnl_code}",
        f"info: worst inl {inl:+.3f} at code {inl_code}",
        f"info: average lsb {result.lsb_mv:.4f} mV against {LSB_MV:g} mV ideal, "
        f"endpoint gain {LSB_MV / result.lsb_mv:.3f}",
        f"info: step {result.step_mv:.4g} mV, resolution {result.step_mv / result.lsb_mv:.4f} lsb",
    ]
    if result.missing:
        shown = " ".join(str(code) for code in result.missing[:20])
        more = f" and {len(result.missing) - 20} more" if len(result.missing) > 20 else ""
        lines.append(f"info: {len(result.missing)} missing codes: {shown}{more}")
    return lines


def spectrum_lines(result):
    return [
        f"sndr_db = {result.sndr_db:.2f}",
        f"info: signal in bin {result.signal_bin} of a record of {result.length} samples",
        f"info: signal {result.signal_dbfs:.2f} dBFS",
        f"info: neighbour bin {result.neighbour_bin} at {result.neighbour_dbc:.1f} dBc",
    ]


def report_linearity(record, table):
    inputs, codes = read_ramp(record)
    result = linearity(inputs, codes)
    if table:
        rows = np.column_stack([np.arange(1, CODES), result.dnl[1:], result.inl[1:]])
        np.savetxt(table, rows, fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")
    return linearity_lines(result), []


def report_edges(record, table, resolution_mv):
    result = from_edges(read_edges(record), resolution_mv)
    if table:
        rows = np.column_stack([np.arange(1, CODES), result.dnl[1:], result.inl[1:]])
        np.savetxt(table, rows, fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")
    return linearity_lines(result), []


def report_spectrum(record, plot):
    result = spectrum(read_codes(record))
    if plot:
        bins = np.arange(1, len(result.power))
        rows = np.column_stack([bins, dbfs(result.power[1:])])
        np.savetxt(plot, rows, fmt=["%d", "%.3f"], header="bin dbfs")
    warnings = []
    if result.neighbour_dbc > LEAKAGE_DBC:
        warnings.append(f"warning: bin {result.neighbour_bin} holds {result.neighbour_dbc:.1f} dBc beside "
                        "the signal; the record is likely not coherent, and the leaked power counts as noise")
    return spectrum_lines(result), warnings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("linearity", help="DNL and INL of a fine input ramp")
    ramp.add_argument("record", help="lines of an input in mV and a code")
    ramp.add_argument("--table", help="write rows of code, DNL and INL to this file")
    levels = commands.add_parser("edges", help="DNL and INL of the transition levels of codes 1..511")
    levels.add_argument("record", help="lines of a code and its lower edge in mV")
    levels.add_argument("--resolution", type=float, required=True, help="the edges' resolution in mV")
    levels.add_argument("--table", help="write rows of code, DNL and INL to this file")
    sine = commands.add_parser("spectrum", help="SNDR of a coherent sine record")
    sine.add_argument("record", help="lines of one code each")
    sine.add_argument("--spectrum", help="write rows of bin and dBFS to this file")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        if args.command == "linearity":
            lines, warnings = report_linearity(args.record, args.table)
        elif args.command == "edges":
            lines, warnings = report_edges(args.record, args.table, args.resolution)
        else:
            lines, warnings = report_spectrum(args.record, args.spectrum)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for warning in warnings:
        print(warning, file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
