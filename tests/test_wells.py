import pytest

from tagsupply import core, wells

STAGE = """.subckt stage rf in out vss
XM1 in in mid vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XM2 out out mid
+ out sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XC1 mid rf cap_cmim w=36.5u l=36.5u m=1
.ends
.subckt pair rf vrect vss
x1 rf vss n1 vss stage
x2 rf n1 vrect vss stage
XR1 vrect vss vss rhigh w=0.5u l=4u m=1 b=0
.ends pair
"""


def test_bodies_of_a_hierarchy_are_named_as_ngspice_names_them():
    nodes = wells.body_nodes(wells.subcircuits(STAGE), "pair", "xcore", ["rf", "vrect", "0"])
    assert nodes == {"0", "xcore.n1", "vrect"}


def test_a_body_moved_to_the_cathode_is_found():
    moved = STAGE.replace("XM1 in in mid vss", "XM1 in in mid mid")
    nodes = wells.body_nodes(wells.subcircuits(moved), "pair", "xcore", ["rf", "vrect", "0"])
    assert {"xcore.x1.mid", "xcore.x2.mid"} <= nodes


def test_a_flat_extracted_core_keeps_its_net_names():
    flat = ".subckt core rf vrect vss\nX0 xmultiplier_n1 xmultiplier_n1 xmultiplier_x2_mid vss sg13_hv_nmos w=5u l=0.45u\n" \
           "X1 xmultiplier_x1_mid xmultiplier_n1 xmultiplier_n1 xmultiplier_n1 sg13_hv_pmos w=5u l=0.4u\n.ends core\n"
    nodes = wells.body_nodes(wells.subcircuits(flat), "core", "xcore", ["rf", "vrect", "0"])
    assert nodes == {"0", "xcore.xmultiplier_n1"}


def test_missing_subcircuit_or_wrong_port_count_fails():
    cells = wells.subcircuits(STAGE)
    with pytest.raises(wells.NetlistError):
        wells.body_nodes(cells, "core", "xcore", ["rf", "vrect", "0"])
    with pytest.raises(wells.NetlistError):
        wells.body_nodes(cells, "pair", "xcore", ["rf", "vrect"])


def test_device_without_body_fails():
    garbled = STAGE.replace("XM1 in in mid vss sg13_hv_nmos", "XM1 in in sg13_hv_nmos")
    with pytest.raises(wells.NetlistError):
        wells.body_nodes(wells.subcircuits(garbled), "pair", "xcore", ["rf", "vrect", "0"])


def test_lowest_picks_the_lower_in_either_order():
    assert wells.lowest({"a": -0.12, "b": 0.4}) == ("a", -0.12)
    assert wells.lowest({"b": 0.4, "a": -0.12}) == ("a", -0.12)
    assert wells.lowest({"a": 0.3, "b": -0.6}) == ("b", -0.6)
    with pytest.raises(wells.NetlistError):
        wells.lowest({})


def test_figure_names_are_plain_words():
    assert wells.figure_name("xcore.xmultiplier.x2.mid") == "well_min_xcore_xmultiplier_x2_mid_v"
    assert wells.figure_name("0") == "well_min_0_v"


def test_held_deck_measures_each_probe_at_each_level():
    deck = core.held_deck(0, [2.0, 2.5], ["xcore.n1", "vrect"])
    assert "meas tran low1_0 min v(xcore.n1)" in deck
    assert "meas tran low0_1 min v(vrect)" in deck
    assert "print held1 low1_0 low1_1" in deck
    assert "save i(vrail) v(xcore.n1) v(vrect)" in deck


def test_initial_levels_follow_a_flat_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core rf vrect vss\nX0 xmultiplier_n1 xmultiplier_n1 xmultiplier_x2_mid vss sg13_hv_nmos\n.ends\n")
    cards = core.initial(2.4, netlist=netlist).split()
    assert "v(xcore.xmultiplier_n1)={2.4*2/6}" in cards
    assert "v(xcore.xmultiplier_x3_mid)={2.4*5/6}" in cards
