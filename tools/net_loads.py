import argparse
import collections
import sys


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE value such as 2.5f or 4e-15; units after the scale letter are ignored."""
    lowered = text.lower()
    for end in range(len(lowered), 0, -1):
        try:
            value = float(lowered[:end])
        except ValueError:
            continue
        rest = lowered[end:]
        if not rest:
            return value
        if rest[0] in SCALE and (rest[1:] == "" or rest[1:].isalpha()):
            return value * SCALE[rest[0]]
        break
    raise ValueError(text)


def read_capacitors(path):
    """Capacitance between each pair of nets of an extracted netlist, in farads."""
    pairs = collections.defaultdict(float)
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split()
            if not words or not words[0][0] in "Cc":
                continue
            if len(words) < 4:
                raise ValueError(f"{path}:{number}: a capacitor needs two nets and a value")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable capacitance {words[3]!r}") from None
            if words[1] != words[2]:
                pairs[tuple(sorted(words[1:3]))] += value
    if not pairs:
        raise ValueError(f"{path}: no capacitor")
    return pairs


def load(pairs, net):
    """Total capacitance on a net and its parts by the other net, largest first."""
    parts = {}
    for (first, second), value in pairs.items():
        if net in (first, second):
            other = second if first == net else first
            parts[other] = parts.get(other, 0.0) + value
    if not parts:
        raise KeyError(f"no capacitor touches net {net}")
    return sum(parts.values()), sorted(parts.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance on nets of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--parts", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        pairs = read_capacitors(args.netlist)
        for net in args.nets:
            total, parts = load(pairs, net)
            shown = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in parts[:args.parts])
            print(f"{net} {total * 1e15:.2f} fF ({shown})")
    except (OSError, ValueError, KeyError) as error:
        print(f"net_loads: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
