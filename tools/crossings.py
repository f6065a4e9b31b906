import argparse
import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
CONFIG = Path("signoff/tracyc.toml")

BLOCK_BENCHES = ["level_up", "bias_startup", "ota_open_loop", "ota_loop", "comparator", "ladder", "settle"]
CONVERT_INPUT_MV = "-403.125"

# figures each bench prints as its own; the rest of its printed values are kept in figures.csv only
OWN_FIGURES = {
    "level_up": ["delay_ns", "charge_pc"],
    "bias_startup": ["time_us"],
    "ota_open_loop": ["gain_db"],
    "ota_loop": ["pm_deg", "cm_pm_deg"],
    "comparator": ["offset_mv", "cin_ff", "decision_ns"],
    "ladder": ["gain", "step_v", "width_error_mid_lsb", "best_error_lsb"],
    "settle": ["error_mv"],
    "convert": ["code", "error_lsb", "power_uw"],
}


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""
    vddd: float = 1.2
    benches: list = field(default_factory=lambda: BLOCK_BENCHES + ["convert"])

    def toml(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"',
                 f"vdd = {self.vdd}", f"temp = {self.temp}"]
        if self.passives:
            lines += [f'res = "{self.passives}"', f'cap = "{self.passives}"', f'hbt = "{self.passives}"']
        lines.append(f"params = {{vddd = {self.vddd}}}")
        return "\n".join(lines) + "\n"


# passives are typical and vddd is 1.2 V wherever a crossing leaves them open
CROSSINGS = [
    Crossing("slow_hot", "ss", 3.0, 105),
    Crossing("fast_hot_low_supply", "ff", 3.0, 105, vddd=1.08),
    Crossing("fast_cold", "ff", 3.6, -40),
    Crossing("sf_typical", "sf", 3.3, 27),
    Crossing("fs_typical", "fs", 3.3, 27),
    Crossing("slow_cold_bcs", "ss", 3.0, -40, passives="bcs"),
    Crossing("fast_hot_wcs", "ff", 3.6, 105, passives="wcs"),
    Crossing("shifter_limit", "ss", 3.6, -40, vddd=1.08, benches=["level_up"]),
]


def freeze_layouts(base, out):
    """Copy each drawn cell's layout into the run folder and point the configuration at the copy."""
    lines = []
    for cell in tomllib.loads(base).get("cell", []):
        if "layout" not in cell:
            continue
        source = ROOT / cell["layout"]
        if not source.exists():
            raise ValueError(f"the layout of {cell['name']} is missing: {source}")
        copy = out / "layouts" / f"{cell['name']}.gds"
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, copy)
        quoted = f'layout = "{cell["layout"]}"'
        if base.count(quoted) != 1:
            raise ValueError(f"the layout of {cell['name']} is not named exactly once: {quoted}")
        named = copy.relative_to(ROOT) if copy.is_relative_to(ROOT) else copy
        base = base.replace(quoted, f'layout = "{named}"')
        digest = hashlib.sha256(copy.read_bytes()).hexdigest()
        lines.append(f"{cell['name']} {cell['layout']} sha256 {digest}")
    (out / "layouts.txt").write_text("\n".join(lines) + "\n")
    return base


def write_config(out):
    base = (ROOT / CONFIG).read_text()
    taken = {corner["name"] for corner in tomllib.loads(base).get("corner", [])}
    limits = tomllib.loads((ROOT / tomllib.loads(base)["include"]).read_text())
    taken |= {corner["name"] for corner in limits.get("corner", [])}
    clash = [crossing.name for crossing in CROSSINGS if crossing.name in taken]
    if clash:
        raise ValueError(f"crossing names already used by the configuration: {clash}")
    # every run reads one copy of each drawn layout, so a redraw during the runs cannot mix two cores
    base = freeze_layouts(base, out)
    text = base.rstrip("\n") + "\n\n# crossings of the specification's ranges, run by tools/crossings.py\n"
    text += "\n".join(crossing.toml() for crossing in CROSSINGS)
    tomllib.loads(text)
    path = out / "tracyc.toml"
    path.write_text(text)
    return path


def jobs(out, config):
    # conversions go last, so the short benches of every crossing finish first
    block, convert = [], []
    for crossing in CROSSINGS:
        for bench in crossing.benches:
            command = ["signoff", "sim", str(config), bench, "--corner", crossing.name, "-j", "1",
                       "--samples", "0", "--out", str(out / "runs" / crossing.name / bench)]
            if bench == "convert":
                command += ["--at", f"vin_mv={CONVERT_INPUT_MV}"]
            log = out / "logs" / f"{crossing.name}.{bench}.log"
            (convert if bench == "convert" else block).append((command, log))
    return block + convert


def run_one(command, log):
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    log.write_text("$ " + " ".join(command) + "\n" + result.stdout + result.stderr
                   + f"exit {result.returncode}, wall {wall:.0f} s\n")
    print(f"{log.stem}: exit {result.returncode}, {wall:.0f} s", flush=True)


def run_all(out, workers):
    (out / "logs").mkdir(parents=True, exist_ok=True)
    config = write_config(out)
    todo = jobs(out.relative_to(ROOT) if out.is_absolute() else out, config.relative_to(ROOT))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(run_one, command, ROOT / log) for command, log in todo]:
            future.result()


FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"; see \S+$")
EXIT = re.compile(r"^exit (-?\d+), wall (\d+) s$")
MET = re.compile(r"^\w+, met ")


