import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rest_start
from tagsupply import spice


def measured(tmp_path, output, reset):
    """Figures of the bench's analysis on a driven output and rst_n."""
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    body = (f"vout vout 0 {output}\nrout vout 0 1meg\nvreset rst_n 0 {reset}\n"
            f".control\n{rest_start.CONTROL}\n.endc")
    return spice.run(body, "rest", folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_settled_output_is_the_average_of_the_last_20_us(tmp_path):
    found = measured(tmp_path, "pwl(0 0 60u 0.85 180u 0.84 200u 0.86)", "pwl(0 0 181u 0 182u 0.85)")
    assert found["settled_v"] == pytest.approx(0.85, abs=1e-4)
    assert found["reset_v"] == pytest.approx(0.85, abs=1e-3)


def printed(monkeypatch, capsys, found):
    monkeypatch.setenv("SIGNOFF_VDD", "2.1")
    monkeypatch.setattr(rest_start.trimming, "trim_die", lambda name: {"code": 35})
    monkeypatch.setattr(rest_start.spice, "run", lambda body, name: found)
    rest_start.main()
    return capsys.readouterr().out


def test_stuck_die_prints_its_error_and_unreleased_reset(monkeypatch, capsys):
    out = printed(monkeypatch, capsys, {"settled_v": 0.7837, "reset_v": 0.0})
    assert "vout_err_pct = 7.8000" in out
    assert "unreleased = 1" in out


def test_started_die_prints_a_small_error_both_ways(monkeypatch, capsys):
    assert "vout_err_pct = 1.0000" in printed(monkeypatch, capsys, {"settled_v": 0.8585, "reset_v": 0.8585})
    out = printed(monkeypatch, capsys, {"settled_v": 0.8415, "reset_v": 0.8415})
    assert "vout_err_pct = 1.0000" in out
    assert "unreleased = 0" in out


def test_missing_reset_level_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.1")
    monkeypatch.setattr(rest_start.trimming, "trim_die", lambda name: {"code": 35})
    monkeypatch.setattr(rest_start.spice, "run", lambda body, name: {"settled_v": 0.85})
    with pytest.raises(SystemExit, match="reset level"):
        rest_start.main()
