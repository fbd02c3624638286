# ------------------------------------------------------------------------------
# test_trim.py   production trim routine against synthetic members
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# import the package of this checkout whatever the working directory
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import trim                                  # noqa: E402
from trim import routine                     # noqa: E402
from trim import DESIGN, TrimError           # noqa: E402

CASES = ROOT / "tests" / "cases"

# Constants written out again, so the reference below does not share them
# with the routine.
LEVEL_TAPS = 1087.0
EIGHTHS    = (4826.0, 4774.0, 4716.0)
C2         = -0.80e-6
C3         = -2.0e-9
SPACING    = 45e-6      # chord slope between adjacent members, V/C
GRID       = np.arange(-20.0, 86.0)
TAPS       = np.array([8.0, 16.0, 24.0])


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

def level_gain(level):
    return LEVEL_TAPS / (LEVEL_TAPS - level + 64)


def level_for(gain):
    return 64 + LEVEL_TAPS * (1 - 1 / gain)


def step_gain(member, step):
    return 1 + (step - 4) / EIGHTHS[member]


def step_for(member, gain):
    return 4 + EIGHTHS[member] * (gain - 1)


def q(t):
    return C2 * (t - 35.0)**2 + C3 * (t - 35.0)**3


def h(t):
    return q(t) - (q(27.0) + (q(70.0) - q(27.0)) * (t - 27.0) / 43.0)


class Chip:
    """Three members of the model form, at nominal codes.

    A SLOPE code moves each member along the family of taps: the chords with
    the string gain of each member divided out are a quadratic in tap
    position through the three members (taps 8, 16 and 24 at nominal)."""

    def __init__(self, start, slope):
        self.start = np.asarray(start, dtype=float)   # V at 27 C
        self.slope = np.asarray(slope, dtype=float)   # chord slope, V/C
        self.ptat = (self.slope[2] - self.slope[0]) / 16.0

    def nominal(self, member, t):
        return self.start[member] + self.slope[member] * (t - 27.0) + h(t)

    def coded(self, member, t, slope):
        gains = np.array(EIGHTHS)
        chords = [(self.start + self.slope * (temperature - 27.0)) / gains for temperature in (27.0, 70.0)]
        tap = 8 * member + slope
        at = [np.polyval(np.polyfit(TAPS, chord, 2), tap) * gains[member] for chord in chords]
        return at[0] + (at[1] - at[0]) * (t - 27.0) / 43.0 + h(t)

    def trimmed(self, member, t, codes):
        steps = (codes["STEP0"], codes["STEP1"], codes["STEP2"])
        return (level_gain(codes["LEVEL"]) * step_gain(member, steps[member])
                * self.coded(member, t, codes["SLOPE"]))

    def composite(self, codes, grid=GRID):
        return np.array([self.trimmed(0 if t < 17 else 1 if t <= 52 else 2, t, codes) for t in grid])

    def readings(self):
        values = {}
        for member in range(3):
            values[f"m{member}_27"] = float(self.start[member])
            values[f"m{member}_70"] = float(self.start[member] + 43.0 * self.slope[member])
        return values


def lagrange(tap):
    return np.array([np.prod([(tap - TAPS[i]) / (TAPS[j] - TAPS[i]) for i in range(3) if i != j])
                     for j in range(3)])


def best_middle_slope():
    """Middle member slope for a flat composite, members meeting exactly.

    This is close to, but not exactly, the optimum of the full model, so the
    expected SLOPE codes below come from the direct search in reference().
    """
    trials = np.arange(-60e-6, 40e-6, 0.02e-6)
    boxes = []
    for middle in trials:
        slopes = [middle - SPACING, middle, middle + SPACING]
        start = [1.2 - 10.0 * SPACING, 1.2, 1.2 - 25.0 * SPACING]
        chip = Chip(start, slopes)
        curve = [chip.nominal(0 if t < 17 else 1 if t <= 52 else 2, t) for t in GRID]
        boxes.append(max(curve) - min(curve))
    return float(trials[int(np.argmin(boxes))])


MIDDLE = best_middle_slope()