def own_conditions(parameters):
    """False for a run of a row that sets its own temperature or supply, such as the range ends,
    which signoff also runs at a crossing but which leave the crossing's conditions."""
    names = {word.split("=")[0] for word in parameters.split()}
    return not names & {"temp", "vdd"}


def parse_console(text, bench, corner):
    """Read what signoff sim printed for one run: its failure if any, its row verdicts and its exit."""
    result = {"rows": [], "failure": "", "exit": None, "wall_s": None}
    lines = text.splitlines()
    if not lines or not lines[0].startswith("$ signoff sim "):
        raise ValueError(f"{bench} at {corner}: the log does not start with its command")
    found = False
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$")
    for line in lines[1:]:
        match = head.match(line)
        if match and own_conditions(match.group(1)):
            if found:
                raise ValueError(f"{bench} at {corner}: two result lines")
            found = True
            if FAILURE.search(match.group(2)):
                result["failure"] = match.group(2)
        elif line.startswith("row "):
            result["rows"].append(line[4:])
        elif EXIT.match(line):
            code, wall = EXIT.match(line).groups()
            result["exit"] = int(code)
            result["wall_s"] = int(wall)
    if not found:
        raise ValueError(f"{bench} at {corner}: no result line")
    if result["exit"] is None:
        raise ValueError(f"{bench} at {corner}: the log has no exit line, so the run did not finish")
    result["misses"] = [row for row in result["rows"] if not MET.match(row)]
    if result["exit"] != 0 and not result["failure"] and not result["misses"]:
        result["failure"] = f"signoff exited with {result['exit']} and judged no row short"
    return result


def parse_figures(text, bench):
    """The bench's own figures from its ngspice log, in printed order."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in OWN_FIGURES[bench]:
            number = float(match.group(2))
            if not math.isfinite(number):
                raise ValueError(f"{bench}: figure {match.group(1)} is {match.group(2)}")
            figures.append((match.group(1), number))
    return figures


def run_folder_source(folder):
    """Whether a run simulated the extracted core or schematics alone."""
    core = folder / "netlists" / "core.spice"
    if core.exists():
        if "extracted" not in core.read_text().splitlines()[0]:
            raise ValueError(f"{core} holds a core that is not marked as extracted")
        return "extracted core"
    return "schematic"


def read_run(out, crossing, bench):
    log = out / "logs" / f"{crossing}.{bench}.log"
    if not log.exists():
        raise ValueError(f"{bench} at {crossing}: no log at {log}")
    result = parse_console(log.read_text(), bench, crossing)
    folder = out / "runs" / crossing / bench
    # the convert command bench keeps the ngspice log of its conversion on transistors one level down
    pattern = f"{crossing}*/transistors/run.log" if bench == "convert" else f"{crossing}*/run.log"
    run_logs = sorted(path for path in (folder / "spec" / bench).glob(pattern)
                      if not re.search(r"_(temp|vdd)_", path.relative_to(folder / "spec" / bench).parts[0][len(crossing):]))
    if len(run_logs) > 1 or (not run_logs and not result["failure"]):
        raise ValueError(f"{bench} at {crossing}: {len(run_logs)} ngspice logs in {folder}")
    result["figures"] = parse_figures(run_logs[0].read_text(errors="replace"), bench) if run_logs else []
    result["source"] = run_folder_source(folder)
    if not result["failure"] and not result["figures"]:
        raise ValueError(f"{bench} at {crossing}: the run passed but printed none of {OWN_FIGURES[bench]}")
    return result


def pending_rows(text):
    """Names of the rows that the pending list already holds."""
    return {line.split()[0].split(":")[2] for line in text.splitlines()
            if line.startswith("tracyc:spec:")}


def collect(out):
    pending = pending_rows(PENDING.read_text())
    layouts = out / "layouts.txt"
    if not layouts.exists():
        raise ValueError(f"no record of the layouts that the runs simulated at {layouts}")
    table = [["crossing", "bench", "figure", "value", "source"]]
    summary = [f"layout simulated: {line}" for line in layouts.read_text().splitlines()] + [""]
    summary += ["| crossing | bench | figures | source | rows short of their limit | wall (s) |",
                "|---|---|---|---|---|---|"]
    failures = []
    for crossing in CROSSINGS:
        for bench in crossing.benches:
            result = read_run(out, crossing.name, bench)
            for name, value in result["figures"]:
                table.append([crossing.name, bench, name, f"{value:.6g}", result["source"]])
            shown = ", ".join(f"{name} {value:.5g}" for name, value in result["figures"])
            if result["failure"]:
                shown = (shown + "; " if shown else "") + "FAILED: " + result["failure"]
                failures.append(f"{crossing.name} {bench}: {result['failure']}")
            misses = []
            for row in result["misses"]:
                name = row.split(",")[0]
                if name in pending:
                    misses.append(name + " (pending)")
                elif result["failure"]:
                    misses.append(name + " (not measured)")
                else:
                    misses.append(row)
                    failures.append(f"{crossing.name} {bench}: {row}")
            summary.append(f"| {crossing.name} | {bench} | {shown.replace('|', '/')} | {result['source']} "
                           f"| {'; '.join(misses).replace('|', '/')} | {result['wall_s']} |")
    with open(out / "figures.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(table)
    summary += ["", f"{len(failures)} failures and rows short of their limit, pending rows aside:"]
    summary += [f"- {line}" for line in failures]
    (out / "summary.md").write_text("\n".join(summary) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "collect"])
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    if args.step == "run":
        run_all(out, args.jobs)
    failures = collect(out)
    print((out / "summary.md").read_text())
    if args.step == "run":
        print(f"crossings: wall {time.monotonic() - start:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
