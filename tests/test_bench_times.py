# ------------------------------------------------------------------------------
# test_bench_times.py   bench time table from run folders
# ------------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times                           # noqa: E402

START = 1_700_000_000.0


@pytest.fixture(autouse=True)
def no_birth_time(monkeypatch):
    """Creation times cannot be set, so the runs are timed from their .cmd files."""
    monkeypatch.setattr(bench_times, "born", lambda path: None)


def tool(run, stem, seconds):
    run.mkdir(parents=True, exist_ok=True)
    command, log = run / (stem + ".log.cmd"), run / (stem + ".log")
    command.write_text("cd . && tool\n")
    log.write_text("done\n")
    os.utime(command, (START, START))
    os.utime(log, (START + seconds, START + seconds))


def project(tmp_path):
    """A run of two benches and one fault, with known times."""
    folder = tmp_path / "bgr"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps(
        {"verdict": "OPEN", "checks": {"spec": {"status": "pass", "seconds": 2900.0},
                                       "faults": {"status": "pass", "seconds": 1170.5}}}))
    spec = folder / "spec"
    tool(spec / "trim" / "tt_sample_1", "command", 300)
    tool(spec / "trim" / "tt_sample_2", "command", 480)
    (spec / "trim" / "tt_sample_1" / "ngspice_cpu.txt").write_text("insertion 20.5\ntrimmed_m0 40.0\n")
    (spec / "trim" / "tt_sample_2" / "ngspice_cpu.txt").write_text("insertion 30.0\n")
    tool(spec / "ripple" / "tt", "run", 600)
    tool(spec / "ripple" / "tt", "post", 5)
    (spec / "table.md").write_text("| Row |\n")
    tool(folder / "faults" / "fault_circuit_model" / "run" / "spec" / "model" / "tt", "command", 650)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_times(tmp_path):
    checks, parts = bench_times.collect(str(project(tmp_path)))
    assert checks == {"spec": 2900.0, "faults": 1170.5}
    main = dict(parts)["main"]
    assert main["trim"] == [2, pytest.approx(780.0), pytest.approx(480.0), pytest.approx(90.5)]
    assert main["ripple"] == [1, pytest.approx(605.0), pytest.approx(605.0), None]
    assert dict(parts)["fault_circuit_model"]["model"][1] == pytest.approx(650.0)


def test_table_sorted_by_wall(tmp_path):
    text = bench_times.markdown(*bench_times.collect(str(project(tmp_path))))
    rows = [line for line in text.splitlines() if line.startswith("| main")]
    assert [row.split("|")[2].strip() for row in rows] == ["trim", "ripple"]
    assert "| main | trim | 2 | 780 | 480 | 90 |" in text
    assert "| main | ripple | 1 | 605 | 605 | not logged |" in text
    assert "| faults | 1170 |" in text or "| faults | 1171 |" in text


def test_sim_folder_without_report(tmp_path):
    folder = project(tmp_path)
    (folder / "report.json").unlink()
    checks, parts = bench_times.collect(str(folder))
    assert checks == {}
    assert dict(parts)["main"]["trim"][0] == 2


def test_command_line(tmp_path, capsys):
    assert bench_times.main([str(project(tmp_path))]) == 0
    assert "| main | trim |" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "absent")]) == 1


def test_garbled_report_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "report.json").write_text("{\"checks\": {\"spec\": {\"status\": \"pass\"}}}")
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(str(folder))


def test_log_missing_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "spec" / "trim" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(str(folder))


def test_run_without_logs_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "spec" / "whole" / "tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(str(folder))


def test_creation_time_starts_a_queued_run(tmp_path, monkeypatch):
    folder = project(tmp_path)
    queued = str(folder / "spec" / "trim" / "tt_sample_2" / "command.log")
    monkeypatch.setattr(bench_times, "born", lambda path: START + 400 if path == queued else None)
    main = dict(bench_times.collect(str(folder))[1])["main"]
    assert main["trim"][1] == pytest.approx(300.0 + 80.0)


def test_garbled_cpu_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "spec" / "trim" / "tt_sample_1" / "ngspice_cpu.txt").write_text("insertion twenty\n")
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(str(folder))
