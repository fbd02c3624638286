# ------------------------------------------------------------------------------
# test_trimflow.py   warm-started sweeps of the trim and model benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bgrsim                                # noqa: E402
import trimflow                              # noqa: E402
from bgrsim import SimError                  # noqa: E402


def test_temperatures_of_member_ranges():
    assert trimflow.temperatures(-20, 30) == [-20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30]
    assert len(trimflow.temperatures(-20, 85)) == 22


def test_segments_cut_wide_sweeps_evenly():
    assert trimflow.segments(trimflow.temperatures(-20, 30)) == [trimflow.temperatures(-20, 30)]
    assert trimflow.segments(trimflow.temperatures(-20, 85)) == [trimflow.temperatures(-20, 30),
                                                                 trimflow.temperatures(35, 85)]
    assert trimflow.segments([85, -20, 30, 0]) == [[-20, 0], [30, 85]]
    assert trimflow.segments([150, 0, 30, 60, 90, 120]) == [[0, 30], [60, 90], [120, 150]]
    assert trimflow.segments([10, 40, 70], span=100) == [[10, 40, 70]]


def test_warm_nodes_skip_strings_and_device_nodes():
    names = ["temp-sweep", "v(load)", "v(xdut.vo)", "v(xdut.xcore.va)", "v(xdut.xstr.lv_12)",
             "v(xdut.xcore.xr1.rb)", "v(m.xdut.xcore.m1#body)", "i(v_vdd)", "v(xdut.xsu.vs)"]
    assert trimflow.warm_nodes(names) == ["v(load)", "v(xdut.vo)", "v(xdut.xcore.va)", "v(xdut.xsu.vs)"]


# ------------------------------------------------------------------------------
# warm_sweep, with the ngspice run replaced by a written table
# ------------------------------------------------------------------------------

@pytest.fixture
def env(tmp_path, monkeypatch):
    monkeypatch.setattr(trimflow, "analog_deck", lambda env, title, codes: [title])
    return {"SIGNOFF_DIR": str(tmp_path), "vdd": 1.8}


def written(monkeypatch, rows):
    """A run that appends one row of values a temperature set in its deck."""
    left = list(rows)

    def run(env, stem, lines):
        temps = [float(line.split("=")[1]) for line in lines if line.startswith("let temperature")]
        with open(lines[-2].split()[1], "a") as handle:
            for temp in temps:
                if left:
                    row = left.pop(0)
                    handle.write(" ".join("%.10e %.10e" % (temp, value) for value in row) + "\n")
        return ""
    monkeypatch.setattr(bgrsim, "run", run)


def test_warm_sweep_takes_temperatures_in_order(env, tmp_path, monkeypatch):
    written(monkeypatch, [(1.1990, 0.70), (1.2001, 0.65)])
    table = trimflow.warm_sweep(env, "t", None, [([], [85]), ([], [-20])], str(tmp_path / "w.txt"),
                                ["vref", "va"], "v(load) v(xdut.VA)")
    assert table["x"] == [85, -20]
    assert table["vref"] == [1.1990, 1.2001]
    assert table["va"] == [0.70, 0.65]


def test_warm_sweep_missing_row_fails(env, tmp_path, monkeypatch):
    written(monkeypatch, [(1.1990, 0.70)])
    with pytest.raises(SimError):
        trimflow.warm_sweep(env, "t", None, [([], [85, -20])], str(tmp_path / "w.txt"),
                            ["vref", "va"], "v(load) v(xdut.VA)")
