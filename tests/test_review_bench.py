# ------------------------------------------------------------------------------
# test_review_bench.py   tests of the design review bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import review_bench as review                # noqa: E402
from bgrsim import SimError                  # noqa: E402
from measure import MeasureError             # noqa: E402

STEP = (4, 5, 6)
SLOPE = 8


def timeline(points=1000, period=10e-9):
    return [k * period for k in range(points)]


def selects(member):
    return member, 8 * member + SLOPE, 8 * member + STEP[member]


# ------------------------------------------------------------------------------
# Logic words
# ------------------------------------------------------------------------------

def test_word_known():
    assert review.word([1.8, 0.0, 1.8], 1.8) == 5
    assert review.word([0.1, 1.7], 1.8) == 1


def test_word_moving_bit():
    assert review.word([1.8, 0.9], 1.8) is None


# ------------------------------------------------------------------------------
# Select agreement
# ------------------------------------------------------------------------------

def traces(times, member_at):
    values = [selects(member_at(t)) for t in times]
    return [v[0] for v in values], [v[1] for v in values], [v[2] for v in values]


def test_selects_agree():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2 if t > 3e-6 else 1)
    assert review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 0) == []


def test_wrong_tree_code_found():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2)
    for k in range(300, 320):
        ptats[k] = 8 * 1 + SLOPE
    faults = review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 0)
    assert len(faults) == 1
    assert faults[0][0] == pytest.approx(3.0e-6)
    assert faults[0][1] == pytest.approx(3.2e-6)


def test_step_of_other_member_found():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 1)
    fbs = [8 + STEP[0]] * len(times)
    assert len(review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 0)) == 1


def test_short_skew_ignored():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2)
    fbs[500] = None
    ptats[500] = 8 + SLOPE
    assert review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 0) == []


def test_member_three_found():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2)
    for k in range(100, 200):
        members[k] = 3
    assert len(review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 0)) == 1


def test_faults_before_start_ignored():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2)
    for k in range(100, 200):
        members[k] = 0
    assert review.select_faults(times, members, ptats, fbs, SLOPE, STEP, 2.5e-6) == []


def test_selects_unequal_traces_fail():
    times = timeline()
    members, ptats, fbs = traces(times, lambda t: 2)
    with pytest.raises(MeasureError):
        review.select_faults(times, members[:-1], ptats, fbs, SLOPE, STEP, 0)


# ------------------------------------------------------------------------------
# Member sequence
# ------------------------------------------------------------------------------

def test_member_changes_known():
    times = [0, 1, 2, 3, 4, 5]
    members = [2, 2, None, 0, 0, 2]
    assert review.member_changes(times, members) == [(0, 2), (3, 0), (5, 2)]


def test_member_never_settled_fails():
    with pytest.raises(MeasureError):
        review.member_changes([0, 1], [None, None])


def test_member_held():
    changes = [(0, 1), (20, 2), (130, 0)]
    assert review.member_held(changes, 2, 25, 130)
    assert not review.member_held(changes, 2, 15, 130)
    assert not review.member_held(changes, 2, 25, 131)
    assert not review.member_held(changes, 1, 25, 130)


def test_wrong_member_time_known():
    changes = [(0, 1), (20, 0), (50, 2), (130, 0)]
    assert review.wrong_member_time(changes, 2, 10, 130) == pytest.approx(40)
    assert review.wrong_member_time(changes, 0, 10, 130) == pytest.approx(90)
    assert review.wrong_member_time(changes, 2, 60, 120) == 0


def test_wrong_member_time_empty_window_fails():
    with pytest.raises(MeasureError):
        review.wrong_member_time([(0, 1)], 1, 10, 10)


# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------

def square(times, period, delay, vdd=1.8):
    return [vdd if t >= delay and ((t - delay) % period) < period / 2 else 0.0 for t in times]


def test_edges_after_known():
    times = [k * 1e-9 for k in range(1000)]
    clock = square(times, 200e-9, 50e-9)
    edges = review.edges_after(times, clock, 1.8, 100e-9, 2)
    assert edges[0] == pytest.approx(249.5e-9)
    assert edges[1] == pytest.approx(449.5e-9)


