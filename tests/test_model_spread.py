# ------------------------------------------------------------------------------
# test_model_spread.py   tests of the die spread and its statistics
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import spread                                # noqa: E402
from spread import SpreadError               # noqa: E402

PARAMETERS = {"VBE_A1": -1.8e-3, "VBE_A2": 1e-6, "VBE_A3": 0.0}


# ------------------------------------------------------------------------------
# Trim bench outputs
# ------------------------------------------------------------------------------

def test_command_log_known_answer():
    figures, stopped = spread.read_command_log(CASES / "model_trim_known.log")
    assert figures["vref27_untrimmed_v"] == [1.20174]
    assert figures["slope_code"] == [7.0]
    assert figures["step_mv"] == [0.148334, 0.0634832]
    assert figures["trip_hot17_rise_c"] == [18.9371]
    assert stopped is None


def test_command_log_keeps_the_stop_message():
    figures, stopped = spread.read_command_log(CASES / "model_trim" / "tt_sample_10" / "command.log")
    assert stopped.startswith("trimmed_m0: ngspice failed")
    assert figures["slope_code"] == [8.0]
    assert "trip_hot17_rise_c" not in figures


@pytest.mark.parametrize("name", ["model_trim_garbled.log", "model_trim_not_number.log",
                                  "model_trim_stray.log", "model_trim_empty.log", "no_such_file.log"])
def test_command_log_refuses_bad_input(name):
    with pytest.raises(SpreadError):
        spread.read_command_log(CASES / name)


def test_trim_runs_in_seed_order():
    runs = spread.read_trim_runs(str(CASES / "model_trim"), "tt")
    assert [run["seed"] for run in runs] == [1, 2, 10]
    assert [run["stopped"] is not None for run in runs] == [False, False, True]
    assert spread.figure_values(runs, "trip_hot17_rise_c") == [18.0, 18.5]


def test_trim_runs_missing_say_to_run_the_signoff(tmp_path):
    with pytest.raises(SpreadError, match="run the sign-off first"):
        spread.read_trim_runs(str(tmp_path / "absent"), "tt")
    with pytest.raises(SpreadError, match="run the sign-off first"):
        spread.read_trim_runs(str(CASES / "model_trim"), "ss_cold")


def test_repeated_figure_is_refused():
    runs = spread.read_trim_runs(str(CASES / "model_trim"), "tt")
    with pytest.raises(SpreadError):
        spread.figure_values(runs, "step_mv")


# ------------------------------------------------------------------------------
# Sigmas
# ------------------------------------------------------------------------------

def test_sample_sigma_known_answer():
    assert spread.sample_sigma([1, 2, 3, 4], "known") == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(SpreadError):
        spread.sample_sigma([1, 2, 3], "short")
    with pytest.raises(SpreadError):
        spread.sample_sigma([1, 2, 3, float("nan")], "nan")


def test_pooled_sigma_takes_each_group_about_its_own_mean():
    # sums of squares 2 and 8 on 1 and 2 degrees of freedom
    assert spread.pooled_sigma([[1, 3], [10, 12, 14]], "known", 2) == pytest.approx(math.sqrt(10 / 3))
    assert spread.pooled_sigma([[10, 12, 14], [1, 3]], "known", 2) == pytest.approx(math.sqrt(10 / 3))
    with pytest.raises(SpreadError):
        spread.pooled_sigma([[1, 3], [10]], "short", 2)


def test_va_slope_known_answer_and_sign():
    parameters = {"VBE_A1": -1.8e-3, "VBE_A2": 1e-6, "VBE_A3": 2e-9}
    assert spread.va_slope(parameters, 45.0) == pytest.approx(-1.8e-3 + 2e-5 + 6e-7)
    assert spread.va_slope(parameters, 25.0) == pytest.approx(-1.8e-3 - 2e-5 + 6e-7)
    with pytest.raises(SpreadError):
        spread.va_slope({"VBE_A1": -1.8e-3}, 17.0)


