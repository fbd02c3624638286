# ------------------------------------------------------------------------------
# test_logic_bench.py   tests of the logic bench runner
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic                                 # noqa: E402
from logic import BenchError                 # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------

def test_tally_known_answer():
    assert logic.read_tally(case("logic_known.log")) == (14016, 3)


def test_reset_known_answer():
    assert logic.read_reset(case("reset_known.log")) == (5344, 2)


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_garbled.log", "logic_twice.log"])
def test_tally_bad_logs_fail(name):
    with pytest.raises(BenchError):
        logic.read_tally(case(name))


@pytest.mark.parametrize("name", ["reset_missing.log", "reset_garbled.log"])
def test_reset_bad_logs_fail(name):
    with pytest.raises(BenchError):
        logic.read_reset(case(name))


def test_empty_runs_fail():
    with pytest.raises(BenchError):
        logic.read_tally("logic: 0 passed, 0 failed\n")
    with pytest.raises(BenchError):
        logic.read_reset("reset: 0 samples, 0 unknown outputs\n")


def test_tally_not_at_line_start_fails():
    with pytest.raises(BenchError):
        logic.read_tally("note: logic: 12 passed, 0 failed\n")


# ------------------------------------------------------------------------------
# Judging and totals
# ------------------------------------------------------------------------------

def test_judge_takes_the_failures():
    assert logic.judge("logic", 0, case("logic_known.log")) == 3
    assert logic.judge("reset", 0, case("reset_known.log")) == 2


def test_judge_fails_on_an_exit_status():
    # a time-out prints its tally, then ends with $fatal
    with pytest.raises(BenchError):
        logic.judge("logic", 1, case("logic_known.log"))
    with pytest.raises(BenchError):
        logic.judge("reset", 1, case("reset_known.log"))


def test_total_in_both_orders():
    assert logic.total([0, 3]) == 3
    assert logic.total([3, 0]) == 3
    assert logic.total([2, 5]) == logic.total([5, 2]) == 7


def test_total_needs_every_figure():
    for figures in ([], [0, None], [None, 0], [-1, 4]):
        with pytest.raises(BenchError):
            logic.total(figures)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_gate_netlist_missing_fails(tmp_path):
    rtl = tmp_path / "bgr_ctrl.sv"
    rtl.write_text("module bgr_ctrl; endmodule\n")
    with pytest.raises(BenchError):
        logic.gate_netlist(str(rtl), str(tmp_path / "bgr_ctrl.v"))


def test_gate_netlist_older_than_rtl_fails(tmp_path):
    rtl = tmp_path / "bgr_ctrl.sv"
    gate = tmp_path / "bgr_ctrl.v"
    rtl.write_text("module bgr_ctrl; endmodule\n")
    gate.write_text("module bgr_ctrl; endmodule\n")
    os.utime(gate, (1000, 1000))
    os.utime(rtl, (2000, 2000))
    with pytest.raises(BenchError):
        logic.gate_netlist(str(rtl), str(gate))
    os.utime(gate, (3000, 3000))
    assert logic.gate_netlist(str(rtl), str(gate)) == str(gate)


def test_cell_models_missing_fail(tmp_path):
    with pytest.raises(BenchError):
        logic.cell_models("")
    with pytest.raises(BenchError):
        logic.cell_models(str(tmp_path))


def test_runner_without_kit_prints_no_figure(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                         capture_output=True, text=True, env=environment, timeout=60)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
    assert "reset_unknowns =" not in run.stdout
