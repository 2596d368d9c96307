import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import merge_fingers

NETLIST = """* core
.subckt core rf vrect vss
X0 n1 n1 mid vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u
X1 mid n1 n1 vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u
X2 mid n1 n1 vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.9u
X3 mid rf cap_cmim l=36.5u w=36.5u
C0 mid vss 2.5e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_either_way_round_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    first = next(words for words in merged if words[0] == "X0")
    params = dict(word.split("=") for word in first if "=" in word)
    assert first[1:6] == ["n1", "n1", "mid", "vss", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "2"
    # X1's source is X0's drain, so its as goes to the merged ad
    assert float(params["ad"]) == pytest.approx(1.9e-12)
    assert float(params["as"]) == pytest.approx(2.65e-12)


def test_other_lengths_and_other_elements_stay_apart():
    merged = merge_fingers.merge(NETLIST)
    names = [words[0] for words in devices(merged)]
    assert sorted(names) == ["X0", "X2", "X3"]
    assert "C0 mid vss 2.5e-15" in merged
    assert merged.rstrip().endswith(".ends core")


def test_garbled_device_line_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("X0 n1 n1 mid vss", "X0 n1 mid vss"))
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=5u l=0.45u\nX1", "w=5q l=0.45u\nX1"))
