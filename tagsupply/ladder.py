CODES = 64
BASE = 231
BELOW_FB = 129


def ratio(code):
    """fb over top for a code: each code adds one unit above the taps, so code 0 gives the lowest output."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return BELOW_FB / (BASE + code)


def gain(code):
    """Output over reference for a code, with the loop settled (fb equal to vref)."""
    return 1.0 / ratio(code)
