import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import trace  # noqa: E402
import transfer  # noqa: E402
import trim  # noqa: E402

LSB_MV = 6.25
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2

# five halvings of an LSB/4 bracket find each edge to LSB/128
EDGE_PASSES = 5

# the transfer bench's trim code where the ladder run holds every code
TRANSFER_TRIM = 4

# the convert deck's truncation tolerances, after its own 50, for runs after "timestep too small"
RETRY_TRUNCATIONS = [35, 20, 10]

MODEL_SOURCES = [
    "model/tracyc_model.sv",
    "model/conversions_tb.sv",
    "rtl/tracyc_digital.sv",
    "rtl/tracyc_reset_sync.sv",
    "rtl/tracyc_ctrl.sv",
    "rtl/tracyc_schedule.sv",
    "rtl/tracyc_ladder_code.sv",
]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LADDER_INFO = re.compile(
    r"^info: trim (\d), levels((?: \S+){8}) V, step (\S+) V, gain (\S+), code 255 width error (\S+) LSB$")
LADDER_FIRST = re.compile(r"^info: trim (\d), phase 1 levels((?: \S+){8}) V, step (\S+) V$")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def parse_figures(text):
    """Every 'name = number' line of a run; an error line voids the run."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("error:"):
            raise BenchError(line)
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def parse_ladder(text):
    """Ladder levels in V for each trim code the run stepped through, with Cs7's right plates on node A
    as in phases 2 and 3 (levels, step, gain) and on VCM as in phase 1 (first_levels, first_step_v)."""
    trims, first = {}, {}
    for line in text.splitlines():
        match = LADDER_INFO.match(line.strip())
        if match:
            levels = [float(value) for value in match.group(2).split()]
            trims[int(match.group(1))] = {
                "levels": levels, "step_v": float(match.group(3)), "gain": float(match.group(4)),
                "width_error": float(match.group(5))}
        match = LADDER_FIRST.match(line.strip())
        if match:
            first[int(match.group(1))] = ([float(value) for value in match.group(2).split()], float(match.group(3)))
    if not trims:
        raise BenchError("the ladder run printed no levels")
    if set(first) != set(trims):
        raise BenchError(f"phase-1 levels of trim codes {sorted(first)} beside levels of {sorted(trims)}")
    for code, values in trims.items():
        values["first_levels"], values["first_step_v"] = first[code]
        for name in ["levels", "first_levels"]:
            if not all(math.isfinite(level) for level in values[name]) or values[name][4] != 0:
                raise BenchError(f"trim {code}: implausible ladder levels {values[name]}")
    return trims


def trim_header(header, folder):
    """The corner's header at 27 C and 3.3 V, same process, passives and mismatch seed."""
    text = Path(header).read_text()
    replaced = 0
    for pattern, value in [(r"^\.temp .*$", f".temp {TRIM_TEMP}"),
                           (r"^\.param vdd=.*$", f".param vdd={TRIM_VDD}"),
                           (r"^\.param vddd=.*$", f".param vddd={TRIM_VDDD}")]:
        text, count = re.subn(pattern, value, text, flags=re.MULTILINE)
        replaced += count
    if replaced != 3:
        raise BenchError(f"{header}: expected one .temp, vdd and vddd line each")
    path = folder / "header_trim.spice"
    path.write_text(text)
    return path


