# ------------------------------------------------------------------------------
# test_measure.py   tests of the bench measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure                               # noqa: E402
from measure import MeasureError             # noqa: E402

GRID  = np.arange(-20.0, 86.0, 5.0)          # every 5 C, ends on -20 and 85 C
WIDE  = np.arange(-40.0, 126.0, 5.0)
CURVE = 1e-6                                 # parabola curvature, V/C^2


def bowl(temps, sign=1.0):
    return 1.200 + sign * CURVE * (temps - 30.0)**2


# ------------------------------------------------------------------------------
# Series checks shared by every function
# ------------------------------------------------------------------------------

USERS = {
    "interpolate": lambda xs, ys: measure.interpolate(xs, ys, 1.0),
    "crossing":    lambda xs, ys: measure.crossing(xs, ys, 0.5, "rise"),
    "composite":   lambda xs, ys: measure.composite(xs, [ys, ys, ys], 0.5, 1.5),
    "box_ppm":     lambda xs, ys: measure.box_ppm(xs, ys, span=(0.0, 2.0)),
    "step_mv":     lambda xs, ys: measure.step_mv(xs, ys, ys, 1.0),
    "inflection":  lambda xs, ys: measure.inflection(xs, ys),
    "settle":      lambda xs, ys: measure.settle_err_pct(xs, ys, 1.0, 1.0),
    "overshoot":   lambda xs, ys: measure.overshoot_pct(xs, ys, 1.0),
    "mean_over":   lambda xs, ys: measure.mean_over(xs, ys, 0.5, 1.5),
    "deviation":   lambda xs, ys: measure.peak_deviation(xs, ys, 0.0, 2.0, 0.0),
}

BAD_SERIES = {
    "no abscissa":    (None, [0.0, 1.0, 0.0]),
    "no ordinate":    ([0.0, 1.0, 2.0], None),
    "unequal":        ([0.0, 1.0, 2.0], [0.0, 1.0]),
    "one point":      ([0.0], [0.0]),
    "nan ordinate":   ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    "inf abscissa":   ([0.0, 1.0, math.inf], [0.0, 1.0, 0.0]),
    "not monotonic":  ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    "repeated point": ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
}


@pytest.mark.parametrize("user", USERS.values(), ids=USERS.keys())
@pytest.mark.parametrize("xs, ys", BAD_SERIES.values(), ids=BAD_SERIES.keys())
def test_unusable_series_fails(user, xs, ys):
    with pytest.raises(MeasureError):
        user(xs, ys)


@pytest.mark.parametrize("entry", [None, "n/a"])
def test_entry_that_is_not_a_number_fails(entry):
    with pytest.raises(MeasureError):
        measure.interpolate([0.0, 1.0, 2.0], [0.0, entry, 2.0], 1.5)


# ------------------------------------------------------------------------------
# interpolate
# ------------------------------------------------------------------------------

def test_interpolate_between_samples():
    assert measure.interpolate([0.0, 10.0, 20.0], [1.0, 2.0, 4.0], 15.0) == pytest.approx(3.0)


def test_interpolate_on_falling_abscissa():
    assert measure.interpolate([20.0, 10.0, 0.0], [4.0, 2.0, 1.0], 5.0) == pytest.approx(1.5)


def test_interpolate_at_both_ends():
    assert measure.interpolate([0.0, 10.0], [1.0, 2.0], 0.0) == 1.0
    assert measure.interpolate([0.0, 10.0], [1.0, 2.0], 10.0) == 2.0


@pytest.mark.parametrize("x", [-0.1, 10.1])
def test_interpolate_outside_record_fails(x):
    with pytest.raises(MeasureError):
        measure.interpolate([0.0, 10.0], [1.0, 2.0], x)


# ------------------------------------------------------------------------------
# crossing
# ------------------------------------------------------------------------------

# rises through 1.5 at 0.75, falls through it at 1.5
PULSE_X = [0.0, 1.0, 2.0, 3.0, 4.0]
PULSE_Y = [0.0, 2.0, 1.0, 0.5, 0.0]


def test_crossing_on_rising_edge():
    assert measure.crossing(PULSE_X, PULSE_Y, 1.5, "rise") == pytest.approx(0.75)


