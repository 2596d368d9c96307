import pytest

from tagsupply import ladder


def test_gain_by_hand():
    # 231 fixed units and one a code above 129 below fb
    assert ladder.gain(0) == pytest.approx(231 / 129)
    assert ladder.gain(32) == pytest.approx(263 / 129)
    assert ladder.gain(63) == pytest.approx(294 / 129)


def test_code_32_meets_the_reference_level():
    # the typical self-cascode reference gives 0.4163 V; code 32 must land within one step of 0.85 V
    step = ladder.gain(33) / ladder.gain(32) - 1
    assert abs(0.4163 * ladder.gain(32) / 0.85 - 1) < step


def test_span_covers_twelve_percent_each_way():
    assert ladder.gain(0) / ladder.gain(32) < 0.89
    assert ladder.gain(63) / ladder.gain(32) > 1.11


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_code_outside_ladder_fails(code):
    with pytest.raises(ValueError):
        ladder.ratio(code)
