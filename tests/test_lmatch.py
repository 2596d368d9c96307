import math

import pytest

from tagsupply import lmatch

FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY


def test_lossless_match_of_1_kohm_to_50_ohm():
    # Q = sqrt(1000 / 50 - 1) = 4.359, X_L = 50 Q = 217.9 ohm, X_C = 1000 / Q = 229.4 ohm
    inductance, resistance, capacitance, share = lmatch.design(1e-3, 0.0, FREQUENCY, 50.0, math.inf)
    assert inductance == pytest.approx(37.91e-9, rel=1e-3)
    assert capacitance == pytest.approx(758.2e-15, rel=1e-3)
    assert resistance == 0
    assert share == pytest.approx(1.0)


def test_load_capacitance_is_taken_from_the_shunt_capacitor():
    bare = lmatch.design(1e-3, 0.0, FREQUENCY, 50.0, math.inf)
    loaded = lmatch.design(1e-3, OMEGA * 200e-15, FREQUENCY, 50.0, math.inf)
    assert loaded[0] == pytest.approx(bare[0])
    assert loaded[2] == pytest.approx(bare[2] - 200e-15)


@pytest.mark.parametrize("load", [complex(1e-3, 0), complex(263e-6, 862e-6), complex(100e-6, 1e-3)])
def test_lossy_match_presents_50_ohm(load):
    inductance, resistance, capacitance, share = lmatch.design(load.real, load.imag, FREQUENCY, 50.0, 20.0)
    seen = lmatch.input_impedance(inductance, resistance, capacitance, load, FREQUENCY)
    assert seen.real == pytest.approx(50.0, rel=1e-9)
    assert seen.imag == pytest.approx(0.0, abs=1e-6)
    assert resistance == pytest.approx(OMEGA * inductance / 20.0)
    assert share == pytest.approx(1 - resistance / 50.0)


def test_inductor_loss_grows_with_the_transformation_ratio():
    mild = lmatch.design(5e-3, 0.0, FREQUENCY, 50.0, 20.0)[3]
    steep = lmatch.design(2.5e-4, 0.0, FREQUENCY, 50.0, 20.0)[3]
    assert 0.5 < steep < mild < 1


@pytest.mark.parametrize("conductance, susceptance", [(0.0, 1e-3), (-1e-3, 0.0), (0.03, 0.0), (1e-3, 0.05)])
def test_loads_that_a_low_pass_match_cannot_reach_fail(conductance, susceptance):
    with pytest.raises(lmatch.MatchError):
        lmatch.design(conductance, susceptance, FREQUENCY, 50.0, 20.0)


def test_phasor_of_a_shifted_cosine():
    # x(t) = 2 cos(w t + 30 deg): averages of x cos and x sin are cos(30) and -sin(30)
    value = lmatch.phasor(math.cos(math.pi / 6), -math.sin(math.pi / 6))
    assert abs(value) == pytest.approx(2.0)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(30.0)
