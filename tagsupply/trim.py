import math
import re
import sys
from pathlib import Path

from tagsupply import ladder

TARGET_V = 0.85
TRIM_TEMPERATURE_C = 27.0
TEMPERATURE_TOLERANCE_C = 0.5

# A reading outside this window is a probe, contact or supply fault, not a die to trim.
PLAUSIBLE_V = (0.6, 1.1)

FIELDS = ("temp_c", "code", "vout_v")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ReadingError(ValueError):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ReadingError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReadingError(f"{name} = {text} is not a finite number")
    return value


def check_code(code):
    if code != int(code) or not 0 <= code < ladder.CODES:
        raise ReadingError(f"code {code:g} is not a whole number from 0 to {ladder.CODES - 1}")
    return int(code)


def check_voltage(measured_v):
    if not math.isfinite(measured_v) or not PLAUSIBLE_V[0] <= measured_v <= PLAUSIBLE_V[1]:
        raise ReadingError(f"vout_v = {measured_v} V lies outside the plausible {PLAUSIBLE_V[0]} to {PLAUSIBLE_V[1]} V")
    return measured_v


def parse_reading(text):
    """Measured output, the code it was taken at and the temperature, from one measurement file."""
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ReadingError(f"line {line_number} is not 'name = value': {line.strip()!r}")
        name = match[1].lower()
        if name not in FIELDS:
            raise ReadingError(f"line {line_number}: unknown field {name!r}")
        if name in values:
            raise ReadingError(f"line {line_number}: {name} is given twice")
        values[name] = number(name, match[2])

    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ReadingError(f"missing {', '.join(missing)}")

    temp_c = values["temp_c"]
    if abs(temp_c - TRIM_TEMPERATURE_C) > TEMPERATURE_TOLERANCE_C:
        raise ReadingError(f"temp_c = {temp_c}: the trim is taken at {TRIM_TEMPERATURE_C:g} C only")
    return check_voltage(values["vout_v"]), check_code(values["code"]), temp_c


def output(measured_v, at_code, code):
    """Output at code, scaled from one reading by the ladder law (vout proportional to gain)."""
    return measured_v * ladder.gain(code) / ladder.gain(at_code)


def pick_code(measured_v, at_code, target_v=TARGET_V):
    """The code whose predicted output lies nearest the target."""
    check_voltage(measured_v)
    at_code = check_code(at_code)

    # a target beyond either end of the ladder by more than half a step is out of reach
    ends = [output(measured_v, at_code, code) for code in (0, 1, ladder.CODES - 2, ladder.CODES - 1)]
    lowest, highest = min(ends[0], ends[3]), max(ends[0], ends[3])
    half_step = max(abs(ends[1] - ends[0]), abs(ends[3] - ends[2])) / 2
    if not lowest - half_step <= target_v <= highest + half_step:
        raise ReadingError(
            f"{target_v} V needs a code outside 0 to {ladder.CODES - 1}: "
            f"the ladder spans {lowest:.4f} to {highest:.4f} V for this die")
    return min(range(ladder.CODES), key=lambda code: abs(output(measured_v, at_code, code) - target_v))


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m tagsupply.trim FILE")
    try:
        measured_v, at_code, _ = parse_reading(Path(arguments[0]).read_text())
        code = pick_code(measured_v, at_code)
    except (ReadingError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"trim: {arguments[0]}: {error}")
    print(f"code = {code}")


if __name__ == "__main__":
    main(sys.argv[1:])