def test_crossing_on_falling_edge():
    assert measure.crossing(PULSE_X, PULSE_Y, 1.5, "fall") == pytest.approx(1.5)


def test_crossing_edge_follows_sweep_order():
    temps = [40.0, 30.0, 20.0, 10.0, 0.0]
    assert measure.crossing(temps, PULSE_Y, 1.5, "rise") == pytest.approx(32.5)
    assert measure.crossing(temps, PULSE_Y, 1.5, "fall") == pytest.approx(25.0)


def test_crossing_twice_fails():
    with pytest.raises(MeasureError):
        measure.crossing(PULSE_X, [0.0, 1.0, 0.0, 1.0, 0.0], 0.5, "rise")


def test_crossing_never_fails():
    with pytest.raises(MeasureError):
        measure.crossing(PULSE_X, PULSE_Y, 2.5, "rise")


def test_crossing_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossing(PULSE_X, PULSE_Y, 1.5, "up")


# ------------------------------------------------------------------------------
# composite
# ------------------------------------------------------------------------------

MEMBERS = [[10.0] * len(GRID), [20.0] * len(GRID), [30.0] * len(GRID)]


def expected_composite(temps):
    return [10.0 if t < 17.0 else (20.0 if t < 52.0 else 30.0) for t in temps]


def test_composite_switches_members():
    assert measure.composite(GRID, MEMBERS, 17.0, 52.0) == expected_composite(GRID)


def test_composite_on_falling_sweep():
    falling = GRID[::-1]
    assert measure.composite(falling, MEMBERS, 17.0, 52.0) == expected_composite(falling)


def test_composite_takes_member_one_from_the_lower_switch():
    temps = [0.0, 17.0, 52.0]
    assert measure.composite(temps, [[10.0] * 3, [20.0] * 3, [30.0] * 3],
                             17.0, 52.0) == [10.0, 20.0, 30.0]


@pytest.mark.parametrize("low, high", [(52.0, 17.0), (30.0, 30.0)])
def test_composite_switches_out_of_order_fail(low, high):
    with pytest.raises(MeasureError):
        measure.composite(GRID, MEMBERS, low, high)


def test_composite_two_members_fail():
    with pytest.raises(MeasureError):
        measure.composite(GRID, MEMBERS[:2], 17.0, 52.0)


def test_composite_short_member_fails():
    with pytest.raises(MeasureError):
        measure.composite(GRID, [MEMBERS[0], MEMBERS[1][:-1], MEMBERS[2]], 17.0, 52.0)


# ------------------------------------------------------------------------------
# box_ppm
# ------------------------------------------------------------------------------

# The bowl spans 0 at 30 C to 1e-6 * 55^2 = 3.025 mV at 85 C, and
# 3.025 mV / (1.2 V * 105 C) = 3025 / 126 ppm/C.
BOX_BOWL = 3025.0 / 126.0


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["bowl", "dome"])
def test_box_of_parabola(sign):
    assert measure.box_ppm(GRID, bowl(GRID, sign)) == pytest.approx(BOX_BOWL, rel=1e-9)


def test_box_on_falling_sweep():
    assert measure.box_ppm(GRID[::-1], bowl(GRID[::-1])) == pytest.approx(BOX_BOWL, rel=1e-9)


def test_box_ignores_points_outside_span():
    assert measure.box_ppm(WIDE, bowl(WIDE)) == pytest.approx(BOX_BOWL, rel=1e-9)


def test_box_scales_with_nominal():
    assert measure.box_ppm(GRID, bowl(GRID), vnom=2.4) == pytest.approx(BOX_BOWL / 2, rel=1e-9)


def test_box_counts_the_span_ends_between_samples():
    temps = np.arange(-40.0, 126.0, 30.0)
    ramp = 1.200 + 1e-5 * temps
    assert measure.box_ppm(temps, ramp) == pytest.approx(1e-5 / 1.2 * 1e6, rel=1e-6)


@pytest.mark.parametrize("first, last", [(0.0, 85.0), (-20.0, 80.0)])
def test_box_sweep_short_of_span_fails(first, last):
    temps = np.arange(first, last + 1.0, 5.0)
    with pytest.raises(MeasureError):
        measure.box_ppm(temps, bowl(temps))