def build(slope=11, level=57, step0=2, step2=6, offset=0.0, level_fraction=0.3,
          step0_fraction=0.3, step2_fraction=-0.3, spacing=(SPACING, SPACING)):
    """Members whose best codes are known by construction.

    The members are first laid out as they read at SLOPE slope, then moved
    back to the nominal taps through the tap family. offset moves the optimum
    SLOPE by that many codes downward, the fractions place the needed LEVEL
    and STEP codes off the integer grid at that SLOPE."""
    ptat = (spacing[0] + spacing[1]) / 16.0
    middle = MIDDLE + offset * ptat
    slopes = np.array([middle - spacing[0], middle, middle + spacing[1]])

    start1 = 1.2 / level_gain(level + level_fraction)
    at17 = start1 + slopes[1] * -10.0 + h(17.0)
    at52 = start1 + slopes[1] * 25.0 + h(52.0)
    start0 = at17 / step_gain(0, step0 + step0_fraction) - slopes[0] * -10.0 - h(17.0)
    start2 = at52 / step_gain(2, step2 + step2_fraction) - slopes[2] * 25.0 - h(52.0)
    coded = np.array([start0, start1, start2])

    # nominal chords that the tap family carries to these at SLOPE slope
    gains = np.array(EIGHTHS)
    family = np.array([lagrange(8 * member + slope) for member in range(3)])
    start = np.linalg.solve(family, coded / gains) * gains
    slope_nominal = np.linalg.solve(family, slopes / gains) * gains
    return Chip(start, slope_nominal)


def reference(chip, slope_codes=range(16)):
    """Codes and figures by direct search, independent of the routine."""
    results = []
    for code in slope_codes:
        level = level_for(1.2 / chip.coded(1, 27.0, code))
        step0 = step_for(0, chip.coded(1, 17.0, code) / chip.coded(0, 17.0, code))
        step2 = step_for(2, chip.coded(1, 52.0, code) / chip.coded(2, 52.0, code))
        codes = {"SLOPE": code, "LEVEL": round(level), "STEP0": round(step0), "STEP1": 4, "STEP2": round(step2)}
        curve = chip.composite(codes)
        results.append((curve.max() - curve.min(), codes))
    box, codes = min(results, key=lambda item: item[0])
    figures = {
        "box_v": box,
        "drift_ppm": box / (1.2 * 105.0) * 1e6,
        "step_low_mv": (chip.trimmed(1, 17.0, codes) - chip.trimmed(0, 17.0, codes)) * 1e3,
        "step_high_mv": (chip.trimmed(2, 52.0, codes) - chip.trimmed(1, 52.0, codes)) * 1e3,
        "vref27_v": chip.trimmed(1, 27.0, codes),
    }
    return codes, figures


def agrees(result, codes, figures):
    return (result.codes == codes
            and math.isclose(result.box_v, figures["box_v"], rel_tol=1e-6, abs_tol=1e-10)
            and math.isclose(result.drift_ppm, figures["drift_ppm"], rel_tol=1e-6)
            and abs(result.step_low_mv - figures["step_low_mv"]) < 1e-6
            and abs(result.step_high_mv - figures["step_high_mv"]) < 1e-6
            and abs(result.vref27_v - figures["vref27_v"]) < 1e-9)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_reference_is_sound():
    # the construction itself, checked on its own terms
    chip = build()
    codes, figures = reference(chip)
    assert codes == {"SLOPE": 11, "LEVEL": 57, "STEP0": 2, "STEP1": 4, "STEP2": 6}
    assert figures["vref27_v"] == pytest.approx(1.2 * level_gain(57) / level_gain(57.3), abs=1e-12)
    assert figures["step_low_mv"] == pytest.approx(0.3 / EIGHTHS[0] * 1.2e3, rel=0.01)
    assert figures["step_high_mv"] == pytest.approx(0.3 / EIGHTHS[2] * 1.2e3, rel=0.01)
    assert 4.5 < figures["drift_ppm"] < 6.0


def test_known_answer():
    chip = build()
    codes, figures = reference(chip)
    result = trim.trim(chip.readings())
    assert result.codes == codes
    assert agrees(result, codes, figures)
    assert result.vref27_untrimmed_v == chip.readings()["m1_27"]
    assert len(result.boxes_v) == 16 and min(result.boxes_v) == result.box_v


