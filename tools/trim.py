import argparse
import math
import sys
from pathlib import Path

LSB_MV = 6.25
TRIM_CODES = range(8)


class RecordError(ValueError):
    pass


def read_ramps(path):
    """Lines of 'trim input_mv code', one fine ramp across codes 255 and 256 for each trim code."""
    ramps = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            trim, level, code = int(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not 'trim input_mv code': {line}")
        if trim not in TRIM_CODES or not 0 <= code <= 511 or not math.isfinite(level):
            raise RecordError(f"{path}:{number}: out of range: {line}")
        ramps.setdefault(trim, []).append((level, code))
    if not ramps:
        raise RecordError(f"{path} holds no ramp")
    return ramps


def first_at_or_above(ramp, code):
    """The transition to `code` or above: midway between the last point below and the first at or above."""
    for (previous_level, previous_code), (level, this_code) in zip(ramp, ramp[1:]):
        if previous_code < code <= this_code:
            return (previous_level + level) / 2
    raise RecordError(f"the ramp from {ramp[0][0]} to {ramp[-1][0]} mV never crosses into code {code}")


def edges(ramp):
    """Lower edge of code 255 and upper edge of code 256, in mV."""
    levels = [level for level, _ in ramp]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise RecordError("the ramp's inputs do not rise")
    return first_at_or_above(ramp, 255), first_at_or_above(ramp, 257)


def pick(levels):
    """The trim code whose distance from the lower edge of 255 to the upper edge of 256 is closest
    to two LSB; on equal distances the lower code."""
    missing = sorted(set(TRIM_CODES) - set(levels))
    if missing:
        raise RecordError(f"no edges for trim codes {missing}")
    best = None
    for trim in sorted(levels):
        lower, upper = levels[trim]
        if not (math.isfinite(lower) and math.isfinite(upper)) or upper <= lower:
            raise RecordError(f"trim {trim}: edges {lower} and {upper} mV are not in order")
        miss = abs((upper - lower) - 2 * LSB_MV)
        if best is None or miss < best[1]:
            best = (trim, miss)
    return best[0]


def main(argv):
    parser = argparse.ArgumentParser(description="pick the trim code from the two edges around mid scale")
    parser.add_argument("record", help="lines of 'trim input_mv code'")
    arguments = parser.parse_args(argv)
    try:
        ramps = read_ramps(arguments.record)
        levels = {trim: edges(ramp) for trim, ramp in ramps.items()}
        code = pick(levels)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for trim in sorted(levels):
        lower, upper = levels[trim]
        print(f"info: trim {trim}: code 255 from {lower:.3f} mV, code 256 up to {upper:.3f} mV, "
              f"{(upper - lower) / LSB_MV:.3f} LSB")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
