import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 80


class PlotError(RuntimeError):
    pass


def read_columns(path, columns):
    """Numeric rows of a whitespace table, with a header line of names or '#' comments. A value
    may be nan where the table has none (the DNL of the last code), but never its first column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or line.lstrip().startswith("#") or (number == 1 and not is_number(fields[0])):
            continue
        if len(fields) != columns or not is_number(fields[0]) or not all(
                is_number(field) or field.lower() == "nan" for field in fields[1:]):
            raise PlotError(f"{path}:{number}: not {columns} numbers: {line.strip()}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return np.array(rows)


def is_number(text):
    try:
        return np.isfinite(float(text))
    except ValueError:
        return False


def linearity(table, out):
    rows = read_columns(table, 3)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.step(rows[:, 0], rows[:, 1], where="mid", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.step(rows[:, 0], rows[:, 2], where="mid", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    save(figure, out)


def spectrum(table, out):
    rows = read_columns(table, 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(rows[:, 0], rows[:, 1], linewidth=0.6)
    axis.set_xlabel("bin")
    axis.set_ylabel("dBFS")
    axis.grid(True, linewidth=0.3)
    save(figure, out)


def settling(wave, out, start_us, stop_us):
    rows = read_columns(wave, 2)
    time_us, volts = rows[:, 0] * 1e6, rows[:, 1]
    shown = (time_us >= start_us) & (time_us <= stop_us)
    if not shown.any():
        raise PlotError(f"{wave} holds no point from {start_us} to {stop_us} us")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time_us[shown], volts[shown], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.grid(True, linewidth=0.3)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={"Software": "tools/plots.py with matplotlib"})
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the tables that a run leaves")
    plots = parser.add_subparsers(dest="plot", required=True)
    for name, help_text in [("linearity", "rows of code, DNL and INL"), ("spectrum", "rows of bin and dBFS"),
                            ("settling", "rows of time and differential output")]:
        command = plots.add_parser(name)
        command.add_argument("table", help=help_text)
        command.add_argument("out", help="PNG file")
    plots.choices["settling"].add_argument("--start-us", type=float, default=47.0)
    plots.choices["settling"].add_argument("--stop-us", type=float, default=60.0)
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot == "linearity":
            linearity(arguments.table, arguments.out)
        elif arguments.plot == "spectrum":
            spectrum(arguments.table, arguments.out)
        else:
            settling(arguments.table, arguments.out, arguments.start_us, arguments.stop_us)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