def test_nominal_codes():
    chip = build(slope=8, level=64, step0=4, step2=4, level_fraction=0.0,
                 step0_fraction=0.0, step2_fraction=0.0)
    result = trim.trim(chip.readings())
    assert result.codes == {"SLOPE": 8, "LEVEL": 64, "STEP0": 4, "STEP1": 4, "STEP2": 4}
    assert abs(result.vref27_v - 1.2) < 1e-9
    assert abs(result.step_low_mv) < 1e-6 and abs(result.step_high_mv) < 1e-6


# Every design constant that enters the prediction, scaled by 2 and by -1.
# A changed constant must either change the answer or make the routine refuse.
SCALED = ["level_taps", "step_eighths", "c2", "c3", "trigger_low", "trigger_high",
          "insertion_low", "insertion_high", "range_low", "range_high", "target",
          "curvature_centre", "codes_per_member", "slope_nominal", "level_nominal", "step_nominal"]


@pytest.mark.parametrize("factor", [2.0, -1.0])
@pytest.mark.parametrize("name", SCALED)
def test_scaled_constant_is_caught(name, factor):
    chip = build()
    codes, figures = reference(chip)
    value = getattr(DESIGN, name)
    if isinstance(value, tuple):
        value = tuple(item * factor for item in value)
    else:
        value = type(value)(value * factor)
    design = dataclasses.replace(DESIGN, **{name: value})
    readings = dict(zip(trim.reading_names(design), chip.readings().values()))
    try:
        result = trim.trim(readings, design)
    except TrimError:
        return
    assert not agrees(result, codes, figures)


# ------------------------------------------------------------------------------
# Best SLOPE from either side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [(-0.2, 11), (0.9, 10), (-1.2, 12), (2.0, 9)])
def test_best_slope_either_side(offset, expected):
    chip = build(offset=offset)
    codes, figures = reference(chip)
    assert codes["SLOPE"] == expected
    result = trim.trim(chip.readings())
    assert agrees(result, codes, figures)
    boxes = result.boxes_v
    assert boxes[expected] < boxes[expected - 1] and boxes[expected] < boxes[expected + 1]


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_box_either_tilt(offset):
    # Three codes off the optimum the composite tilts, with its maximum on
    # member 2 for one sign and on member 0 for the other. The box must be the
    # full spread in both cases.
    chip = build(slope=8, offset=offset)
    codes = {"SLOPE": 8, "LEVEL": round(level_for(1.2 / chip.coded(1, 27.0, 8))),
             "STEP0": 2, "STEP1": 4, "STEP2": 6}
    curve = chip.composite(codes)
    hottest, coldest = GRID[np.argmax(curve)], GRID[np.argmin(curve)]
    if offset > 0:
        assert hottest > 52 and coldest < 17
    else:
        assert hottest < 17 and coldest > 52
    result = trim.trim(chip.readings())
    assert result.slope == 8 - round(offset)
    assert result.boxes_v[8] == pytest.approx(curve.max() - curve.min(), rel=1e-6)
    assert result.boxes_v[8] > 2.2 * result.box_v


@pytest.mark.parametrize("ratio", [0.8, 1.25])
def test_unequal_spacing(ratio):
    chip = build(spacing=(SPACING, SPACING * ratio))
    codes, figures = reference(chip)
    assert agrees(trim.trim(chip.readings()), codes, figures)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def good():
    return build().readings()


@pytest.mark.parametrize("name", trim.reading_names())
def test_missing_reading(name):
    readings = good()
    del readings[name]
    with pytest.raises(TrimError, match=f"missing readings: {name}"):
        trim.trim(readings)
    readings[name] = None
    with pytest.raises(TrimError, match="missing"):
        trim.trim(readings)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_reading(value):
    readings = good()
    readings["m2_70"] = value
    with pytest.raises(TrimError, match="not finite"):
        trim.trim(readings)


