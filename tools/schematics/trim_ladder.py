import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import SYM, head

UNITS, BASE, CODES = 550, 231, 64
UNDER, OVER = 0.04, 0.04
UNIT_LENGTH = 3.7


def positions(kind):
    taps = [BASE + CODES - 1 - code for code in range(CODES)]
    if kind == "uv":
        return [round(p / (1 - UNDER)) for p in taps]
    if kind == "ov":
        return [round(p / (1 + OVER)) for p in taps]
    return taps


out = head(sys.argv[1])
ports = ["top", "fb", "fb_uv", "fb_ov", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "vss"]
for index, port in enumerate(ports):
    out.append(f"C {{devices/iopin.sym}} -200 {index * 40} 0 0 {{name=p{index} lab={port}}}")
label = [0]
place = [0]


def instance(kind, name, pins, params, comment=""):
    symbol, where, model = SYM[kind]
    x, y = (place[0] % 6) * 400, (place[0] // 6) * 260
    place[0] += 1
    if kind == "rh":
        props = f"name={name}\nmodel=rhigh\n{params}\nm=1\nb=0\nbody=vss\nspiceprefix=X"
    else:
        props = f"name={name}\n{params}\nng=1\nm=1\nmodel={model}\nspiceprefix=X"
    out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
    for pin, (dx, dy) in where.items():
        if pin in pins:
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label[0]} sig_type=std_logic lab={pins[pin]}}}")
            label[0] += 1
    if comment:
        out.append(f"T {{{comment}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")


# units below the lowest tap and above the highest are drawn as one resistor each, since no tap reads them
used = sorted({tap for kind in ("fb", "uv", "ov") for tap in positions(kind)})
low, high = used[0], used[-1]
instance("rh", "RBOTTOM", dict(p=f"t[{low}]", m="vss"), f"w=0.5u\nl={low * UNIT_LENGTH:.1f}u", f"{low} units in one")
instance("rh", f"RUNIT[{high - 1}:{low}]", dict(p=f"t[{high}:{low + 1}]", m=f"t[{high - 1}:{low}]"), f"w=0.5u\nl={UNIT_LENGTH}u",
         "tapped units of 10 kohm, 5.5 mohm in all")
instance("rh", "RTOP", dict(p="top", m=f"t[{high}]"), f"w=0.5u\nl={(UNITS - high) * UNIT_LENGTH:.1f}u", f"{UNITS - high} units in one")

for bit in range(6):
    instance("plv", f"MPBAR{bit}", dict(d=f"trim{bit}_b", g=f"trim{bit}", s="top", b="top"), "w=0.3u\nl=0.13u", "bit inverters" if bit == 0 else "")
    instance("nlv", f"MNBAR{bit}", dict(d=f"trim{bit}_b", g=f"trim{bit}", s="vss", b="vss"), "w=0.3u\nl=0.13u")

for output, kind in (("fb", "fb"), ("fb_uv", "uv"), ("fb_ov", "ov")):
    nodes = [f"t[{p}]" for p in positions(kind)]
    for level in range(6):
        pairs = len(nodes) // 2
        outputs = [output] if pairs == 1 else [f"{output}_{level}_{i}" for i in range(pairs)]
        even = ",".join(nodes[0::2])
        odd = ",".join(nodes[1::2])
        joined = ",".join(outputs)
        tag = f"{output.upper()}{level}"
        width = f"[{pairs - 1}:0]" if pairs > 1 else ""
        note = f"{output} tree, trim{level}" if level == 0 else ""
        instance("nlv", f"MNE{tag}{width}", dict(d=joined, g=f"trim{level}_b", s=even, b="vss"), "w=2u\nl=0.13u", note + (", wide for a fast feedback path" if note and output == "fb" else ""))
        instance("plv", f"MPE{tag}{width}", dict(d=joined, g=f"trim{level}", s=even, b="top"), "w=2u\nl=0.13u")
        instance("nlv", f"MNO{tag}{width}", dict(d=joined, g=f"trim{level}", s=odd, b="vss"), "w=2u\nl=0.13u")
        instance("plv", f"MPO{tag}{width}", dict(d=joined, g=f"trim{level}_b", s=odd, b="top"), "w=2u\nl=0.13u")
        nodes = outputs

for net, c in (("fb", "20f"), ("fb_uv", "20f"), ("fb_ov", "20f")):
    out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {place[0] * 100} -300 0 0 {{name=CW_{net}\nmodel=cparasitic\nC={c}\nspiceprefix=X}}")
    out.append(f"C {{devices/lab_pin.sym}} {place[0] * 100} -330 0 0 {{name=l{label[0]} sig_type=std_logic lab={net}}}")
    out.append(f"C {{devices/lab_pin.sym}} {place[0] * 100} -270 0 0 {{name=l{label[0] + 1} sig_type=std_logic lab=vss}}")
    label[0] += 2
    place[0] += 1
Path(sys.argv[1]).write_text("\n".join(out) + "\n")