def test_box_too_few_points_inside_fails():
    with pytest.raises(MeasureError):
        measure.box_ppm([-40.0, 0.0, 50.0, 125.0], [1.20, 1.21, 1.22, 1.23])


# ------------------------------------------------------------------------------
# step_mv
# ------------------------------------------------------------------------------

# at 15 C the lower member reads 1.2015 V and the upper 1.2080 V
STEP_T     = [0.0, 10.0, 20.0]
STEP_LOWER = [1.200, 1.201, 1.202]
STEP_UPPER = [1.204, 1.206, 1.210]


def test_step_between_samples():
    assert measure.step_mv(STEP_T, STEP_LOWER, STEP_UPPER, 15.0) == pytest.approx(6.5)


def test_step_members_in_either_order():
    assert measure.step_mv(STEP_T, STEP_UPPER, STEP_LOWER, 15.0) == pytest.approx(6.5)


def test_step_outside_sweep_fails():
    with pytest.raises(MeasureError):
        measure.step_mv(STEP_T, STEP_LOWER, STEP_UPPER, 25.0)


# ------------------------------------------------------------------------------
# inflection
# ------------------------------------------------------------------------------

def cubic(temps, low_root, high_root, sign):
    """A curve with slope sign * 1e-9 * (t - low_root) * (t - high_root)."""
    a, b = low_root, high_root
    return 1.200 + sign * 1e-9 * (temps**3 / 3 - (a + b) * temps**2 / 2 + a * b * temps)


def test_inflection_with_minimum_above():
    assert measure.inflection(GRID, cubic(GRID, 30.0, 150.0, 1.0)) == pytest.approx(30.0, abs=1e-6)


def test_inflection_with_minimum_below():
    assert measure.inflection(GRID, cubic(GRID, -90.0, 30.0, -1.0)) == pytest.approx(30.0, abs=1e-6)


def test_inflection_on_falling_sweep():
    falling = GRID[::-1]
    assert measure.inflection(falling, cubic(falling, 30.0, 150.0, 1.0)) == pytest.approx(30.0, abs=1e-6)


def test_inflection_of_parabola():
    assert measure.inflection(GRID, bowl(GRID, -1.0)) == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("slope", [1e-5, -1e-5])
def test_inflection_of_ramp_fails(slope):
    with pytest.raises(MeasureError):
        measure.inflection(GRID, 1.200 + slope * GRID)


def test_inflection_of_flat_curve_fails():
    with pytest.raises(MeasureError):
        measure.inflection(GRID, np.full(len(GRID), 1.8))


def test_inflection_four_points_fail():
    with pytest.raises(MeasureError):
        measure.inflection(GRID[:4], bowl(GRID[:4], -1.0))


# ------------------------------------------------------------------------------
# settle_err_pct
# ------------------------------------------------------------------------------

def test_settle_error_below_final():
    # 1.085 V at 1.5 us against 1.2 V
    error = measure.settle_err_pct([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.17, 1.2], 1.5, 1.2)
    assert error == pytest.approx(0.115 / 1.2 * 100)


def test_settle_error_above_final():
    error = measure.settle_err_pct([0.0, 1.0, 2.0, 3.0], [0.0, 1.3, 1.26, 1.2], 2.0, 1.2)
    assert error == pytest.approx(5.0)


def test_settle_after_record_fails():
    with pytest.raises(MeasureError):
        measure.settle_err_pct([0.0, 1.0], [0.0, 1.2], 2.0, 1.2)


@pytest.mark.parametrize("final", [0.0, -1.2, math.nan])
def test_settle_bad_final_fails(final):
    with pytest.raises(MeasureError):
        measure.settle_err_pct([0.0, 1.0], [0.0, 1.2], 1.0, final)


# ------------------------------------------------------------------------------
# overshoot_pct
# ------------------------------------------------------------------------------

RISE_T = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_overshoot_of_monotonic_rise_is_zero():
    assert measure.overshoot_pct(RISE_T, [0.0, 0.6, 1.0, 1.15, 1.19, 1.199], 1.2) == 0.0