def test_edges_after_too_few_fails():
    times = [k * 1e-9 for k in range(1000)]
    clock = square(times, 200e-9, 50e-9)
    with pytest.raises(MeasureError):
        review.edges_after(times, clock, 1.8, 900e-9, 2)


def test_clock_delay_known():
    delay = review.clock_delay(20e-6, 50e-9, 0.4e-9, 30e-6, edge=5e-9)
    assert delay == pytest.approx(20e-6 + 50e-9 - 0.4e-9 - 2.5e-9)


def test_clock_delay_keeps_earlier_edge():
    assert review.clock_delay(40e-6, 0, 0, 30e-6, edge=0) == pytest.approx(10e-6)


def test_clock_delay_before_start_fails():
    with pytest.raises(MeasureError):
        review.clock_delay(1e-9, 0, 10e-9, 30e-6, edge=0)


def test_force_windows_fifth_edge():
    edges = [10.0 * k for k in range(1, 40)]
    windows = review.force_windows(edges, [(125, 1), (270, 2)], 330, 5)
    assert windows == [(170.0, 0), (320.0, 1)]


def test_force_windows_late_code_left_out():
    edges = [10.0 * k for k in range(1, 40)]
    assert review.force_windows(edges, [(125, 1), (290, 3)], 330, 5) == [(170.0, 0)]


def test_force_latency_known():
    edges = [10.0 * k for k in range(1, 40)]
    assert review.force_latency(edges, [(125, 1), (291, 2)], 5) == pytest.approx(49)


def test_force_latency_without_edges_fails():
    with pytest.raises(MeasureError):
        review.force_latency([10.0, 20.0], [(125, 1)], 5)


# ------------------------------------------------------------------------------
# Curve difference
# ------------------------------------------------------------------------------

def test_curve_difference_sign():
    first = ([-20, 0, 20], [1.2000, 1.2001, 1.2002])
    second = ([-20, 0, 20], [1.2000, 1.2003, 1.2006])
    difference = review.curve_difference(first, second)
    assert [t for t, _ in difference] == [-20, 0, 20]
    assert difference[2][1] == pytest.approx(4e-4)


def test_curve_difference_needs_common_points():
    with pytest.raises(MeasureError):
        review.curve_difference(([0, 10], [1, 1]), ([5, 15], [1, 1]))


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------

def test_offset_source_on_core_input():
    text = (ROOT / "ip" / "bgr_analog.spice").read_text()
    changed = review.offset_parent(text, -3.3)
    assert "xacore VDD VSS EN IBA1 SA_TEST SB VO bgr_coreamp cc=3 rz=1" in changed
    assert "v_offset SA_TEST SA dc -3.3m" in changed
    assert changed.index("v_offset") > changed.index("cw_bias2")
    assert changed.count("SA_TEST") == 2


def test_offset_without_core_amplifier_fails():
    text = (ROOT / "ip" / "bgr_analog.spice").read_text().replace("xacore", "xbcore")
    with pytest.raises(SimError):
        review.offset_parent(text, 3.3)


@pytest.mark.parametrize("code, leaf", [(0, "sbt"), (1, "pt_30"), (8, "pt_23"), (31, "sbb")])
def test_direct_leaf_known(code, leaf):
    text = (ROOT / "ip" / "bgr_ptat.spice").read_text()
    changed, found = review.direct_leaf_netlist(text, code)
    assert found == leaf
    assert "v_leaf %s SB 0" % leaf in changed
    assert "ptat_n" not in changed
    assert changed.count("\n") == text.count("\n") - 124 + 1


def test_direct_leaf_broken_tree_fails():
    lines = (ROOT / "ip" / "bgr_ptat.spice").read_text().splitlines()
    lines = [l for l in lines if not l.startswith("xmn71 ")]
    with pytest.raises(SimError):
        review.direct_leaf_netlist("\n".join(lines), 0)