def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def block_run(bench, name, header, netlist, folder, parameters=None, defines=None, levels_above="", options=None):
    """A bench deck of benches/ with the kit and cells of this corner and sample in place of its includes.
    parameters replace the deck's own .param values, defines add parameters that signoff would supply,
    levels_above holds the subcircuits above the listed cells, and options replace values on the deck's
    .options line."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    title, body = deck[0], deck[1:]
    body = [line for line in body if not re.match(r"^\.include\s+\.\./cells/", line)]
    added = [f".param {key}={value}" for key, value in (defines or {}).items()]
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + added + [levels_above] + body) + "\n"
    for parameter, value in (parameters or {}).items():
        text, count = re.subn(rf"(^\.param .*\b{parameter}=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{bench}: no .param {parameter}")
    for option, value in (options or {}).items():
        text, count = re.subn(rf"(^\.options .*\b{option}=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{bench}: no option {option}")
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run_folder)
    (run_folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {run_folder / 'run.log'}")
    return result.stdout


def figure(figures, name, run):
    if name not in figures:
        raise BenchError(f"{run} printed no {name}")
    return figures[name]


def amplifier_figures(folder, header, netlist):
    """The OTA's gain, unity-gain frequency, offset and noise from the open-loop bench, whose settling
    transient runs in unity feedback, and the comparator's offset. The noise stays out of the parameter
    files of the convert and linearity jobs, which run the model without noise."""
    open_loop = parse_figures(block_run("ota_open_loop", "ota_open_loop", header, netlist, folder))
    comparator = parse_figures(block_run("comparator", "comparator", header, netlist, folder, {"offset_only": 1}))
    return {
        "ota_gain": 10 ** (figure(open_loop, "gain_db", "ota_open_loop") / 20),
        "unity_gain_hz": figure(open_loop, "unity_gain_hz", "ota_open_loop"),
        "ota_offset_v": figure(open_loop, "offset_mv", "ota_open_loop") / 1000,
        "comparator_offset_v": figure(comparator, "offset_mv", "comparator") / 1000,
        "ota_noise_v": figure(open_loop, "unity_noise_uv", "ota_open_loop") / 1e6,
    }


def ladder_figures(folder, header, netlist, trim_code=None):
    settings = {"all_trims": 1} if trim_code is None else {"all_trims": 0, "trim_code": trim_code}
    ladder = parse_ladder(block_run("ladder", "ladder", header, netlist, folder, settings))
    check_trim_codes(ladder, trim_code)
    return ladder


def check_trim_codes(ladder, trim_code):
    """Every trim code, or trim_code alone."""
    expected = set(trim.TRIM_CODES) if trim_code is None else {trim_code}
    if set(ladder) != expected:
        raise BenchError(f"the ladder run gave trim codes {sorted(ladder)}, not {sorted(expected)}")


def ladder_terms(values):
    """Residue paths as the ladder bench weighs them: the sample holds the residue, and the transfer
    scales it by Cs1 + Cs7 over Cf below Cs1's step."""
    terms = {}
    for path in (1, 2):
        terms |= {f"sample_gain_{path}": 1.0, f"sample_offset_{path}_v": 0.0,
                  f"transfer_gain_{path}": values["gain"], f"transfer_offset_{path}_v": values["step_v"]}
    return terms


def model_parameters(ladder, amplifier, terms=None):
    """One file's worth: the levels of every trim code in the ladder run in both arrangements, the
    phase-1 step, the residue paths' terms (the ladder bench's unless given), and the amplifier figures."""
    parameters = {}
    for code, values in sorted(ladder.items()):
        for index, level in enumerate(values["levels"]):
            parameters[f"level_t{code}_{index}"] = level
        for index, level in enumerate(values["first_levels"]):
            parameters[f"first_level_t{code}_{index}"] = level
    reference = next(iter(ladder.values()))
    parameters["first_step_v"] = reference["first_step_v"]
    parameters.update(terms or ladder_terms(reference))
    parameters.update(amplifier)
    return parameters


def ideal_parameters(**changes):
    """Ladder levels of (code - 4) x 0.4 V at every trim code in both arrangements, exact residue
    paths and an OTA that neither errs nor slows: the model converts as the ideal quantiser."""
    parameters = {}
    for trim_code in trim.TRIM_CODES:
        for code in range(8):
            parameters[f"level_t{trim_code}_{code}"] = (code - 4) * 0.4
            parameters[f"first_level_t{trim_code}_{code}"] = (code - 4) * 0.4
    parameters["first_step_v"] = 1.6
    parameters.update(ladder_terms({"gain": 8.0, "step_v": 1.6}))
    parameters.update(ota_gain=1e12, unity_gain_hz=1e9, ota_offset_v=0.0, comparator_offset_v=0.0)
    parameters.update(changes)
    return parameters