@pytest.mark.parametrize("volts", [[0.0, 1.26, 1.23, 1.2, 1.2, 1.2],
                                   [0.0, 1.23, 1.26, 1.2, 1.2, 1.2]], ids=["first", "second"])
def test_overshoot_takes_highest_peak(volts):
    assert measure.overshoot_pct(RISE_T, volts, 1.2) == pytest.approx(5.0)


def test_overshoot_window_excludes_peak():
    volts = [0.0, 1.26, 1.22, 1.2, 1.2, 1.2]
    assert measure.overshoot_pct(RISE_T, volts, 1.2, start=2.0) == pytest.approx(0.02 / 1.2 * 100)


def test_overshoot_empty_window_fails():
    with pytest.raises(MeasureError):
        measure.overshoot_pct(RISE_T, [0.0, 1.26, 1.22, 1.2, 1.2, 1.2], 1.2, start=2.2, stop=2.8)


@pytest.mark.parametrize("final", [0.0, -1.2])
def test_overshoot_bad_final_fails(final):
    with pytest.raises(MeasureError):
        measure.overshoot_pct(RISE_T, [0.0, 1.26, 1.22, 1.2, 1.2, 1.2], final)


# ------------------------------------------------------------------------------
# mean_over
# ------------------------------------------------------------------------------

RAMP_T = [float(t) for t in range(11)]


def test_mean_of_ramp_between_samples():
    assert measure.mean_over(RAMP_T, RAMP_T, 2.5, 7.5) == pytest.approx(5.0)


def test_mean_of_ramp_whole_record():
    assert measure.mean_over(RAMP_T, [2 * t for t in RAMP_T], 0.0, 10.0) == pytest.approx(10.0)


def test_mean_of_step_by_trapezoids():
    # (0.5 * 0.75 + 1.0) / 1.5 over 1.5..3
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0]
    assert measure.mean_over(times, values, 1.5, 3.0) == pytest.approx(1.375 / 1.5)


@pytest.mark.parametrize("start, stop", [(5.0, 5.0), (6.0, 4.0), (-1.0, 5.0), (5.0, 11.0)])
def test_mean_unusable_window_fails(start, stop):
    with pytest.raises(MeasureError):
        measure.mean_over(RAMP_T, RAMP_T, start, stop)


# ------------------------------------------------------------------------------
# peak_deviation
# ------------------------------------------------------------------------------