def test_sigmas_known_answer():
    runs = spread.read_trim_runs(str(CASES / "model_trim"), "tt")
    sigma = spread.sigmas(runs, PARAMETERS, minimum=2)
    assert sigma["vo_error"] == pytest.approx(4e-3 / 1.2)
    assert sigma["tap_error"] == pytest.approx(1.0)
    assert sigma["sources"]["trip_hot17_sigma_c"] == pytest.approx(math.sqrt(0.25 / 2))
    assert sigma["sources"]["trip_hot52_sigma_c"] == pytest.approx(math.sqrt(0.5))
    assert sigma["offset17"] == pytest.approx(math.sqrt(0.125) * 1.836e-3)
    assert sigma["offset52"] == pytest.approx(math.sqrt(0.5) * 1.766e-3)
    assert sigma["sources"]["trip_hot17_seeds"] == 2


def test_sigmas_refuse_too_few_seeds():
    runs = spread.read_trim_runs(str(CASES / "model_trim"), "tt")
    with pytest.raises(SpreadError):
        spread.sigmas(runs, PARAMETERS)
    with pytest.raises(SpreadError):
        spread.sigmas(spread.read_trim_runs(str(CASES / "model_trim"), "ff_hot"), PARAMETERS, minimum=2)


def test_draw_dies_columns_and_seed():
    sigma = {"vo_error": 3e-3, "tap_error": 1.2, "offset17": 4e-4, "offset52": 7e-4}
    draws = spread.draw_dies(20000, sigma, 1)
    assert draws.shape == (20000, 4)
    for column, name in enumerate(("vo_error", "tap_error", "offset17", "offset52")):
        assert np.std(draws[:, column]) == pytest.approx(sigma[name], rel=0.03)
        assert abs(np.mean(draws[:, column])) < 0.05 * sigma[name]
    assert np.array_equal(draws, spread.draw_dies(20000, sigma, 1))
    assert not np.array_equal(draws, spread.draw_dies(20000, sigma, 2))
    with pytest.raises(SpreadError):
        spread.draw_dies(10, dict(sigma, tap_error=-1.0), 1)
    with pytest.raises(SpreadError):
        spread.draw_dies(0, sigma, 1)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    found = spread.summary(range(1, 101), "known")
    assert found["count"] == 100
    assert found["mean"] == pytest.approx(50.5)
    assert found["sigma"] == pytest.approx(np.std(np.arange(1, 101), ddof=1))
    assert (found["min"], found["max"]) == (1.0, 100.0)
    assert found["p99"] == pytest.approx(99.01)
    reversed_order = spread.summary(range(100, 0, -1), "reversed")
    assert reversed_order == found
    with pytest.raises(SpreadError):
        spread.summary([1.0, float("nan")], "nan")
    with pytest.raises(SpreadError):
        spread.summary([1.0], "short")


def test_passing_counts_inclusive_limits():
    values = [1.197, 1.198, 1.200, 1.202, 1.203]
    assert spread.passing(values, 1.198, 1.202) == 3
    assert spread.passing(values, None, 1.200) == 3
    assert spread.passing(values, 1.200, None) == 3
    assert spread.passing(values[::-1], 1.198, 1.202) == 3
    with pytest.raises(SpreadError):
        spread.passing([1.0, float("inf")], None, 2.0)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_trim_rows_known_answer():
    rows = spread.trim_rows(CASES / "model_limits.toml", ["vref27", "drift_typical", "drift"])
    assert [row["row"] for row in rows] == ["vref27", "drift_typical", "drift"]
    assert rows[0] == {"row": "vref27", "figure": "vref27_v", "min": 1.198, "max": 1.202,
                       "corners": None, "stretch": False}
    assert (rows[1]["max"], rows[1]["corners"], rows[1]["stretch"]) == (6, ["tt"], True)
    assert (rows[2]["figure"], rows[2]["min"], rows[2]["max"]) == ("drift_ppm", None, 12)


@pytest.mark.parametrize("name, rows", [
    ("model_limits.toml", ["step"]),                     # row missing
    ("model_limits.toml", ["vref27_untrimmed"]),         # row without a limit
    ("model_limits_garbled.toml", ["drift"]),
    ("no_such_limits.toml", ["drift"]),
])
def test_trim_rows_refuse_bad_input(name, rows):
    with pytest.raises(SpreadError):
        spread.trim_rows(CASES / name, rows)
