import argparse
import math
import re
import sys
from pathlib import Path

RESIDUES = 3
FEEDBACK_RESIDUE = 0.092
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
RESIDUE_INFO = re.compile(
    rf"^info: residue (\d+), vin {NUMBER} V, codes ([0-7]) ([0-7]) ([0-7]), outputs"
    rf" {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER} V$")


class TransferError(ValueError):
    pass


def parse_transfer(text):
    """The three residues of a transfer run, in order, each with its input, codes and five reads."""
    reads = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("info: residue"):
            continue
        match = RESIDUE_INFO.match(line)
        if not match:
            raise TransferError(f"unreadable residue line: {line}")
        number = int(match.group(1))
        if number in reads:
            raise TransferError(f"residue {number} printed twice")
        values = [float(value) for value in match.group(2, 6, 7, 8, 9, 10)]
        if not all(math.isfinite(value) for value in values):
            raise TransferError(f"residue {number}: a value is not finite")
        reads[number] = {
            "vin": values[0],
            "codes": [int(code) for code in match.group(3, 4, 5)],
            "y1_end": values[1], "y1_held": values[2], "y2_end": values[3],
            "y2_held": values[4], "y3_end": values[5]}
    if sorted(reads) != list(range(1, RESIDUES + 1)):
        raise TransferError(f"the run printed residues {sorted(reads)}, not 1 to {RESIDUES}")
    return [reads[number] for number in sorted(reads)]


def fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise TransferError("the residues coincide, so no line fits them")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def transfer_terms(reads, levels_residue, ota_gain, ota_offset_v):
    """Sample and transfer gain and offset of each path as charge ratios: the OTA's offset comes off
    every read, and its static error off each phase input, which the model applies itself."""
    if len(reads) < RESIDUES:
        raise TransferError(f"{len(reads)} residues, at least {RESIDUES} needed")
    if len(levels_residue) != 8 or levels_residue[4] != 0:
        raise TransferError(f"implausible ladder levels {levels_residue}")
    if not ota_gain > 0:
        raise TransferError(f"implausible OTA gain {ota_gain}")
    closed_loop = 1 + 1 / (ota_gain * FEEDBACK_RESIDUE)
    terms = {}
    for path in (1, 2):
        ends = [read[f"y{path}_end"] - ota_offset_v for read in reads]
        held = [read[f"y{path}_held"] - ota_offset_v for read in reads]
        inputs = [(read[f"y{path + 1}_end"] - ota_offset_v) * closed_loop + levels_residue[read["codes"][path]]
                  for read in reads]
        sample_gain, sample_offset = fit_line(ends, held)
        slope, transfer_offset = fit_line(held, inputs)
        terms[f"sample_gain_{path}"] = sample_gain
        terms[f"sample_offset_{path}_v"] = sample_offset
        terms[f"transfer_gain_{path}"] = -slope
        terms[f"transfer_offset_{path}_v"] = transfer_offset
    return terms


def main(argv):
    parser = argparse.ArgumentParser(description="transfer terms from a transfer, a ladder and an ota_open_loop run")
    parser.add_argument("transfer_log")
    parser.add_argument("ladder_log")
    parser.add_argument("ota_log")
    parser.add_argument("--trim", type=int, default=4)
    arguments = parser.parse_args(argv)
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import run_model
    try:
        reads = parse_transfer(Path(arguments.transfer_log).read_text())
        ladder = run_model.parse_ladder(Path(arguments.ladder_log).read_text())
        if arguments.trim not in ladder:
            raise TransferError(f"the ladder run has no trim {arguments.trim}")
        amplifier = run_model.parse_figures(Path(arguments.ota_log).read_text())
        ota_gain = 10 ** (run_model.figure(amplifier, "gain_db", "ota_open_loop") / 20)
        ota_offset_v = run_model.figure(amplifier, "offset_mv", "ota_open_loop") / 1000
        terms = transfer_terms(reads, ladder[arguments.trim]["levels"], ota_gain, ota_offset_v)
    except (TransferError, run_model.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    step = ladder[arguments.trim]["step_v"]
    gain = ladder[arguments.trim]["gain"]
    print(f"info: ladder step {step:.6f} V, gain {gain:.6f}; OTA gain {ota_gain:.6g}, offset {ota_offset_v * 1e3:.4f} mV")
    for name, value in terms.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
