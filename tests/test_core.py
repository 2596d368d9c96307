import math

import pytest

from tagsupply import core


def test_source_amplitude_for_0_dbm_into_50_ohm():
    # 1 mW available from 50 ohm needs an open-circuit peak of sqrt(8 * 50 * 1e-3) = 0.632 V
    assert core.source_amplitude(0) == pytest.approx(0.6325, rel=1e-3)


def test_source_amplitude_scales_with_power():
    assert core.source_amplitude(-4) == pytest.approx(0.3991, rel=1e-3)
    assert core.source_amplitude(7) / core.source_amplitude(-3) == pytest.approx(math.sqrt(10))


def test_crossing_of_a_straight_line():
    # 60 uA at 2 V falling 100 uA/V: 24 uA is reached at 2.36 V
    levels = [1.8, 2.0, 2.6, 3.0]
    currents = [80e-6 - 100e-6 * (level - 1.8) for level in levels]
    assert core.crossing(levels, currents, 24e-6) == pytest.approx(2.36)


def test_crossing_ignores_the_order_of_the_points():
    levels = [3.0, 2.0, 2.5]
    currents = [-1e-3, 50e-6, 10e-6]
    assert core.crossing(levels, currents, 30e-6) == pytest.approx(2.25)
    assert core.crossing(list(reversed(levels)), list(reversed(currents)), 30e-6) == pytest.approx(2.25)


def test_crossing_out_of_reach_gives_none():
    assert core.crossing([2.0, 2.5], [20e-6, 10e-6], 24e-6) is None
    assert core.crossing([2.0, 2.5], [40e-6, 30e-6], 24e-6) is None
    with pytest.raises(ValueError):
        core.crossing([2.0], [30e-6], 24e-6)


def test_bracket_names_the_straddling_pair():
    assert core.bracket([1.4, 2.0, 2.6, 3.2], [90e-6, 40e-6, 5e-6, -2e-3], 24e-6) == (2.0, 2.6)
    assert core.bracket([1.4, 2.0], [9e-6, 5e-6], 24e-6) is None


def test_carrier_ends_on_rf_through_the_match():
    lines = core.carrier(-4).splitlines()
    assert lines[0].startswith(".include") and lines[0].endswith("benches/lmatch.inc")
    assert "0.399" in lines[1]
    assert lines[-1].split()[1:] == ["carrier_source", "rf", "lmatch"]


def test_initial_levels_split_the_rail_in_sixths():
    cards = core.initial(2.4).split()
    assert cards[0] == ".ic"
    assert "v(xcore.xmultiplier.n1)={2.4*2/6}" in cards
    assert "v(xcore.xmultiplier.x3.mid)={2.4*5/6}" in cards
    assert "v(xdut.xcore.xmultiplier.n2)={rail*4/6}" in core.initial("rail", "xdut.xcore").split()


def test_held_deck_runs_and_prints_each_level():
    deck = core.held_deck(0, [2.0, 2.5, 3.0])
    assert deck.count("\ntran ") == 3
    assert [f"alterparam rail={level:g}" in deck for level in (2.0, 2.5, 3.0)] == [True] * 3
    assert "print held2" in deck and "held3" not in deck


def test_held_deck_sets_the_trim_temperature_only_when_asked():
    assert ".temp 27\n" in core.held_deck(0, [2.5], temp_c=27)
    assert ".temp" not in core.held_deck(0, [2.5])


def characteristic(curve):
    """A stand-in for the held-rail runs, with the number of levels asked for kept."""
    asked = []

    def rail_currents(pin_dbm, levels, name, temp_c=None, **runs):
        asked.extend(levels)
        return [curve(level) for level in levels]

    return rail_currents, asked


def test_settled_rail_of_a_straight_characteristic(monkeypatch):
    rail_currents, asked = characteristic(lambda level: 100e-6 - 50e-6 * (level - 1.5))
    monkeypatch.setattr(core, "rail_currents", rail_currents)
    assert core.settled_rail(0, 24e-6, "line") == pytest.approx(3.02)
    assert len(asked) == 9


def test_settled_rail_follows_a_knee_within_ten_millivolts(monkeypatch):
    # multiplier falling 10 uA/V, limiter growing tenfold every 0.12 V from 1 uA at 2.4 V;
    # bisection puts 24 uA at 2.5238 V, and the chord across the last interval reads low
    def curve(level):
        return 60e-6 - 10e-6 * level - 1e-6 * 10 ** ((level - 2.4) / 0.12)

    rail_currents, asked = characteristic(curve)
    monkeypatch.setattr(core, "rail_currents", rail_currents)
    rail = core.settled_rail(-4, 24e-6, "knee")
    assert 2.5138 < rail <= 2.5238


def test_settled_rail_fails_when_no_level_delivers_the_load(monkeypatch):
    rail_currents, asked = characteristic(lambda level: 20e-6 - 10e-6 * level)
    monkeypatch.setattr(core, "rail_currents", rail_currents)
    with pytest.raises(core.DeliveryError, match="cannot deliver 24 uA"):
        core.settled_rail(-4, 24e-6, "weak")
