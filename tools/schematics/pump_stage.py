import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit

DIODE = "w=40u\nl=0.4u\nng=8"
PLATE = "w=36.5u\nl=36.5u"

devices = [
    ("phv", "M1", dict(d="mid", g="mid", s="in", b="mid"), DIODE,
     "clamp diode, in to mid; well on the cathode, since a well on the anode is forward-biased by the whole blocking swing"),
    ("phv", "M2", dict(d="out", g="out", s="mid", b="out"), DIODE,
     "peak diode; 40 um lifts the slow_cold rail at -6 dBm and 24 uA from 1.80 V (20 um) to 2.00 V (held-rail runs, schematic)"),
    ("mim", "C1", dict(p="mid", m="rf"), PLATE, "pump, 2 pf, bottom plate on the driven rf side"),
    ("mim", "C2", dict(p="out", m="vss"), PLATE, "storage, 2 pf for 13 mv ripple at 24 ua"),
    ("cp", "C3", dict(p="mid", m="vss"), "20f", "well and wiring of the pump node"),
    ("cp", "C4", dict(p="out", m="vss"), "10f", "stage output wiring"),
    ("cp", "C5", dict(p="rf", m="vss"), "15f", "pump bottom plate to substrate"),
]
emit(sys.argv[1], ["rf", "in", "out", "vss"], devices, columns=4)
