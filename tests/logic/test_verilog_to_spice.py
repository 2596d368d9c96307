import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import verilog_to_spice as converter

KIT = {
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
    "sg13g2_tielo": ["L_LO", "VDD", "VSS"],
}
OUTPUTS = {"sg13g2_dfrbpq_1": {"Q"}, "sg13g2_inv_1": {"Y"}, "sg13g2_tiehi": {"L_HI"}, "sg13g2_tielo": {"L_LO"}}


def convert(body, ports="a, y", declarations="input a;\n  output y;"):
    text = f"module top({ports});\n  {declarations}\n{body}\nendmodule\n"
    return converter.convert(text, "top", KIT, OUTPUTS)


def test_pins_follow_the_kit_order():
    netlist = convert("  sg13g2_inv_1 u1 (.A(a), .Y(y));")
    assert netlist.splitlines() == [".subckt top a y vdd vss", "xu1 y a vdd vss sg13g2_inv_1", ".ends top"]


def test_aliases_and_constants():
    netlist = convert("  wire n;\n  assign n = 1'h1;\n  wire [1:0] s;\n  assign y = s[1];\n"
                      "  sg13g2_dfrbpq_1 f (.CLK(a), .D(n), .Q(s[1]), .RESET_B(1'b1));")
    lines = netlist.splitlines()
    assert "xtie_high tie_high vdd vss sg13g2_tiehi" in lines
    assert "xf y a tie_high tie_high vdd vss sg13g2_dfrbpq_1" in lines
    assert sum(line.endswith("sg13g2_tiehi") for line in lines) == 1


def test_vector_ports_expand_in_order():
    netlist = convert("  sg13g2_inv_1 u1 (.A(a[1]), .Y(y));", ports="a, y", declarations="input [1:0] a;\n  output y;")
    assert netlist.splitlines()[0] == ".subckt top a_1 a_0 y vdd vss"


@pytest.mark.parametrize("body", [
    "  sg13g2_nand9_1 u1 (.A(a), .Y(y));",
    "  sg13g2_inv_1 u1 (.A(a), .Y(y), .Z(a));",
    "  sg13g2_inv_1 u1 (.Y(y));",
    "  sg13g2_inv_1 u1 (a, y);",
    "  assign y = a;",
    "  assign y = 1'bx;",
    "  always @(a) y = a;",
    "  sg13g2_inv_1 u1 (.A({a, a}), .Y(y));",
])
def test_unmappable_netlists_fail(body):
    with pytest.raises(converter.MappingError):
        convert(body)


def test_missing_module_fails():
    with pytest.raises(converter.MappingError):
        converter.convert("module other(a);\n input a;\nendmodule\n", "top", KIT, OUTPUTS)


def test_command_fails_loudly(tmp_path):
    source = tmp_path / "bad.v"
    source.write_text("module top(a, y);\n  input a;\n  output y;\n  sg13g2_nand9_1 u1 (.A(a), .Y(y));\nendmodule\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/verilog_to_spice.py"), str(source), "top"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "sg13g2_nand9_1" in done.stderr
    assert done.stdout == ""
