import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem import emit

devices = [
    ("mim", "C1", dict(p="vrect", m="vss"), "w=64.5u\nl=64.5u\nm=16", "reservoir, 100 pf as a 4 by 4 array of equal plates"),
]
emit(sys.argv[1], ["vrect", "vss"], devices)
