import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit
devices = [
    ("nhv", "MCAP", dict(d="vss", g="vout", s="vss", b="vss"), "w=32u\nl=32u\nng=1\nm=110", "thick oxide, lv gates leak 50 pa/um2; 440 pf"),
    ("mim", "CMIM", dict(p="vout", m="vss"), "w=50u\nl=50u\nm=44", "stacked over the mos, 165 pf"),
]
emit(sys.argv[1], ["vout", "vss"], devices)