@pytest.mark.parametrize("value", ["1.2", [1.2], True, {"v": 1.2}])
def test_garbled_reading(value):
    readings = good()
    readings["m1_27"] = value
    with pytest.raises(TrimError, match="not a number"):
        trim.trim(readings)


def test_garbled_container():
    with pytest.raises(TrimError, match="mapping"):
        trim.trim(list(good().values()))
    readings = good()
    readings["m3_27"] = 1.2
    with pytest.raises(TrimError, match="unknown readings: m3_27"):
        trim.trim(readings)


@pytest.mark.parametrize("value", [0.0, -1.2, 0.6, 1.8, 2.4])
def test_implausible_reading(value):
    readings = good()
    readings["m0_27"] = value
    with pytest.raises(TrimError, match="outside 1 to 1.4 V"):
        trim.trim(readings)


@pytest.mark.parametrize("first, second", [(0, 2), (0, 1), (1, 2)])
def test_members_out_of_order(first, second):
    readings = good()
    for temperature in (27, 70):
        a, b = f"m{first}_{temperature}", f"m{second}_{temperature}"
        readings[a], readings[b] = readings[b], readings[a]
    with pytest.raises(TrimError, match="out of order"):
        trim.trim(readings)


@pytest.mark.parametrize("spacing, message", [
    ((5e-6, 5e-6), "spacing of members 0 and 1"),
    ((300e-6, 300e-6), "spacing of members 0 and 1"),
    ((45e-6, 10e-6), "spacing of members 1 and 2"),
    ((30e-6, 60e-6), "differ by more than"),
    ((60e-6, 30e-6), "differ by more than"),
])
def test_implausible_spacing(spacing, message):
    ptat = (spacing[0] + spacing[1]) / 16.0
    middle = -15e-6
    slopes = [middle - spacing[0], middle, middle + spacing[1]]
    chip = Chip([1.2 - 10.0 * spacing[0], 1.2, 1.2 - 25.0 * spacing[1]], slopes)
    assert chip.ptat == pytest.approx(ptat)
    with pytest.raises(TrimError, match=message):
        trim.trim(chip.readings())


@pytest.mark.parametrize("arguments, message", [
    ({"level": 130}, "LEVEL saturates"),
    ({"level": -3}, "LEVEL saturates"),
    ({"step0": 8, "step0_fraction": 0.0}, "STEP0 saturates"),
    ({"step0": -1, "step0_fraction": 0.0}, "STEP0 saturates"),
    ({"step2": 9, "step2_fraction": 0.0}, "STEP2 saturates"),
    ({"step2": -2, "step2_fraction": 0.0}, "STEP2 saturates"),
    ({"slope": 8, "offset": 10.0}, "SLOPE saturates, code -1"),
    ({"slope": 8, "offset": -9.0}, "SLOPE saturates, code 16"),
])
def test_saturation(arguments, message):
    chip = build(**arguments)
    with pytest.raises(TrimError, match=message):
        trim.trim(chip.readings())


def test_edge_codes_are_accepted():
    chip = build(slope=8, level=127, step0=7, step2=0, level_fraction=0.0,
                 step0_fraction=0.0, step2_fraction=0.0)
    result = trim.trim(chip.readings())
    assert (result.level, result.step0, result.step2) == (127, 7, 0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(case):
    return subprocess.run([sys.executable, "-m", "trim", str(CASES / case)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line():
    result = run("trim_known.json")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    printed = {name.strip(): value for name, value in printed.items()}
    expected = trim.trim(json.loads((CASES / "trim_known.json").read_text()))
    for name, value in expected.codes.items():
        assert int(printed[name]) == value
    assert expected.codes == {"SLOPE": 11, "LEVEL": 57, "STEP0": 2, "STEP1": 4, "STEP2": 6}
    assert float(printed["drift_ppm"]) == pytest.approx(expected.drift_ppm, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("trim_missing.json", "refused: missing readings: m2_70"),
    ("trim_swapped.json", "refused: members out of order"),
    ("trim_garbled.json", "is not valid JSON"),
    ("trim_absent.json", "cannot read"),
])
def test_command_line_refusal(case, message):
    result = run(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "SLOPE" not in result.stdout
