import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import por_ramp
from tagsupply import spice


def ramp(levels, points=2000):
    """A piecewise-linear output through the given levels, equally spaced in time."""
    return np.interp(np.linspace(0, len(levels) - 1, points), np.arange(len(levels)), levels)


def reset_for(vout, release_v, assert_v):
    """rst_n of an ideal window: released above release_v, held until the output falls below assert_v."""
    reset, on = np.zeros_like(vout), False
    for index, level in enumerate(vout):
        on = level >= release_v if not on else level >= assert_v
        reset[index] = level if on else 0.0
    return reset


def test_known_window():
    vout = ramp([0, 0.85, 0.85, 0])
    worst, rises, falls = por_ramp.measure(vout, reset_for(vout, 0.85 * 0.97, 0.85 * 0.96))
    assert worst == pytest.approx(4.0, abs=0.15)
    assert rises[0] == pytest.approx(-3.0, abs=0.15)
    assert falls[-1] == pytest.approx(-4.0, abs=0.15)


@pytest.mark.parametrize("up, down", [(0.03, -0.045), (0.045, -0.03)])
def test_worst_in_either_order(up, down):
    vout = ramp([0, 0.85, 0.85 * (1 + up), 0.85, 0.85 * (1 + down), 0.85, 0.85, 0], points=1401)
    reset = np.zeros_like(vout)
    reset[200:1201] = vout[200:1201]
    worst, _, _ = por_ramp.measure(vout, reset)
    assert worst == pytest.approx(4.5, abs=0.01)


def test_reset_below_logic_floor_is_not_judged():
    vout = ramp([0, 0.25, 0, 0.85, 0.85, 0])
    reset = np.where(vout < 0.25, vout, 0.0)
    reset = np.where(vout > 0.82, vout, reset)
    worst, rises, _ = por_ramp.measure(vout, reset)
    assert len(rises) == 1
    assert worst < 3.6


def test_never_released_fails():
    vout = ramp([0, 0.85, 0])
    with pytest.raises(spice.SimulationError):
        por_ramp.measure(vout, np.zeros_like(vout))


def test_release_without_assert_fails():
    vout = ramp([0, 0.85, 0.85])
    with pytest.raises(spice.SimulationError):
        por_ramp.measure(vout, np.where(vout > 0.82, vout, 0.0))


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0 0 0 0 nan\n" * 200, "0 0 0 0\n" * 200])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        por_ramp.waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        por_ramp.waveform(tmp_path / "absent.txt")


def test_rail_ramp_is_slow_where_reset_acts():
    points = por_ramp.rail_ramp(2.5)
    for (start, before), (time, level) in zip(points, points[1:]):
        if min(before, level) >= por_ramp.SLOW_FROM_V and time > start:
            assert abs(level - before) / (time - start) * 1e-6 <= por_ramp.SLOW_V_PER_US * 1.000001
    assert max(level for _, level in points) == 2.5
