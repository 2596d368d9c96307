import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit


def hv(kind, name, d, g, s, b, w, l, comment=""):
    return (kind, name, dict(d=d, g=g, s=s, b=b), f"w={w}u\nl={l}u", comment)


devices = [
    hv("phv", "MPBIAS", "ib_ota", "ib_ota", "vrect", "vrect", 2, 4, "bias diode fed from ib_ota"),
]
for i in range(4):
    devices.append(hv("phv", f"MPTAIL{i}", "tail", "ib_ota", "vrect", "vrect", 2, 4, "four units, 0.5 ua tail" if i == 0 else ""))
devices += [
    hv("phv", "MPINREF", "left", "vref", "tail", "tail", 20, 2, "large pair for offset"),
    hv("phv", "MPINFB", "right", "fb", "tail", "tail", 20, 2),
    hv("nhv", "MNLEFT", "left", "left", "vss", "vss", 2, 4, "mirror diodes"),
    hv("nhv", "MNRIGHT", "right", "right", "vss", "vss", 2, 4),
    hv("nhv", "MNDOWN0", "down", "left", "vss", "vss", 2, 4, "ratio 2 pull-down"),
    hv("nhv", "MNDOWN1", "down", "left", "vss", "vss", 2, 4),
    hv("nhv", "MNTURN", "turn", "right", "vss", "vss", 2, 4, "turns the right current up"),
    hv("nhv", "MNCASDOWN", "gate", "vout", "down", "vss", 10, 0.5, "cascodes on vout hold both mirror drains off vrect"),
    hv("nhv", "MNCASTURN", "pmirror", "vout", "turn", "vss", 10, 0.5),
    hv("phv", "MPMIRROR", "pmirror", "pmirror", "vrect", "vrect", 40, 4, "weak inversion, output saturates in 0.1 v"),
    hv("phv", "MPUP0", "gate", "pmirror", "vrect", "vrect", 40, 4, "ratio 2 pull-up, at most 0.2 v across"),
    hv("phv", "MPUP1", "gate", "pmirror", "vrect", "vrect", 40, 4),
    ("mim", "CGATE", dict(p="gate", m="vss"), "w=103u\nl=103u", "16 pf dominant pole: 36 db of loop gain needs it for 50 deg when fast and hot"),
    ("nhv", "MFOLLOW", dict(d="vrect", g="gate", s="vout", b="vss"), "w=500u\nl=0.5u\nng=20", "w/l 1000 follower"),

    hv("phv", "MPPRE", "gate", "hold", "vrect", "vrect", 0.3, 20, "about 1 ua of pre-bias"),
    hv("phv", "MPCLAMP", "replica", "hold", "gate", "vrect", 1, 0.5, "clamp switch"),
    hv("nhv", "MNREPLICA", "replica", "replica", "diode", "vss", 25, 0.5, "follower replica at 1/20 size"),
    hv("nhv", "MNDIODE", "diode", "diode", "vss", "vss", 1, 10, "one diode sets vout near 0.8 v"),

    ("plv", "MPINV", dict(d="okb", g="ok", s="vout", b="vout"), "w=0.3u\nl=0.5u", "ok inverted at vout level"),
    ("nlv", "MNINV", dict(d="okb", g="ok", s="vss", b="vss"), "w=0.3u\nl=0.5u", ""),
    hv("nhv", "MNSHIFT0", "hold", "okb", "vss", "vss", 5, 0.5, "wide, wins at 0.85 v gate drive"),
    hv("nhv", "MNSHIFT1", "release", "ok", "vss", "vss", 5, 0.5),
    hv("phv", "MPSHIFT0", "hold", "release", "vrect", "vrect", 0.3, 5, "narrow cross-coupled pair"),
    hv("phv", "MPSHIFT1", "release", "hold", "vrect", "vrect", 0.3, 5),
    ("mim", "CHOLD", dict(p="hold", m="vss"), "w=10u\nl=10u", "powers up with the pre-bias on"),
    ("mim", "CRELEASE", dict(p="vrect", m="release"), "w=10u\nl=10u", ""),
]
for net, c in [("gate", "20f"), ("left", "5f"), ("right", "5f"), ("pmirror", "5f"), ("tail", "5f"), ("ib_ota", "5f"), ("vout", "50f")]:
    devices.append(("cp", f"CW_{net}", dict(p=net, m="vss"), c, "wire load"))
emit(sys.argv[1], ["vrect", "vref", "fb", "ib_ota", "ok", "vout", "vss"], devices)
