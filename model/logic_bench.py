import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

SOURCES = [source for source in run_model.MODEL_SOURCES if source != "model/conversions_tb.sv"] + ["model/logic_tb.sv"]
FIGURES = ["failures", "reset_unknowns"]
TIMEOUT_S = 120

# every line the bench may print; anything else voids the run
KNOWN_LINE = re.compile(r"^(info: .*|error: .*|\S+: \$finish called at \d+ \(1ps\))$")


def build_bench(tree, folder):
    target = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(tree / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise run_model.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_bench(bench, parameters, folder):
    command = ["vvp", "-n", str(bench), f"+parameters={parameters}"]
    log = folder / "logic.log"
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as timeout:
        log.write_text(str(timeout.stdout or ""))
        raise run_model.BenchError(f"the bench ran past {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        raise run_model.BenchError(f"the bench stopped with {result.returncode}: {output.strip()[-400:]}")
    return result.stdout


def read_figures(text):
    """Each figure once, as a whole count."""
    figures = {}
    for line in text.splitlines():
        match = run_model.FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in figures or not value.isdigit():
                raise run_model.BenchError(f"unreadable figure line: {line}")
            figures[name] = int(value)
        elif not KNOWN_LINE.match(line.strip()):
            raise run_model.BenchError(f"unexpected line: {line}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise run_model.BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="the controller's self-checking bench and reset test around the ideal model")
    parser.add_argument("--tree", type=Path, default=ROOT, help="project tree whose model/ and rtl/ are compiled")
    parser.add_argument("--out", type=Path, help="work folder; default $SIGNOFF_DIR, else build/logic")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench = build_bench(arguments.tree.resolve(), folder)
        parameters = folder / "parameters.txt"
        run_model.write_parameters(run_model.ideal_parameters(), parameters)
        output = run_bench(bench, parameters, folder)
        figures = read_figures(output)
    except (run_model.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("info: "):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if figures["failures"]:
        print(f"info: {folder / 'logic.log'} lists the first misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
