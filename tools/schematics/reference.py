import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit


def nmos(name, d, g, s, w, l, comment="", b="vss"):
    return ("nlv", name, dict(d=d, g=g, s=s, b=b), f"w={w}u\nl={l}u", comment)


def pmos(name, d, g, s, w, l, comment="", b="vdd"):
    return ("plv", name, dict(d=d, g=g, s=s, b=b), f"w={w}u\nl={l}u", comment)


def chain(prefix, top, bottom, count, w, l, comment, body="vss"):
    nets = [top] + [f"{prefix}_{i}" for i in range(1, count)] + [bottom]
    return [("rh", f"R{prefix}{i}", dict(p=nets[i], m=nets[i + 1], body=body), f"w={w}u\nl={l}u", comment if i == 0 else "") for i in range(count)]


UNIT_W, UNIT_L = 1, 10
PW, PL = 2, 30
devices = []
devices.append(pmos("MPA", "vn", "vp", "vdd", PW, PL, "long pmos mirror for supply rejection"))
devices.append(pmos("MPB", "vp", "vp", "vdd", PW, PL))
devices.append(nmos("MN1", "vn", "vn", "vss", UNIT_W, UNIT_L, "unit nmos, weak inversion at 40 na"))
for i in range(8):
    devices.append(nmos(f"MN2_{i}", "cascode", "vn", "nr", UNIT_W, UNIT_L, "eight units against one: n ut ln 8 across r1" if i == 0 else ""))
devices.append(nmos("MNCAS", "vp", "vref", "cascode", 16, 0.5, "holds the eight units' drains off vdd: their dibl set 0.06 v/v of line"))
devices += chain("r1", "nr", "vss", 6, 0.5, 107, "1.75 mohm sets 40 na")
devices.append(pmos("MPC", "vref", "vp", "vdd", PW, PL, "output branch copy"))
devices += chain("r2", "vref", "nq", 17, 0.5, 107, "ptat drop, 4.9 mohm")
devices.append(nmos("MN3", "nq", "nq", "vss", 0.38, 0.5, "short diode, its slope cancels 17 segments of ptat; 0.38 um centres the process spread on the ladder"))

for i in range(5):
    devices.append(pmos(f"MPW{i}", f"w{i+1}" if i < 4 else "start", "vss", f"w{i}" if i else "vdd", 0.15, 40, "weak pull-up, a few na" if i == 0 else ""))
devices.append(nmos("MNK1", "start", "vn", "vss", UNIT_W, UNIT_L, "pulls start low once running"))
devices.append(nmos("MNK2", "start", "vn", "vss", UNIT_W, UNIT_L))
devices.append(("nhv", "MNS", dict(d="vp", g="start", s="vss", b="vss"), "w=1u\nl=1u", "hv start-up kick: an lv one leaks 1 na into vp when fast and hot"))

for i in range(3):
    devices.append(nmos(f"MNO_{i}", "ota_c", "vn", "vss", UNIT_W, UNIT_L, "three units, 120 na to the ota bias" if i == 0 else ""))
devices.append(("nhv", "MNC", dict(d="ib_ota", g="vdd", s="ota_c", b="vss"), "w=1u\nl=1u", "hv cascode, drain in the vrect domain"))
devices.append(nmos("MNP", "ib_por", "vn", "vss", UNIT_W, UNIT_L, "one unit, 40 na to the reset comparator"))

devices.append(pmos("MPD", "h0", "vp", "vdd", PW, PL, "headroom replica copy"))
devices.append(nmos("MNH0", "h0", "h0", "h2", 0.5, 20, "stack needs about 0.1 v more than the core"))
devices.append(nmos("MNH2", "h2", "h2", "vss", 0.9, UNIT_L, "0.9 unit"))
devices.append(nmos("MNT", "okx", "h2", "vss", 1.0, UNIT_L, "sinks 1.11 times the replica current"))
devices.append(pmos("MPE", "okx", "vp", "vdd", PW, PL, "one unit of reference current"))
devices.append(pmos("MPI", "ok", "okx", "vdd", 0.3, 2, ""))
devices.append(nmos("MNI", "ok", "okx", "vss", 0.3, 2, ""))

for net, c in [("vp", "5f"), ("vn", "5f"), ("vref", "10f"), ("start", "2f"), ("okx", "2f"), ("cascode", "3f")]:
    devices.append(("cp", f"CW_{net}", dict(p=net, m="vss"), c, "wire load"))

emit(sys.argv[1], ["vdd", "vref", "ib_ota", "ib_por", "ok", "vss"], devices)
