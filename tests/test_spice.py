from pathlib import Path

import pytest

from tagsupply import spice

CASES = Path(__file__).parent / "cases" / "spice"

DIVIDER = """xdivider top middle 0 divider
vtop top 0 {vdd}
.control
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
tran 1n 10n
meas tran never when v(middle)=10 cross=1
.endc
"""


def run(body, tmp_path, **options):
    return spice.run(body, "case", folder=tmp_path, header=CASES / "header.spice", netlist=CASES / "cells.spice", **options)


def test_figures_keep_the_last_value_of_each_name():
    text = "a = 1.5\nnot a figure\nB = -2e-3\na = 3\nx = 1 from= 2\n"
    assert spice.figures(text) == {"a": 3.0, "b": -0.002}


def test_divider_gives_a_quarter_of_the_rail(tmp_path):
    body = DIVIDER.replace("meas tran never when v(middle)=10 cross=1\n", "")
    assert run(body, tmp_path)["middle_v"] == pytest.approx(0.625, rel=1e-6)


def test_failed_measure_voids_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(DIVIDER, tmp_path)


def test_expected_failure_is_left_out(tmp_path):
    found = run(DIVIDER, tmp_path, may_fail=["never"])
    assert "never" not in found and found["middle_v"] == pytest.approx(0.625, rel=1e-6)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("xnone a b nothing\nvtop a 0 1\n.control\nop\n.endc\n", tmp_path)


def test_no_header_outside_a_bench(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run("", "case", folder=tmp_path)


def test_final_values_read_the_last_point(tmp_path):
    body = """xdivider top middle 0 divider
vtop top 0 pwl(0 0 10n {vdd} 20n 2)
.control
tran 1n 20n
set filetype=ascii
write last.raw
.endc
"""
    run(body, tmp_path)
    values = spice.final_values(tmp_path / "last.raw")
    assert values["v(top)"] == pytest.approx(2.0, rel=1e-6)
    assert values["v(middle)"] == pytest.approx(0.5, rel=1e-6)


def test_cut_raw_file_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text("Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1e-9\n\t0.5\n 1\t2e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.final_values(raw)


def test_file_that_is_not_raw_fails(tmp_path):
    text = tmp_path / "log.txt"
    text.write_text("vout = 0.85\n")
    with pytest.raises(spice.SimulationError):
        spice.final_values(text)
