# ------------------------------------------------------------------------------
# test_model_dies.py   tests of the model die figures and run output
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import dies                                  # noqa: E402
from spread import SpreadError               # noqa: E402

GRID = dies.GRID


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

def run_text():
    return (CASES / "model_dies_run.txt").read_text()


def test_parse_run_known_answer():
    found = dies.parse_run(run_text(), [1, 2])
    assert found[1]["readings"] == {"m0_27": 1.197341112, "m0_70": 1.194685429}
    assert found[2]["readings"] == {"m1_27": 1.201}
    assert found[1]["forced"][0] == [(-20, 1.2001), (-19, 1.2002)]
    assert found[1]["auto"]["up"] == [(-20, 1.2001, 0)]
    assert found[1]["trips"] == {("hot17", "rise"): [18.14], ("hot17", "fall"): [16.11]}
    assert found[1]["members"] == {"up": [(1, 18.22)], "down": [(0, 16.03)]}


@pytest.mark.parametrize("change", [
    ("run done 2\n", ""),                                          # no end line
    ("die 2 done\n", ""),                                          # a die unfinished
    ("trip 1 hot17 rise 18.140", "trip 1 hot17 up 18.140"),        # garbled
    ("forced 1 0 -19 1.200200000", "forced 1 0 -19 1.2002x"),      # not a number
    ("die 2 done\n", "die 2 done\nfault 2 member 1 while member 0 is forced\n"),
    ("reading 2 1 27", "reading 3 1 27"),                          # not asked for
])
def test_parse_run_refuses_bad_output(change):
    text = run_text()
    assert change[0] in text
    with pytest.raises(SpreadError):
        dies.parse_run(text.replace(change[0], change[1]), [1, 2])


def test_curve_needs_the_whole_grid():
    points = [(t, 1.2) for t in GRID]
    assert dies.curve(points, "full") == [1.2] * len(GRID)
    with pytest.raises(SpreadError):
        dies.curve(points[:-1], "short")
    with pytest.raises(SpreadError):
        dies.curve(points[::-1], "reversed")


def test_ramp_faults():
    trips = {(name, edge): [20.0] for name in ("hot17", "hot52") for edge in ("rise", "fall")}
    clean = {"trips": trips, "members": {"up": [(1, 18.0), (2, 53.0)], "down": [(1, 51.0), (0, 16.0)]}}
    assert dies.ramp_faults(clean) == []

    hunting = {"trips": {**trips, ("hot17", "rise"): [18.0, 18.2]},
               "members": {"up": [(1, 18.0), (0, 18.1), (1, 18.3), (2, 53.0)],
                           "down": [(1, 51.0), (0, 16.0)]}}
    assert dies.ramp_faults(hunting) == ["hot17 rise 2 times", "members [1, 0, 1, 2] on the up ramp"]

    missing = {"trips": {k: v for k, v in trips.items() if k != ("hot52", "fall")},
               "members": {"up": [(1, 18.0), (2, 53.0)], "down": [(0, 16.0)]}}
    assert dies.ramp_faults(missing) == ["hot52 fall 0 times", "members [0] on the down ramp"]


# ------------------------------------------------------------------------------
# Figures of a die
# ------------------------------------------------------------------------------
# Member 0 sits at 1.2000 V and member 1 at 1.2001 V. Member 2 falls by
# 0.1 mV/C through 1.2001 V at 52 C, so the composite switched at 50 C
# (cooling) reaches 1.2003 V and the one switched at 53 C (heating) does not.
# Both bottom out at 1.1968 V at 85 C.

def known_curves():
    return [[1.2000] * len(GRID), [1.2001] * len(GRID), [1.2001 + 1e-4 * (52 - t) for t in GRID]]


@pytest.mark.parametrize("trips", [
    {"hot17": (18.0, 16.0), "hot52": (53.0, 50.0)},
    {"hot17": (16.0, 18.0), "hot52": (50.0, 53.0)},
])
def test_die_figures_known_answer(trips):
    found = dies.die_figures(GRID, known_curves(), trips)
    assert found["drift_ppm"] == pytest.approx(3.5e-3 / (1.2 * 105) * 1e6, rel=1e-6)
    assert found["step_mv"] == pytest.approx(0.2, rel=1e-6)
    assert found["vref27_v"] == pytest.approx(1.2001)


def test_die_figures_step_is_the_worst_of_six():
    curves = known_curves()
    curves[0] = [1.2001 - 0.3e-3 if t == 16 else 1.2001 for t in GRID]
    found = dies.die_figures(GRID, curves, {"hot17": (18.0, 16.0), "hot52": (52.0, 52.0)})
    assert found["step_mv"] == pytest.approx(0.3, rel=1e-6)


def test_ramp_drift_takes_the_worse_ramp():
    up = [(t, 1.2 + (1e-4 if t > 52 else 0.0), 0) for t in GRID]
    down = [(t, 1.2 + (2e-4 if t > 50 else 0.0), 0) for t in GRID]
    assert dies.ramp_drift({"up": up, "down": down}) == pytest.approx(2e-4 / 126 * 1e6)
    assert dies.ramp_drift({"up": down, "down": up}) == pytest.approx(2e-4 / 126 * 1e6)
    with pytest.raises(SpreadError):
        dies.ramp_drift({"up": up})


# ------------------------------------------------------------------------------
# Fitted parameters
# ------------------------------------------------------------------------------

def test_load_fit_refuses_missing_and_incomplete(tmp_path):
    with pytest.raises(SpreadError, match="make model-fits"):
        dies.load_fit(str(tmp_path / "tt.json"))
    (tmp_path / "bad.json").write_text('{"corner": "tt", "vdd": 1.8, "parameters": {}}')
    with pytest.raises(SpreadError):
        dies.load_fit(str(tmp_path / "bad.json"))
    (tmp_path / "garbled.json").write_text('{"corner": ')
    with pytest.raises(SpreadError):
        dies.load_fit(str(tmp_path / "garbled.json"))
