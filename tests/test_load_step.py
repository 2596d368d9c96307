import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import load_step
from tagsupply import spice


def measured(tmp_path, points, reset="0.85"):
    """Figures of the bench's analysis on an output driven through the given (time in us, volts) points."""
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    wave = " ".join(f"{time_us}u {volts}" for time_us, volts in points)
    body = (f"vout vout 0 pwl(0 {points[0][1]} {wave})\nrout vout 0 1meg\nvreset rst_n 0 {reset}\n"
            f".control\n{load_step.STEP_CONTROL}\n.endc")
    return spice.run(body, "step", folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_known_dip_and_overshoot(tmp_path):
    found = measured(tmp_path, [(150, 0.85), (150.4, 0.83), (160, 0.849), (200, 0.849), (200.5, 0.879), (210, 0.85)])
    assert found["dip_mv"] == pytest.approx(20, abs=0.1)
    assert found["overshoot_mv"] == pytest.approx(30, abs=0.1)


def test_overshoot_is_taken_from_the_loaded_level(tmp_path):
    found = measured(tmp_path, [(150, 0.85), (150.4, 0.84), (160, 0.83), (200, 0.83), (200.5, 0.86), (210, 0.85)])
    assert found["dip_mv"] == pytest.approx(20, abs=0.1)
    assert found["overshoot_mv"] == pytest.approx(30, abs=0.1)


def test_release_that_falls_gives_no_overshoot(tmp_path):
    found = measured(tmp_path, [(150, 0.85), (150.4, 0.81), (160, 0.849), (200, 0.849), (200.5, 0.84), (210, 0.849)])
    assert found["dip_mv"] == pytest.approx(40, abs=0.1)
    assert found["overshoot_mv"] == pytest.approx(0, abs=0.1)


def test_reset_that_falls_in_the_step_is_seen(tmp_path):
    found = measured(tmp_path, [(150, 0.85), (150.4, 0.82), (160, 0.849)], reset="pwl(0 0.85 150.5u 0.85 150.6u 0)")
    assert found["released_v"] == pytest.approx(0.85, abs=1e-3)
    assert found["reset_low_v"] == pytest.approx(0, abs=1e-3)


def printed(monkeypatch, capsys, found):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(load_step.trimming, "trim_die", lambda name: {"rail_v": 2.7, "code": 32})
    monkeypatch.setattr(load_step.spice, "run", lambda body, name: found)
    load_step.main()
    return capsys.readouterr().out


def test_reset_fell_printed_both_ways(monkeypatch, capsys):
    figures = {"dip_mv": 20.0, "overshoot_mv": 10.0, "released_v": 0.85, "before_v": 0.85}
    assert "reset_fell = 1" in printed(monkeypatch, capsys, {**figures, "reset_low_v": 0.1})
    assert "reset_fell = 0" in printed(monkeypatch, capsys, {**figures, "reset_low_v": 0.84})


def test_reset_not_released_before_the_step_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(load_step.trimming, "trim_die", lambda name: {"rail_v": 2.7, "code": 32})
    found = {"dip_mv": 20.0, "overshoot_mv": 10.0, "released_v": 0.0, "reset_low_v": 0.0, "before_v": 0.85}
    monkeypatch.setattr(load_step.spice, "run", lambda body, name: found)
    with pytest.raises(SystemExit, match="not released"):
        load_step.main()


def test_missing_overshoot_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(load_step.trimming, "trim_die", lambda name: {"rail_v": 2.7, "code": 32})
    monkeypatch.setattr(load_step.spice, "run", lambda body, name: {"dip_mv": 18.0})
    with pytest.raises(SystemExit, match="overshoot_mv"):
        load_step.main()
