import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit

STACK = "w=1u\nl=6u"

devices = [
    ("phv", "M1", dict(d="stack", g="stack", s="vrect", b="vrect"), STACK,
     "sensing stack, long channel, 0.32 v above threshold at the 1 ua knee (tt), near zero temperature coefficient; 6 um keeps fast_hot leakage at 2.1 v under 1 ua"),
    ("phv", "M2", dict(d="gate", g="gate", s="stack", b="stack"), STACK, "second stack device in its own well"),
    ("rh", "R1", dict(p="gate", m="vss", body="vss"), "w=0.5u\nl=406u", "sets the knee, about 0.5 ua at the shunt threshold"),
    ("nhv", "M3", dict(d="vrect", g="gate", s="vss", b="vss"), "w=500u\nl=0.5u\nng=50",
     "shunt, wide for a sharp clamp at the 0.3 ma that 7 dbm brings through the match"),
    ("mim", "C1", dict(p="vrect", m="gate"), "w=12.9u\nl=12.9u",
     "0.25 pf lifts the shunt gate on the carrier-on edge; without it the rail overshot to 3.26 v from zero at 7 dbm (slow_cold, schematic)"),
    ("cp", "C2", dict(p="gate", m="vss"), "20f", "shunt gate wiring"),
    ("cp", "C3", dict(p="stack", m="vss"), "5f", "stack midpoint wiring"),
]
emit(sys.argv[1], ["vrect", "vss"], devices, columns=4)