DEV_T = [0.0, 1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("volts", [[1.2, 1.23, 1.2, 1.15, 1.2],
                                   [1.2, 1.25, 1.2, 1.17, 1.2]], ids=["dip", "bump"])
def test_deviation_takes_largest_side(volts):
    assert measure.peak_deviation(DEV_T, volts, 0.0, 4.0, 1.2) == pytest.approx(0.05)


def test_deviation_window_excludes_dip():
    volts = [1.2, 1.23, 1.2, 1.15, 1.2]
    assert measure.peak_deviation(DEV_T, volts, 0.0, 2.0, 1.2) == pytest.approx(0.03)


def test_deviation_empty_window_fails():
    with pytest.raises(MeasureError):
        measure.peak_deviation(DEV_T, [1.2] * 5, 1.2, 1.8, 1.2)


# ------------------------------------------------------------------------------
# logic_level
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("volts, vdd, level", [(0.1, 1.8, 0), (1.75, 1.8, 1),
                                               (0.3, 1.8, 0), (1.0, 1.2, 1)])
def test_logic_level_settled(volts, vdd, level):
    assert measure.logic_level(volts, vdd) == level


@pytest.mark.parametrize("volts, vdd", [(0.9, 1.8), (1.0, 1.8), (0.3, 1.2), (1.4, 1.8)])
def test_logic_level_between_thresholds_fails(volts, vdd):
    with pytest.raises(MeasureError):
        measure.logic_level(volts, vdd)


@pytest.mark.parametrize("volts", [math.nan, math.inf])
def test_logic_level_non_finite_fails(volts):
    with pytest.raises(MeasureError):
        measure.logic_level(volts, 1.8)


# ------------------------------------------------------------------------------
# composite_sweeps and step_mv on separate grids
# ------------------------------------------------------------------------------

SPLIT_LOW  = ([-20.0, 0.0, 20.0, 40.0], [10.0, 10.0, 10.0, 10.0])
SPLIT_MID  = ([-20.0, 20.0, 60.0, 85.0], [20.0, 20.0, 20.0, 20.0])
SPLIT_HIGH = ([40.0, 60.0, 85.0], [30.0, 30.0, 30.0])


def test_composite_sweeps_reads_each_member_on_the_grid():
    grid = [-20.0, 0.0, 20.0, 40.0, 60.0, 85.0]
    result = measure.composite_sweeps(grid, [SPLIT_LOW, SPLIT_MID, SPLIT_HIGH], 17.0, 52.0)
    assert result == [10.0, 10.0, 20.0, 20.0, 30.0, 30.0]


@pytest.mark.parametrize("low, high", [(70.0, 80.0), (17.0, 35.0)])
def test_composite_sweeps_member_not_swept_fails(low, high):
    grid = [-20.0, 0.0, 20.0, 35.0, 40.0, 60.0, 85.0]
    with pytest.raises(MeasureError):
        measure.composite_sweeps(grid, [SPLIT_LOW, SPLIT_MID, SPLIT_HIGH], low, high)


def test_step_on_separate_grids_in_both_orders():
    lower = ([0.0, 10.0, 20.0], [1.2000, 1.2010, 1.2020])
    upper = ([10.0, 30.0], [1.2050, 1.2070])
    assert measure.step_mv(lower[0], lower[1], upper[1], 15.0, upper[0]) == pytest.approx(4.0, abs=1e-9)
    assert measure.step_mv(upper[0], upper[1], lower[1], 15.0, lower[0]) == pytest.approx(4.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Comparator flips on a triangle
# ------------------------------------------------------------------------------

def triangle_run(rise=0.002, fall=-0.0015, vdd=1.8):
    """A triangle from -10 mV to +10 mV and back, with an ideal hysteretic output."""
    times = np.linspace(0.0, 2.0, 2001)
    level = np.where(times <= 1.0, -0.01 + 0.02 * times, 0.01 - 0.02 * (times - 1.0))
    state, out = 0, []
    for value in level:
        if state == 0 and value >= rise:
            state = 1
        elif state == 1 and value <= fall:
            state = 0
        out.append(state * vdd)
    return times, out, level


def test_flip_levels_known_answer():
    times, out, level = triangle_run()
    rise, fall = measure.flip_levels(times, out, level, 1.8)
    assert rise == pytest.approx(0.002, abs=3e-5)
    assert fall == pytest.approx(-0.0015, abs=3e-5)


def test_flip_levels_keep_their_order():
    times, out, level = triangle_run(rise=0.004, fall=0.001)
    rise, fall = measure.flip_levels(times, out, level, 1.8)
    assert rise == pytest.approx(0.004, abs=3e-5) and fall == pytest.approx(0.001, abs=3e-5)
    times, out, level = triangle_run(rise=-0.001, fall=-0.004)
    rise, fall = measure.flip_levels(times, out, level, 1.8)
    assert rise == pytest.approx(-0.001, abs=3e-5) and fall == pytest.approx(-0.004, abs=3e-5)


def test_flip_levels_half_supply_threshold():
    times, out, level = triangle_run(vdd=1.62)
    assert measure.flip_levels(times, out, level, 1.62)[0] == pytest.approx(0.002, abs=3e-5)
    with pytest.raises(MeasureError):
        measure.flip_levels(times, out, level, 4.0)


def test_flip_levels_without_a_fall_fails():
    times, out, level = triangle_run(fall=-0.02)
    with pytest.raises(MeasureError, match="fall"):
        measure.flip_levels(times, out, level, 1.8)


def test_flip_levels_garbled_input_fails():
    times, out, level = triangle_run()
    with pytest.raises(MeasureError):
        measure.flip_levels(times, out[:-3], level, 1.8)
    with pytest.raises(MeasureError):
        measure.flip_levels(times, ["x"] * len(out), level, 1.8)
    with pytest.raises(MeasureError):
        measure.flip_levels(None, out, level, 1.8)


# ------------------------------------------------------------------------------
# Code changes
# ------------------------------------------------------------------------------

def test_count_changes_known_answer():
    assert measure.count_changes([1, 1, 2, 2, 1, 1, 0]) == 3
    assert measure.count_changes([2, 2, 2]) == 0
    assert measure.count_changes([0]) == 0


def test_count_changes_order_does_not_matter():
    assert measure.count_changes([0, 1, 1, 2]) == measure.count_changes([2, 1, 1, 0]) == 2


@pytest.mark.parametrize("codes", [None, [], [1, "2"], [1, 2.0], [True, False]])
def test_count_changes_garbled_input_fails(codes):
    with pytest.raises(MeasureError):
        measure.count_changes(codes)


# ------------------------------------------------------------------------------
# Excursion beyond a step
# ------------------------------------------------------------------------------

def handover(step=0.5e-3, dip=-1.0e-3):
    """A step from 1.2 V by step at 10 us with a dip of dip at 11 us."""
    times = np.linspace(0.0, 50e-6, 501)
    volts = 1.2 + np.where(times >= 10e-6, step, 0.0) + dip * np.exp(-((times - 11e-6) / 1e-6)**2)
    return times, volts


def test_excursion_below_both_levels():
    times, volts = handover()
    assert measure.excursion(times, volts, 10e-6, 50e-6, 1.2, 1.2005) == pytest.approx(0.5e-3, abs=2e-6)


def test_excursion_above_both_levels_either_order():
    times, volts = handover(step=-0.5e-3, dip=+1.0e-3)
    assert measure.excursion(times, volts, 10e-6, 50e-6, 1.2, 1.1995) == pytest.approx(0.5e-3, abs=2e-6)
    assert measure.excursion(times, volts, 10e-6, 50e-6, 1.1995, 1.2) == pytest.approx(0.5e-3, abs=2e-6)


def test_excursion_inside_band_is_zero():
    times, volts = handover(dip=0.0)
    assert measure.excursion(times, volts, 0.0, 50e-6, 1.2, 1.2005) == 0.0


def test_excursion_bad_input_fails():
    times, volts = handover()
    with pytest.raises(MeasureError):
        measure.excursion(times, volts, 60e-6, 70e-6, 1.2, 1.2005)
    with pytest.raises(MeasureError):
        measure.excursion(times[:-2], volts, 0.0, 50e-6, 1.2, 1.2005)


# ------------------------------------------------------------------------------
# Last crossing
# ------------------------------------------------------------------------------

def test_last_crossing_takes_the_final_rise():
    xs = [0, 1, 2, 3, 4, 5, 6]
    ys = [0, 1, 0, 0, 1, 1, 1]
    at, count = measure.last_crossing(xs, ys, 0.5, "rise")
    assert at == pytest.approx(3.5) and count == 2


def test_last_crossing_on_falling_edge():
    xs = [0, 1, 2, 3, 4]
    ys = [1, 0, 1, 1, 0]
    at, count = measure.last_crossing(xs, ys, 0.5, "fall")
    assert at == pytest.approx(3.5) and count == 2
    assert measure.last_crossing(xs, ys, 0.5, "rise") == (pytest.approx(1.5), 1)


def test_last_crossing_without_one_fails():
    with pytest.raises(MeasureError, match="no rise"):
        measure.last_crossing([0, 1, 2], [1, 1, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.last_crossing([0, 1, 2], [0, 1], 0.5, "rise")


def test_count_reversals_known_answer():
    assert measure.count_reversals([0, 0, 1, 1, 2]) == 0
    assert measure.count_reversals([1, 0, 1]) == 1
    assert measure.count_reversals([0, 1, 0, 1, 0]) == 3
    assert measure.count_reversals([2]) == 0


def test_count_reversals_either_direction():
    assert measure.count_reversals([2, 1, 2]) == measure.count_reversals([0, 1, 0]) == 1


@pytest.mark.parametrize("codes", [None, [], [0, "1"]])
def test_count_reversals_garbled_input_fails(codes):
    with pytest.raises(MeasureError):
        measure.count_reversals(codes)
