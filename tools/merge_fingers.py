import re
import sys

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter, such as 0.95p or 5u."""
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALE:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def merge(text):
    """The netlist with each set of parallel MOS fingers written as one device of ng fingers.

    Fingers are parallel when model, gate, body, length and the pair of source and drain agree, either way
    round. Widths, junction areas and perimeters add; every other line is kept as it is.
    """
    lines, devices, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if not words or words[0][0].lower() != "x" or plain[-1] not in MOS:
            lines.append(line)
            continue
        if len(plain) != 6:
            raise ValueError(f"a MOS line needs four nodes: {line}")
        drain, gate, source, body = plain[1:5]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if "l" not in params or "w" not in params:
            raise ValueError(f"a MOS line needs w and l: {line}")
        key = (plain[-1], gate, body, params["l"], frozenset((drain, source)))
        if key not in devices:
            devices[key] = dict(name=words[0], nodes=(drain, gate, source, body), params=dict(params), sums={}, ng=0)
            order.append(key)
        device = devices[key]
        swapped = (drain, source) != (device["nodes"][0], device["nodes"][2])
        for name in SUMMED:
            if name in params:
                taken = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if swapped else name
                device["sums"][taken] = device["sums"].get(taken, 0.0) + value(params[name])
        device["ng"] += int(value(params.get("ng", "1")))
    merged = []
    for key in order:
        device = devices[key]
        params = device["params"]
        for name, total in device["sums"].items():
            params[name] = f"{total:.6g}"
        params["ng"] = str(device["ng"])
        merged.append(" ".join([device["name"], *device["nodes"], key[0]] + [f"{name}={text}" for name, text in params.items()]))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + merged + lines[end:]) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:]
    with open(source) as given:
        text = given.read()
    with open(target, "w") as written:
        written.write(merge(text))