def nominal_header(header, folder, name):
    """The same corner and conditions without mismatch: each of the kit's mismatch libraries replaced
    by its plain one. Returns the header's path and whether it had any mismatch."""
    text, count = re.subn(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", Path(header).read_text(), flags=re.MULTILINE)
    path = folder / name
    path.write_text(text)
    return path, count > 0


def residue_terms(folder, header, netlist, ladder, trim_code, amplifier):
    """The residue paths' terms at the header's conditions, from the transfer bench on this corner and
    sample: the charge ratios of the converter's own switch sequence, with the OTA's static error and
    offset taken out, and the ladder's levels of the same run for the next phases' inputs."""
    reads = transfer.parse_transfer(block_run("transfer", "transfer", header, netlist, folder, {"trim_code": trim_code}))
    return transfer.transfer_terms(reads, ladder[trim_code]["levels"], amplifier["ota_gain"], amplifier["ota_offset_v"])


def split_terms(folder, header, netlist, ladder, trim_code, amplifier):
    """A sample's terms as the bench without mismatch would give them: its charge ratios beyond the
    ladder bench's taken as they are, with this sample's ladder ratios. The nominal core and OTA are
    symmetric, so their run has no OTA offset."""
    folder.mkdir(parents=True, exist_ok=True)
    plain, _ = nominal_header(header, folder, "header_nominal.spice")
    nominal = ladder_figures(folder / "nominal", plain, netlist, trim_code)
    reads = transfer.parse_transfer(block_run("transfer", "transfer", plain, netlist, folder, {"trim_code": trim_code}))
    measured = transfer.transfer_terms(reads, nominal[trim_code]["levels"], amplifier["ota_gain"], 0.0)
    reference, own = ladder_terms(nominal[trim_code]), ladder_terms(ladder[trim_code])
    terms = {}
    for path in (1, 2):
        gain, offset = f"transfer_gain_{path}", f"transfer_offset_{path}_v"
        terms[f"sample_gain_{path}"] = measured[f"sample_gain_{path}"]
        terms[f"sample_offset_{path}_v"] = measured[f"sample_offset_{path}_v"]
        terms[gain] = own[gain] * measured[gain] / reference[gain]
        terms[offset] = own[offset] + measured[offset] - reference[offset]
    return terms


def write_parameters(parameters, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def build_model(folder):
    target = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def convert(model, parameters_file, inputs_mv, trim_code, folder, name, trace_file=None):
    """Codes of the model for each input, in order; trace_file takes the first conversion's reads."""
    inputs = folder / f"{name}_inputs.txt"
    codes = folder / f"{name}_codes.txt"
    inputs.write_text("".join(f"{value:.6f}\n" for value in inputs_mv))
    command = ["vvp", "-n", str(model), f"+parameters={parameters_file}", f"+inputs={inputs}",
               f"+codes={codes}", f"+trim={trim_code}"]
    if trace_file is not None:
        command.append(f"+trace={trace_file}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped: {(result.stdout + result.stderr).strip()[-400:]}")
    pairs = []
    for line in codes.read_text().splitlines():
        level, code = line.split()
        pairs.append((float(level), int(code)))
    if len(pairs) != len(inputs_mv):
        raise BenchError(f"the model gave {len(pairs)} codes for {len(inputs_mv)} inputs")
    return pairs


def pick_trim(model, trim_parameters_file, folder):
    """The trim procedure on the model at 27 C and 3.3 V: both edges around mid scale for each code,
    found on a ramp of one LSB steps across +/-400 mV and then read on a fine ramp of LSB/32 steps
    across each of the two coarse intervals."""
    coarse = [LSB_MV * index for index in range(-64, 65)]
    fine_step = LSB_MV / 32
    lines = []
    for code in trim.TRIM_CODES:
        ramp = convert(model, trim_parameters_file, coarse, code, folder, f"trim{code}_coarse")
        fine = []
        for wanted in (255, 257):
            crossing = next((index for index, (_, output) in enumerate(ramp) if output >= wanted), None)
            if crossing:
                start = coarse[crossing - 1]
                fine += [start + fine_step * step for step in range(1, 32)]
        if fine:
            fine = sorted(set(fine))
            ramp = sorted(ramp + convert(model, trim_parameters_file, fine, code, folder, f"trim{code}_fine"))
        lines += [f"{code} {level:.6f} {output}\n" for level, output in ramp]
    record = folder / "trim_ramps.txt"
    record.write_text("".join(lines))
    levels = {code: trim.edges(ramp_of) for code, ramp_of in trim.read_ramps(record).items()}
    chosen = trim.pick(levels)
    for code in sorted(levels):
        lower, upper = levels[code]
        print(f"info: trim {code}: codes 255 and 256 span {(upper - lower) / LSB_MV:.3f} LSB at {TRIM_TEMP} C, {TRIM_VDD} V")
    return chosen


def trimmed_parameters(settings, folder):
    """Parameters at the corner for the trim code that the procedure picks at 27 C and 3.3 V. The
    trim's model run takes the corner's own OTA and comparator figures: the decision offset drops out
    of the distance between the two edges, and the OTA's gain moves it by far less than the ramp's step."""
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    model = build_model(folder)
    amplifier = amplifier_figures(folder / "blocks", header, netlist)
    ota_noise_v = amplifier.pop("ota_noise_v")
    same_conditions = float(settings["SIGNOFF_TEMP"]) == TRIM_TEMP and float(settings["SIGNOFF_VDD"]) == TRIM_VDD
    header_at_trim = header if same_conditions else trim_header(header, folder)
    trim_ladder = ladder_figures(folder / "at_trim", header_at_trim, netlist)
    trim_terms = residue_terms(folder / "at_trim", header_at_trim, netlist, trim_ladder, TRANSFER_TRIM, amplifier)
    write_parameters(model_parameters(trim_ladder, amplifier, trim_terms), folder / "parameters_trim.txt")
    chosen = pick_trim(model, folder / "parameters_trim.txt", folder)
    if same_conditions:
        ladder = {chosen: trim_ladder[chosen]}
        terms = trim_terms
    else:
        ladder = ladder_figures(folder / "blocks", header, netlist, chosen)
        terms = residue_terms(folder / "blocks", header, netlist, ladder, chosen, amplifier)
    parameters = model_parameters(ladder, amplifier, terms)
    write_parameters(parameters, folder / "parameters.txt")
    for name in ["first_step_v", "sample_gain_1", "sample_offset_1_v", "transfer_gain_1", "transfer_offset_1_v",
                 "sample_gain_2", "sample_offset_2_v", "transfer_gain_2", "transfer_offset_2_v",
                 "ota_gain", "unity_gain_hz", "ota_offset_v", "comparator_offset_v"]:
        print(f"info: model {name} {parameters[name]:.6g}")
    print(f"trim_code = {chosen}")
    return model, folder / "parameters.txt", chosen, ota_noise_v


def split_effect(direct, split):
    """The largest difference between two sets of residue terms, as it moves the next phase's input
    over residues of 0 to 0.4 V, referred to the converter's input in LSB: path 1 divided by 8, path 2
    by 64."""
    worst = 0.0
    for path, divisor in ((1, 8), (2, 64)):
        for residue_v in (0.0, 0.4):
            inputs = []
            for terms in (direct, split):
                held = terms[f"sample_gain_{path}"] * residue_v + terms[f"sample_offset_{path}_v"]
                inputs.append(terms[f"transfer_offset_{path}_v"] - terms[f"transfer_gain_{path}"] * held)
            worst = max(worst, abs(inputs[0] - inputs[1]) / divisor / (LSB_MV / 1000))
    return worst


def split_job(settings, folder):
    """The transfer bench on this mismatch sample against the terms that a run of the bench without
    mismatch, once per corner, would give it with this sample's ladder ratios. The model takes the
    sample's own, because the bench costs the same in either case: runs share no results."""
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    _, mismatched = nominal_header(header, folder, "header_nominal.spice")
    if not mismatched:
        raise BenchError("the split compares a mismatch sample with the nominal core; this run has no mismatch")
    amplifier = amplifier_figures(folder / "blocks", header, netlist)
    ladder = ladder_figures(folder / "blocks", header, netlist, TRANSFER_TRIM)
    direct = residue_terms(folder / "blocks", header, netlist, ladder, TRANSFER_TRIM, amplifier)
    split = split_terms(folder / "split", header, netlist, ladder, TRANSFER_TRIM, amplifier)
    for name in direct:
        print(f"info: {name}: sample's own bench {direct[name]:.7g}, split {split[name]:.7g}")
    print(f"split_lsb = {split_effect(direct, split):.4f}")
    return 0


def transition_levels(model, parameters, trim_code, folder, passes=EDGE_PASSES):
    """Lower edge of each code 1..511 of the noise-free model: a ramp of LSB/4 steps brackets every
    edge, and each pass converts the middle of every bracket and halves it. The model is monotonic,
    so a missing code's two edges share one bracket and coincide. The ramp runs 10 mV past full scale
    at each end; codes that it never reaches are missing too, their edges at the ramp's end."""
    step = LSB_MV / 4
    ramp = [-1610.0 + step * index for index in range(int(3220.0 / step) + 1)]
    codes = [code for _, code in convert(model, parameters, ramp, trim_code, folder, "ramp")]
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError(f"the ramp from {ramp[0]} to {ramp[-1]} mV reads codes that fall back")

    # brackets: below the edge, at or above it; a bracket of zero width is an edge beyond the ramp
    brackets = []
    for code in range(1, 512):
        if code <= codes[0]:
            brackets.append([ramp[0], ramp[0]])
        elif code > codes[-1]:
            brackets.append([ramp[-1], ramp[-1]])
        else:
            above = next(index for index, value in enumerate(codes) if value >= code)
            brackets.append([ramp[above - 1], ramp[above]])

    # halving passes, each middle converted once
    for number in range(passes):
        middles = sorted({(low + high) / 2 for low, high in brackets if low < high})
        pairs = convert(model, parameters, middles, trim_code, folder, f"edges{number}")
        read = {middle: code for middle, (_, code) in zip(middles, pairs)}
        for code, bracket in enumerate(brackets, 1):
            middle = (bracket[0] + bracket[1]) / 2
            if bracket[0] < bracket[1]:
                bracket[int(read[middle] >= code)] = middle
    return [(low + high) / 2 for low, high in brackets], step / 2 ** passes


def linearity(settings, folder):
    model, parameters, chosen, _ = trimmed_parameters(settings, folder)
    edges, resolution = transition_levels(model, parameters, chosen, folder)
    record = folder / "edges.txt"
    record.write_text("".join(f"{code} {edge:.6f}\n" for code, edge in enumerate(edges, 1)))
    return measure.main(["edges", str(record), "--resolution", f"{resolution:.6g}",
                         "--table", str(folder / "linearity_table.txt")])


def spectrum(settings, folder):
    """A coherent full-scale sine near 100 Hz on the model, with the noise that .noise estimates:
    the switch's kT/C on Cs1 and the OTA's in unity feedback, added to each sample, and the OTA's
    at the output at each strobe."""
    model, parameters_file, chosen, ota_noise_v = trimmed_parameters(settings, folder)
    noise = parse_figures(block_run("sample_noise", "sample_noise", settings["SIGNOFF_HEADER"],
                                    settings["SIGNOFF_NETLIST"], folder / "blocks"))
    parameters = read_parameters(parameters_file)
    parameters["sample_noise_v"] = figure(noise, "sample_noise_uv", "sample_noise") / 1e6
    parameters["ota_noise_v"] = ota_noise_v
    parameters["noise_seed"] = int(settings["SIGNOFF_SEED"] or 1)
    write_parameters(parameters, folder / "parameters_noise.txt")
    total = math.hypot(parameters["sample_noise_v"], parameters["ota_noise_v"]) * 1e6
    print(f"info: noise estimate from .noise: {parameters['sample_noise_v'] * 1e6:.1f} uV kT/C and "
          f"{parameters['ota_noise_v'] * 1e6:.1f} uV OTA in unity feedback, {total:.1f} uV rms added to each sample")

    length, cycles, amplitude_mv = 4096, 41, 1596.0
    print(f"info: {length} samples, {cycles} cycles, {cycles / length * 10e3:.2f} Hz at 10 kS/s, {amplitude_mv} mV amplitude")
    sine = [amplitude_mv * math.sin(2 * math.pi * cycles * index / length + 0.1) for index in range(length)]
    pairs = convert(model, folder / "parameters_noise.txt", sine, chosen, folder, "sine")
    record = folder / "sine.txt"
    record.write_text("".join(f"{code}\n" for _, code in pairs))
    return measure.main(["spectrum", str(record), "--spectrum", str(folder / "spectrum_table.txt")])


def converter_levels(folder):
    """The analog top and the IP top, which sit above the listed cells, with the controller's
    co-simulation image copied beside the run and the kit buffer's library."""
    image = ROOT / "build" / "rtl" / "tracyc_cosim.vvp"
    if not image.exists():
        raise BenchError(f"{image} is missing; make rtl builds it")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(image, folder / "tracyc_cosim.vvp")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    analog = (ROOT / "cells" / "tracyc_analog.spice").read_text()
    top = (ROOT / "cells" / "tracyc.spice").read_text()
    top = re.sub(r"^\.include\s+tracyc_analog\.spice\s*$", "", top, flags=re.MULTILINE)
    if "$ROOT/build/rtl/tracyc_cosim.vvp" not in top:
        raise BenchError("cells/tracyc.spice no longer names $ROOT/build/rtl/tracyc_cosim.vvp")
    top = top.replace("$ROOT/build/rtl/tracyc_cosim.vvp", "./tracyc_cosim.vvp")
    return f".include {stdcells}\n{analog}\n{top}\n"


def convert_job(settings, folder):
    """One conversion on transistors at the trim code that the procedure picks, and the same input
    on the model with the same code."""
    level = os.environ.get("SIGNOFF_VIN_MV")
    if level is None:
        raise BenchError("SIGNOFF_VIN_MV is unset")
    level_mv = float(level)
    model, parameters_file, chosen, _ = trimmed_parameters(settings, folder)
    trace_file = folder / "trace.txt"
    (_, model_code), = convert(model, parameters_file, [level_mv], chosen, folder, "input", trace_file)

    output = transistor_conversion(settings, folder, chosen, level_mv)
    figures = parse_figures(output)
    code = figure(figures, "code", "the transistor conversion")
    error = figure(figures, "error_lsb", "the transistor conversion")
    power = figure(figures, "power_uw", "the transistor conversion")
    print(f"info: {level_mv} mV, ideal code {ideal_code(level_mv)}, transistors {code:.0f}, model {model_code}, trim {chosen}")
    print(f"error_lsb = {error:g}")
    print(f"power_uw = {power:g}")
    print(f"model_diff_lsb = {abs(model_code - code):g}")
    trace_figure(figures, trace_file, int(code), model_code)
    return 0


def transistor_conversion(settings, folder, trim_code, level_mv):
    """The convert deck on transistors. The gear integration can stop with "timestep too small" where a
    level shifter flips, at one truncation tolerance and not at another; such a run is made again at
    each of the tighter tolerances in turn, and says so."""
    arguments = (settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder, {"trim_code": trim_code},
                 {"vin_mv": level_mv})
    for tolerance in [None] + RETRY_TRUNCATIONS:
        name = "transistors" if tolerance is None else f"transistors_xtrtol{tolerance}"
        if tolerance is not None:
            print(f"info: the conversion stopped with \"timestep too small\" and runs again with a truncation tolerance of {tolerance}")
        try:
            return block_run("convert", name, *arguments, converter_levels(folder / name),
                             None if tolerance is None else {"xtrtol": tolerance})
        except BenchError:
            if "Timestep too small" not in (folder / name / "run.log").read_text():
                raise
    raise BenchError("the conversion stopped with \"timestep too small\" at every truncation tolerance")


def trace_figure(figures, trace_file, transistor_code, model_code):
    """trace_lsb, the worst input-referred difference between the transistor and model reads. A decision
    that differs before a read, or a read missing on either side, leaves the figure out, so that its row
    fails, while the conversion's own figures stand."""
    try:
        measured = trace.transistor_reads(figures)
        modelled = trace.model_reads(Path(trace_file).read_text())
        differences = trace.compare(measured, modelled, transistor_code, model_code)
        value, name = trace.worst(differences)
    except (trace.TraceError, OSError) as error:
        print(f"info: no trace figure: {error}")
        return
    for (read, *_), ours, theirs in zip(trace.READS, measured, modelled):
        counted = f"{differences[read]:.3f} LSB" if read in differences else "not counted"
        print(f"info: trace {read}: transistors {ours * 1000:.2f} mV, model {theirs * 1000:.2f} mV, {counted}")
    print(f"info: trace worst at {name}")
    print(f"trace_lsb = {value:.4f}")


def ideal_code(level_mv):
    return min(511, max(0, math.floor(level_mv / LSB_MV) + 256))


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    return parameters


def main(argv):
    parser = argparse.ArgumentParser(description="the real-number model with block figures of this corner and sample")
    parser.add_argument("job", choices=["parameters", "convert", "linearity", "spectrum", "split"])
    arguments = parser.parse_args(argv)
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        if arguments.job == "parameters":
            trimmed_parameters(settings, folder)
            return 0
        if arguments.job == "convert":
            return convert_job(settings, folder)
        if arguments.job == "spectrum":
            return spectrum(settings, folder)
        if arguments.job == "split":
            return split_job(settings, folder)
        return linearity(settings, folder)
    except (BenchError, trim.RecordError, transfer.TransferError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
