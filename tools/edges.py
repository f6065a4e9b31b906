import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB_MV = 6.25
CODES = [127, 128, 255, 256, 383, 384]
CORNERS = ["tt", "slow_cold", "fast_hot"]
CONFIG = "signoff/tracyc.toml"

# a bracket of 0.1 LSB puts its middle within 0.05 LSB of the edge
RESOLUTION_LSB = 0.1
FIRST_STEP_LSB = 0.2
ROUNDS = 8

CONVERSION = re.compile(r"^info: (\S+) mV, ideal code \d+, transistors (\d+), model (\d+), trim (\d)$")


class SearchError(RuntimeError):
    pass


class EdgeSearch:
    """Lower edges of some codes of a monotonic converter, bisected together: every conversion moves
    the bracket of every code whose edge it lies beside. Each search starts at a guess, the model's
    edge, and steps away from it until its edge is bracketed."""

    def __init__(self, guesses_mv, resolution_mv=RESOLUTION_LSB * LSB_MV, first_step_mv=FIRST_STEP_LSB * LSB_MV):
        self.guesses = dict(guesses_mv)
        self.resolution = resolution_mv
        self.first_step = first_step_mv
        self.below = {code: None for code in self.guesses}
        self.above = {code: None for code in self.guesses}
        self.steps = {code: first_step_mv for code in self.guesses}

    def record(self, vin_mv, code):
        for edge_code in self.guesses:
            if code < edge_code:
                if self.below[edge_code] is None or vin_mv > self.below[edge_code]:
                    self.below[edge_code] = vin_mv
            elif self.above[edge_code] is None or vin_mv < self.above[edge_code]:
                self.above[edge_code] = vin_mv
        for edge_code in self.guesses:
            below, above = self.below[edge_code], self.above[edge_code]
            if below is not None and above is not None and below >= above:
                raise SearchError(f"code {edge_code}: {below} mV reads below it and {above} mV above; "
                                  "the converter is not monotonic there")

    def probe(self, code):
        """The next input for this code's edge, or None once it is bracketed to the resolution. A
        bracket wider than twice the step, which conversions for other codes can leave, is narrowed
        by a step from its side nearer the guess, and the step doubles each time."""
        below, above, guess = self.below[code], self.above[code], self.guesses[code]
        if below is None and above is None:
            return guess
        if below is not None and above is not None:
            if above - below <= self.resolution:
                return None
            if above - below <= 2 * self.steps[code]:
                return (below + above) / 2
        step, self.steps[code] = self.steps[code], 2 * self.steps[code]
        if below is None or (above is not None and above - guess <= guess - below):
            return above - step
        return below + step

    def probes(self):
        return sorted({vin for vin in (self.probe(code) for code in self.guesses) if vin is not None})

    def edges(self):
        missing = [code for code in self.guesses if self.probe(code) is not None]
        if missing:
            raise SearchError(f"edges of codes {missing} not bracketed to {self.resolution} mV")
        return {code: (self.below[code] + self.above[code]) / 2 for code in self.guesses}


def model_edges(folder):
    """The model's edges and trim code of a linearity run."""
    edges = {}
    for line in (folder / "edges.txt").read_text().splitlines():
        code, edge = line.split()
        edges[int(code)] = float(edge)
    trim_code = re.search(r"^trim_code = (\d)$", (folder / "command.log").read_text(), re.MULTILINE)
    if trim_code is None or any(code not in edges for code in CODES):
        raise SearchError(f"{folder}: no trim code or no edge of {CODES}")
    return {code: edges[code] for code in CODES}, int(trim_code.group(1))


def signoff_sim(bench, corner, out, extra):
    """One run of a bench. signoff sim exits with 1 when a row misses, as the trace row may beside an
    edge, so the run is judged by what its own logs hold."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out), "-j", "1"] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)


def conversion(out, vin_mv):
    """Transistor code, model code and trim code of one convert run."""
    for log in out.glob("spec/convert/*/command.log"):
        for line in log.read_text().splitlines():
            match = CONVERSION.match(line)
            if match and abs(float(match.group(1)) - vin_mv) < 1e-6:
                return int(match.group(2)), int(match.group(3)), int(match.group(4))
    raise SearchError(f"{out}: no conversion of {vin_mv} mV")


def run(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # model edges and trim code at each corner
        starts = {corner: folder / corner / "linearity" for corner in CORNERS}
        list(pool.map(lambda corner: signoff_sim("linearity", corner, starts[corner], []), CORNERS))
        found = {}
        for corner in CORNERS:
            runs = list(starts[corner].glob("spec/linearity/*"))
            if len(runs) != 1:
                raise SearchError(f"{starts[corner]}: {len(runs)} linearity runs")
            found[corner] = model_edges(runs[0])
        searches = {corner: EdgeSearch(found[corner][0]) for corner in CORNERS}

        # rounds of conversions on transistors
        for number in range(ROUNDS):
            work = [(corner, vin) for corner in CORNERS for vin in searches[corner].probes()]
            if not work:
                break
            print(f"round {number + 1}: {len(work)} conversions", flush=True)

            def convert(item):
                corner, vin = item
                out = folder / corner / f"convert_{vin:+.6f}"
                signoff_sim("convert", corner, out, ["--at", f"vin_mv={vin:.6f}"])
                return corner, vin, conversion(out, float(f"{vin:.6f}"))

            for corner, vin, (code, _, trim_code) in pool.map(convert, work):
                if trim_code != found[corner][1]:
                    raise SearchError(f"{corner}: trim {trim_code} at {vin} mV against {found[corner][1]} on the model")
                searches[corner].record(vin, code)

    rows = []
    for corner in CORNERS:
        measured = searches[corner].edges()
        modelled, trim_code = found[corner]
        for code in CODES:
            difference = (measured[code] - modelled[code]) / LSB_MV
            rows.append((corner, trim_code, code, measured[code], modelled[code], difference))
    return rows


def table(rows):
    lines = ["| corner | trim | code | transistors (mV) | model (mV) | difference (LSB) |",
             "|---|---|---|---|---|---|"]
    for corner, trim_code, code, measured, modelled, difference in rows:
        lines.append(f"| {corner} | {trim_code} | {code} | {measured:.3f} | {modelled:.3f} | {difference:+.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="lower edges of six codes on transistors beside the model's")
    parser.add_argument("--out", default="build/edges", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=8, help="runs at once")
    parser.add_argument("--table", help="write the markdown table here")
    arguments = parser.parse_args(argv)
    try:
        rows = run(ROOT / arguments.out, arguments.jobs)
    except (SearchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    print(text)
    if arguments.table:
        Path(arguments.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
