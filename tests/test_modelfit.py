# ------------------------------------------------------------------------------
# test_modelfit.py   tests of the model fit and its run output
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import modelfit                              # noqa: E402
from modelfit import FitError                # noqa: E402

GRID = np.arange(-20.0, 85.1, 10.5)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def test_polynomial_returns_known_coefficients():
    x = GRID - modelfit.CENTRE
    volts = 1.2 + 3e-5 * x - 0.7e-6 * x**2 - 2e-9 * x**3
    coefficients, residual = modelfit.polynomial(GRID, volts, 4, "known")
    assert coefficients[0] == pytest.approx(1.2, abs=1e-9)
    assert coefficients[1] == pytest.approx(3e-5, rel=1e-6)
    assert coefficients[2] == pytest.approx(-0.7e-6, rel=1e-6)
    assert coefficients[3] == pytest.approx(-2e-9, rel=1e-5)
    assert residual < 1e-12
    assert modelfit.evaluate(coefficients, 35.0) == pytest.approx(1.2, abs=1e-12)
    assert modelfit.evaluate(coefficients, 45.0) == pytest.approx(1.2 + 3e-4 - 0.7e-4 - 2e-6, abs=1e-12)


def test_polynomial_reports_the_worst_residual():
    volts = np.full(GRID.size, 1.2)
    volts[3] += 50e-6
    _, residual = modelfit.polynomial(GRID, volts, 1, "bumped")
    assert 30e-6 < residual < 50e-6


@pytest.mark.parametrize("temps, volts", [
    (GRID[:5], np.ones(5)),                      # no residual left at order 4
    (GRID, np.ones(GRID.size - 1)),              # lengths differ
    (GRID, np.where(GRID > 30, np.nan, 1.0)),    # not finite
    ([], []),
])
def test_polynomial_refuses_bad_input(temps, volts):
    with pytest.raises(FitError):
        modelfit.polynomial(temps, volts, 4, "bad")


# ------------------------------------------------------------------------------
# Code ratios
# ------------------------------------------------------------------------------

def test_member_eighths_known_answer():
    nominal = 1.2
    assert modelfit.member_eighths(nominal, nominal * 4777 / 4774, 7) == pytest.approx(4774, rel=1e-6)
    assert modelfit.member_eighths(nominal, nominal * 4770 / 4774, 0) == pytest.approx(4774, rel=1e-6)


@pytest.mark.parametrize("stepped, step", [(1.2, 7), (1.2 * 4777 / 4774, 4), (float("nan"), 7),
                                           (1.2 * 1.5, 7)])
def test_member_eighths_refuses(stepped, step):
    with pytest.raises(FitError):
        modelfit.member_eighths(1.2, stepped, step)


def test_level_taps_known_answer_both_directions():
    taps = 1087.0
    assert modelfit.level_taps(1.2, 1.2 * taps / (taps - 63), 127) == pytest.approx(taps, rel=1e-9)
    assert modelfit.level_taps(1.2, 1.2 * taps / (taps + 64), 0) == pytest.approx(taps, rel=1e-9)


@pytest.mark.parametrize("levelled, level", [(1.2, 127), (1.3, 64), (float("inf"), 0), (2.4, 127)])
def test_level_taps_refuses(levelled, level):
    with pytest.raises(FitError):
        modelfit.level_taps(1.2, levelled, level)


def test_threshold_is_the_mean_ratio():
    vref = np.array([1.199, 1.200, 1.201])
    assert modelfit.threshold(0.6 * vref, vref, "vth") == pytest.approx(0.6, rel=1e-12)
    assert modelfit.threshold(np.array([0.5, 0.7]), np.array([1.0, 1.0]), "vth") == pytest.approx(0.6)


@pytest.mark.parametrize("vth, vref", [([1.19], [1.2]), ([0.1], [1.2]), ([0.6, 0.6], [1.2]),
                                       ([], [])])
def test_threshold_refuses(vth, vref):
    with pytest.raises(FitError):
        modelfit.threshold(vth, vref, "vth")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_worst_difference_in_either_order():
    transistors = {(0, 1.0): 1.2000, (1, 1.0): 1.2000}
    first = {(0, 1.0): 1.2003, (1, 1.0): 1.1999}
    second = {(0, 1.0): 1.1999, (1, 1.0): 1.2003}
    assert modelfit.worst_difference(first, transistors) == pytest.approx(3e-4)
    assert modelfit.worst_difference(second, transistors) == pytest.approx(3e-4)
    assert modelfit.worst_difference({(0, 1.0): 1.1996, (1, 1.0): 1.2}, transistors) == pytest.approx(4e-4)


def test_worst_difference_needs_the_same_points():
    with pytest.raises(FitError):
        modelfit.worst_difference({(0, 1.0): 1.2}, {(0, 1.0): 1.2, (0, 2.0): 1.2})
    with pytest.raises(FitError):
        modelfit.worst_difference({(0, 1.0): 1.2, (0, 2.0): 1.2}, {(0, 1.0): 1.2})
    with pytest.raises(FitError):
        modelfit.worst_difference({}, {})


# ------------------------------------------------------------------------------
# Model run output
# ------------------------------------------------------------------------------

RUN = """VCD info: nothing
vref 0 -14.750 1.199812345
vref 2 79.750 1.200100000
trip hot17 rise 18.0700
trip hot17 fall 16.1000
model run done
"""


def test_parse_output_known_text():
    curves, trips = modelfit.parse_output(RUN)
    assert curves == {(0, -14.75): pytest.approx(1.199812345), (2, 79.75): pytest.approx(1.2001)}
    assert modelfit.single_trip(trips, "hot17", "rise") == pytest.approx(18.07)
    assert modelfit.single_trip(trips, "hot17", "fall") == pytest.approx(16.10)


@pytest.mark.parametrize("text", [
    RUN.replace("model run done\n", ""),
    RUN.replace("1.199812345", "1.19x"),
    RUN.replace("trip hot17 rise", "trip hot17 up"),
    RUN.replace("vref 0 -14.750", "vref -14.750"),
    "model run done\n",
])
def test_parse_output_refuses(text):
    with pytest.raises(FitError):
        modelfit.parse_output(text)


def test_single_trip_needs_exactly_one_edge():
    _, trips = modelfit.parse_output(RUN + "trip hot17 rise 19.0\nmodel run done\n")
    with pytest.raises(FitError):
        modelfit.single_trip(trips, "hot17", "rise")
    with pytest.raises(FitError):
        modelfit.single_trip(trips, "hot52", "rise")
