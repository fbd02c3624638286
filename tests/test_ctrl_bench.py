# ------------------------------------------------------------------------------
# test_ctrl_bench.py   tests of the controller sequence bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bgrsim                                # noqa: E402
import ctrl                                  # noqa: E402
from ctrl import SequenceError               # noqa: E402
from measure import MeasureError             # noqa: E402

VDD = 1.8

# member, ptat_sel, fb_sel with SLOPE 13 and STEP 3, 6, 1
MEMBER0 = (0, 13, 3)
MEMBER1 = (1, 21, 14)
MEMBER2 = (2, 29, 17)


# ------------------------------------------------------------------------------
# Pin readings
# ------------------------------------------------------------------------------

def pin_table(codes, low=0.0, high=VDD):
    """Two points a sample, one at the sample time, from select codes."""
    table = {"x": []}
    for name in ctrl.OUTPUTS:
        table[name] = []
    for k, (member, ptat, fb) in enumerate(codes, start=1):
        for time in (ctrl.sample_time(k) - 1e-6, ctrl.sample_time(k) + 1e-6):
            table["x"].append(time)
            for name in ctrl.OUTPUTS:
                if name.startswith("member"):
                    bit = (member >> int(name[-1])) & 1
                elif name.startswith("ptat"):
                    bit = (ptat >> int(name[-1])) & 1
                else:
                    bit = (fb >> int(name[-1])) & 1
                table[name].append(high if bit else low)
    return table


def test_samples_known_answer():
    codes = [MEMBER1, MEMBER2, MEMBER0]
    assert ctrl.read_samples(pin_table(codes), VDD, 3) == codes


def test_samples_bit_order():
    # member 2 has only MEMBER1 high; a swapped pin order would read member 1
    table = pin_table([MEMBER2])
    assert table["member1"][0] == VDD and table["member0"][0] == 0.0
    assert ctrl.read_samples(table, VDD, 1) == [MEMBER2]


def test_samples_repeated_timepoints_take_the_last():
    table = pin_table([MEMBER1])
    at = ctrl.sample_time(1) - 1e-6
    table["x"].insert(0, at)
    for name in ctrl.OUTPUTS:
        table[name].insert(0, VDD - table[name][0])
    assert ctrl.read_samples(table, VDD, 1) == [MEMBER1]


def test_samples_backwards_time_fails():
    table = pin_table([MEMBER1, MEMBER1])
    table["x"][2], table["x"][1] = table["x"][1], table["x"][2]
    with pytest.raises(SequenceError):
        ctrl.read_samples(table, VDD, 2)


def test_samples_mid_level_fails():
    table = pin_table([MEMBER1])
    table["fb2"] = [VDD / 2] * len(table["fb2"])
    with pytest.raises(MeasureError):
        ctrl.read_samples(table, VDD, 1)


def test_samples_missing_pin_fails():
    table = pin_table([MEMBER1])
    del table["ptat0"]
    with pytest.raises(SequenceError):
        ctrl.read_samples(table, VDD, 1)


def test_samples_short_record_fails():
    with pytest.raises(MeasureError):
        ctrl.read_samples(pin_table([MEMBER1]), VDD, 2)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

REFERENCE = [MEMBER1, MEMBER1, MEMBER2, MEMBER2, MEMBER2, MEMBER0]


def test_errors_known_answer():
    assert ctrl.count_errors(REFERENCE, list(REFERENCE)) == []


def test_errors_shifted_by_one_edge():
    late = [REFERENCE[0]] + REFERENCE[:-1]
    early = REFERENCE[1:] + [REFERENCE[-1]]
    assert [k for k, _, _ in ctrl.count_errors(REFERENCE, late)] == [3, 6]
    assert [k for k, _, _ in ctrl.count_errors(REFERENCE, early)] == [2, 5]


def test_errors_swapped_samples():
    swapped = list(REFERENCE)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    assert len(ctrl.count_errors(REFERENCE, swapped)) == 2
    assert len(ctrl.count_errors(swapped, REFERENCE)) == 2


def test_errors_one_select_bit():
    wrong = list(REFERENCE)
    wrong[4] = (2, 29, 16)
    assert ctrl.count_errors(REFERENCE, wrong) == [(5, (2, 29, 17), (2, 29, 16))]


def test_errors_length_mismatch_fails():
    with pytest.raises(SequenceError):
        ctrl.count_errors(REFERENCE, REFERENCE[:-1])
    with pytest.raises(SequenceError):
        ctrl.count_errors([], [])


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "reference.txt"
    path.write_text(text)
    return str(path)


def test_reference_known_answer(tmp_path):
    path = write(tmp_path, "sample 1 01 10101 01110\nnote\nsample 2 10 11101 10001\n")
    assert ctrl.read_reference(path, 2) == [MEMBER1, MEMBER2]


@pytest.mark.parametrize("text", [
    "sample 1 01 10101 01110\nsample 2 1x 11101 10001\n",
    "sample 1 01 10101 01110\nsample 2 10 1110 10001\n",
    "sample 2 10 11101 10001\nsample 1 01 10101 01110\n",
    "sample 1 01 10101 01110\n",
    "",
])
def test_reference_garbled_fails(tmp_path, text):
    with pytest.raises(SequenceError):
        ctrl.read_reference(write(tmp_path, text), 2)


def test_reference_missing_fails(tmp_path):
    with pytest.raises(SequenceError):
        ctrl.read_reference(str(tmp_path / "absent.txt"), 2)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_clear_of_samples():
    # every input edge lies well away from every sample
    for time, _, _ in ctrl.stimulus():
        nearest = min(abs(time - ctrl.sample_time(k)) for k in range(1, ctrl.EDGES + 1))
        assert nearest > ctrl.PERIOD / 16


def test_waveforms_unknown_pin_fails():
    with pytest.raises(SequenceError):
        ctrl.waveforms([(1e-6, "clk", 1)])


def test_waveforms_skip_repeated_levels():
    moves = ctrl.waveforms([(1e-6, "hot17", 1), (2e-6, "hot17", 1), (3e-6, "hot17", 0)])
    assert moves["hot17"] == [(1e-6, 0, 1), (3e-6, 1, 0)]


def test_netlist_without_cosim_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bgr_ctrl VDD VSS\n.ends bgr_ctrl\n")
    with pytest.raises(bgrsim.SimError):
        bgrsim.require_cosim({"SIGNOFF_NETLIST": str(netlist)})


def test_reference_runs_on_the_rtl(tmp_path):
    path = ctrl.run_reference(str(tmp_path), ctrl.stimulus())
    samples = ctrl.read_reference(path, ctrl.EDGES)
    assert samples[0] == MEMBER1
    assert len({member for member, _, _ in samples}) == 3
