CODES = 64
UNITS = 550
BASE = 231
UNDER_VOLTAGE = 0.040
OVER_VOLTAGE = 0.040


def ratio(code):
    """fb over top for a code: code 0 taps highest, so it gives the lowest output."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return (BASE + CODES - 1 - code) / UNITS


def gain(code):
    """Output over reference for a code, with the loop settled (fb equal to vref)."""
    return 1.0 / ratio(code)
