import argparse
import math
import sys

LSB_V = 6.25e-3
WINDOW_V = 0.8

# The convert bench's reads in the order of a conversion: name, cycle and ns from its rising edge,
# the divisor that refers the read to the input, and how many strobes come before it.
READS = [
    ("phase1_bit2", 30, -50, 1, 0),
    ("phase1_bit1", 34, -50, 1, 1),
    ("phase1_bit0", 38, -50, 1, 2),
    ("residue_1", 43, 450, 1, 3),
    ("phase2_bit2", 55, -50, 8, 3),
    ("phase2_bit1", 62, -50, 8, 4),
    ("phase2_bit0", 69, -50, 8, 5),
    ("residue_2", 74, 450, 8, 6),
    ("phase3_bit2", 86, -50, 64, 6),
    ("phase3_bit1", 92, -50, 64, 7),
    ("phase3_bit0", 97, -50, 64, 8),
]
RESIDUES = {"residue_1", "residue_2"}


class TraceError(ValueError):
    pass


def decisions(code):
    """The nine comparator decisions of a conversion in strobe order, from DOUT = 64 D1 + 8 (7 - D2) + D3."""
    if not isinstance(code, int) or not 0 <= code <= 511:
        raise TraceError(f"no 9-bit code: {code!r}")
    first, second, third = code >> 6, 7 - ((code >> 3) & 7), code & 7
    return [(value >> bit) & 1 for value in (first, second, third) for bit in (2, 1, 0)]


def transistor_reads(figures):
    """The eleven reads of the convert bench's figures, in volts."""
    missing = [name for name, *_ in READS if name not in figures]
    if missing:
        raise TraceError(f"the transistor run printed no {', '.join(missing)}")
    values = [figures[name] for name, *_ in READS]
    if not all(math.isfinite(value) for value in values):
        raise TraceError(f"a transistor read is not finite: {values}")
    return values


def model_reads(text):
    """The model's eleven reads from its trace file: 'cycle ns volts' a line, in the order of READS."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise TraceError(f"trace line {number}: {line!r}")
        try:
            cycle, after, value = int(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise TraceError(f"trace line {number}: {line!r}") from None
        if len(values) >= len(READS):
            raise TraceError(f"trace line {number}: more than {len(READS)} reads")
        name, want_cycle, want_after, *_ = READS[len(values)]
        if (cycle, after) != (want_cycle, want_after) or not math.isfinite(value):
            raise TraceError(f"trace line {number}: {line!r} where {name} was due")
        values.append(value)
    if len(values) != len(READS):
        raise TraceError(f"the model's trace holds {len(values)} of {len(READS)} reads")
    return values


def compare(transistors, model, transistor_code, model_code):
    """Input-referred differences in LSB of the reads that count, by name: a read counts when its
    transistor output lies within 0.8 V differential, and the two residues always count. A decision
    that differs before any read voids the figure."""
    if len(transistors) != len(READS) or len(model) != len(READS):
        raise TraceError(f"{len(transistors)} transistor and {len(model)} model reads, not {len(READS)}")
    ours, theirs = decisions(transistor_code), decisions(model_code)
    for name, _, _, _, before in READS:
        if ours[:before] != theirs[:before]:
            raise TraceError(f"decisions differ before {name}: transistors {transistor_code}, model {model_code}")
    differences = {}
    for (name, _, _, divisor, _), measured, modelled in zip(READS, transistors, model):
        if name in RESIDUES or abs(measured) <= WINDOW_V:
            differences[name] = abs(measured - modelled) / divisor / LSB_V
    return differences


def worst(differences):
    """The largest difference and its read."""
    if not differences:
        raise TraceError("no read counts")
    name = max(differences, key=differences.get)
    return differences[name], name


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst input-referred difference between the transistor and model reads")
    parser.add_argument("transistors", help="'name = volts' lines of the convert bench")
    parser.add_argument("model", help="the model's trace file")
    parser.add_argument("transistor_code", type=int)
    parser.add_argument("model_code", type=int)
    arguments = parser.parse_args(argv)
    try:
        figures = {}
        with open(arguments.transistors) as lines:
            for line in lines:
                if "=" in line:
                    name, _, value = line.partition("=")
                    figures[name.strip()] = float(value)
        with open(arguments.model) as trace:
            model = model_reads(trace.read())
        differences = compare(transistor_reads(figures), model, arguments.transistor_code, arguments.model_code)
        value, name = worst(differences)
    except (TraceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trace_lsb = {value:.4f} at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
