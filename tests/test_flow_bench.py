# ------------------------------------------------------------------------------
# test_flow_bench.py   tests of the flow bench readers
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow                                  # noqa: E402
from flow import FlowError                   # noqa: E402

DRC = (CASES / "flow_drc_known.rpt").read_text()
METRICS = (CASES / "flow_route_known.json").read_text()
STA = (CASES / "flow_sta_known.log").read_text()


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_drc_known():
    assert flow.drc_count(DRC) == 3
    assert flow.drc_count("") == 0
    assert flow.drc_count("\n\n") == 0


def test_violations_known():
    figures = flow.violations(DRC, METRICS)
    assert figures == {"violations": 5, "drc_violations": 3, "antenna_nets": 2, "antenna_pins": 5}


DRC_BAD = {
    "garbled type":   ("violation type: Short", "violation Short"),
    "missing srcs":   ("\tsrcs: net:_025_ net:_026_\n", ""),
    "garbled bbox":   ("on Layer met1\nviolation type: Metal", "on met1\nviolation type: Metal"),
    "stray line":     ("violation type: Cut Spacing", "[WARNING DRT-0001] x\nviolation type: Cut Spacing"),
    "truncated":      ("\tbbox = (36.1800, 14.3350) - (36.1950, 14.5200) on Layer via\n", ""),
}


@pytest.mark.parametrize("name", sorted(DRC_BAD))
def test_drc_refusal(name):
    old, new = DRC_BAD[name]
    assert old in DRC
    with pytest.raises(FlowError):
        flow.drc_count(DRC.replace(old, new, 1))


METRICS_BAD = {
    "not JSON":          ("{", "{{"),
    "no DRC count":      ('"detailedroute__route__drc_errors": 3,', ""),
    "no antenna nets":   ('"detailedroute__antenna__violating__nets": 2,', ""),
    "negative count":    ('"detailedroute__antenna__violating__pins": 5', '"detailedroute__antenna__violating__pins": -5'),
    "count as text":     ('"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": "2"'),
}


@pytest.mark.parametrize("name", sorted(METRICS_BAD))
def test_metrics_refusal(name):
    old, new = METRICS_BAD[name]
    assert old in METRICS
    with pytest.raises(FlowError):
        flow.violations(DRC, METRICS.replace(old, new, 1))


def test_report_and_metrics_disagree():
    metrics = METRICS.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    with pytest.raises(FlowError, match="3 violations, route metrics 0"):
        flow.violations(DRC, metrics)
    with pytest.raises(FlowError, match="0 violations, route metrics 3"):
        flow.violations("", METRICS)


# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------

def test_sta_known():
    assert flow.parse_sta(STA) == {"setup": 176.103, "hold": -0.042}


STA_BAD = {
    "no hold line":     ("worst slack min -0.0420\n", ""),
    "two setup lines":  ("worst slack max 176.1030\n", "worst slack max 176.1030\nworst slack max 1.0\n"),
    "no path":          ("worst slack max 176.1030", "worst slack max INF"),
    "garbled number":   ("worst slack min -0.0420", "worst slack min -0.04.20"),
    "ends early":       ("flow_sta: done\n", ""),
    "script error":     ("flow_sta: done", "flow_sta: error cannot read file x.lib"),
    "tool error":       ("Found 0 partially", "Error: x.spef line 3, syntax error\nFound 0 partially"),
    "net unannotated":  ("flow_sta: done", "flow_sta: unannotated _12_/Y\nflow_sta: done"),
}


@pytest.mark.parametrize("name", sorted(STA_BAD))
def test_sta_refusal(name):
    old, new = STA_BAD[name]
    assert old in STA
    with pytest.raises(FlowError):
        flow.parse_sta(STA.replace(old, new, 1))


@pytest.mark.parametrize("slacks, worst", [
    ({"slow": {"setup": 176.1, "hold": 0.58}, "fast": {"setup": 178.2, "hold": 0.12}}, 0.12),
    ({"slow": {"setup": 176.1, "hold": 0.12}, "fast": {"setup": 178.2, "hold": 0.58}}, 0.12),
    ({"slow": {"setup": -1.5, "hold": 0.30}, "fast": {"setup": 2.0, "hold": 0.10}}, -1.5),
    ({"slow": {"setup": 2.0, "hold": 0.10}, "fast": {"setup": -1.5, "hold": 0.30}}, -1.5),
    ({"slow": {"setup": 2.0, "hold": -0.2}, "fast": {"setup": 3.0, "hold": -0.1}}, -0.2),
])
def test_worst_slack(slacks, worst):
    assert flow.worst_slack(slacks) == worst


def test_worst_slack_empty():
    with pytest.raises(FlowError):
        flow.worst_slack({})


def test_sta_script():
    script = flow.sta_script("/kit/slow.lib", "/run/6_final.v", "/run/c.sdc", "/run/6_final.spef")
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert "read_liberty {/kit/slow.lib}" in script
    assert "read_spef {/run/6_final.spef}" in script
    assert script.index("read_sdc") < script.index("set_timing_derate -early")
    assert script.index("set_propagated_clock") < script.index("report_worst_slack")


def test_sta_run_failure(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        flow.run_sta("slow", str(tmp_path / "absent.lib"), str(tmp_path))


# ------------------------------------------------------------------------------
# Flow settings and outputs
# ------------------------------------------------------------------------------

def test_corner_libraries():
    libraries = flow.corner_libraries((ROOT / "flow" / "bgr_ctrl" / "config.mk").read_text(), "/kit")
    assert libraries == {"slow": "/kit/sky130_fd_sc_hd__ss_100C_1v60.lib",
                         "fast": "/kit/sky130_fd_sc_hd__ff_n40C_1v95.lib"}


CONFIG = """export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/slow.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/fast.lib
"""

CONFIG_BAD = {
    "no corners":      ("export CORNERS        = slow fast\n", ""),
    "one corner":      ("= slow fast", "= slow"),
    "no fast library": ("export FAST_LIB_FILES = $(KIT_LIB_DIR)/fast.lib\n", ""),
    "two libraries":   ("/fast.lib", "/fast.lib $(KIT_LIB_DIR)/extra.lib"),
}


@pytest.mark.parametrize("name", sorted(CONFIG_BAD))
def test_corner_libraries_refusal(name):
    old, new = CONFIG_BAD[name]
    assert flow.corner_libraries(CONFIG, "/kit")["fast"] == "/kit/fast.lib"
    with pytest.raises(FlowError):
        flow.corner_libraries(CONFIG.replace(old, new, 1), "/kit")


def test_stale(tmp_path):
    source, product = tmp_path / "a.sv", tmp_path / "6_final.odb"
    source.write_text("x")
    product.write_text("y")
    os.utime(source, (1000, 1000))
    os.utime(product, (2000, 2000))
    assert flow.stale([str(source)], str(product)) == []
    os.utime(source, (3000, 3000))
    assert flow.stale([str(source)], str(product)) == [str(source)]
    with pytest.raises(FlowError, match="missing"):
        flow.stale([str(source)], str(tmp_path / "absent.odb"))


def test_missing_output_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "NETLIST", str(tmp_path / "6_final.v"))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final.v is missing" in captured.err
