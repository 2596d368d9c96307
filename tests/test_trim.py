import subprocess
import sys
from pathlib import Path

import pytest

from tagsupply import ladder, trim

CASES = Path(__file__).parent / "cases" / "trim"
ROOT = Path(__file__).parent.parent


# known answers from vout(code) = measured * (231 + code) / (231 + at_code), nearest to 0.85 V
@pytest.mark.parametrize("measured_v, at_code, expected", [
    (0.8412, 32, 35),  # 0.85080 at 35, 0.84760 at 34
    (0.8100, 32, 45),  # low reading: 0.85004 at 45, 0.84696 at 44
    (0.8900, 32, 20),  # high reading: 0.84939 at 20, 0.85278 at 21
    (0.7800, 0, 21),   # 0.85091 at 21, 0.84753 at 20
    (0.9300, 63, 38),  # 0.85092 at 38, 0.84776 at 37
])
def test_known_answers(measured_v, at_code, expected):
    assert trim.pick_code(measured_v, at_code) == expected


def test_reading_at_target_keeps_code():
    assert trim.pick_code(0.85, 17) == 17


def test_low_and_high_readings_move_code_opposite_ways():
    assert trim.pick_code(0.8100, 32) > 32 > trim.pick_code(0.8900, 32)


def answer(measured_v, at_code):
    try:
        return trim.pick_code(measured_v, at_code)
    except trim.ReadingError:
        return None


def test_reversed_law_is_caught(monkeypatch):
    monkeypatch.setattr(ladder, "ratio", lambda code: ladder.BELOW_FB / (ladder.BASE + ladder.CODES - 1 - code))
    assert answer(0.8100, 32) != 45
    assert answer(0.8900, 32) != 20


def test_predicted_output_follows_ladder_gain():
    assert trim.output(0.8412, 32, 35) == pytest.approx(0.8412 * 266 / 263, rel=1e-12)


def test_nominal_file():
    assert trim.parse_reading((CASES / "nominal.txt").read_text()) == (0.8412, 32, 27.0)


def test_command_prints_code():
    done = subprocess.run([sys.executable, "-m", "tagsupply.trim", str(CASES / "nominal.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "code = 35"


GARBLED = [
    "missing_code.txt",
    "repeated_vout.txt",
    "comma_decimal.txt",
    "nan_vout.txt",
    "code_above_range.txt",
    "code_below_range.txt",
    "code_not_whole.txt",
    "hot_reading.txt",
    "vout_in_tenths.txt",
    "vout_in_millivolts.txt",
    "beyond_ladder.txt",
    "garbled_line.txt",
    "unknown_field.txt",
    "empty.txt",
]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_reading_is_refused(name):
    with pytest.raises(trim.ReadingError):
        trim.pick_code(*trim.parse_reading((CASES / name).read_text())[:2])


@pytest.mark.parametrize("name", GARBLED + ["absent.txt"])
def test_command_fails_on_garbled_reading(name):
    done = subprocess.run([sys.executable, "-m", "tagsupply.trim", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "code =" not in done.stdout
    assert done.stderr.strip()


@pytest.mark.parametrize("measured_v, at_code", [
    (float("nan"), 32),
    (0.8412, 64),
    (0.8412, 31.5),
    (0.5, 32),
    (0.70, 63),
    (1.05, 0),
])
def test_pick_code_refuses_bad_arguments(measured_v, at_code):
    with pytest.raises(trim.ReadingError):
        trim.pick_code(measured_v, at_code)


def test_refused_die_keeps_its_untrimmed_error(monkeypatch):
    from tagsupply import core, spice, trimming

    def refuse(vout_v, at_code, folder):
        raise spice.SimulationError("no code reaches 0.85 V")

    monkeypatch.setattr(core, "settled_rail", lambda *args, **keywords: 2.5)
    monkeypatch.setattr(trimming, "held_output", lambda *args, **keywords: 0.85 * 1.15)
    monkeypatch.setattr(trimming, "production_code", refuse)
    with pytest.raises(trimming.TrimRefused) as refused:
        trimming.trim_die("refused")
    assert refused.value.untrimmed_pct == pytest.approx(15.0)
