# ------------------------------------------------------------------------------
# test_noise.py   tests of the noise figures and the reading error
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT / "scripts"))

import noisesum                              # noqa: E402
import reading_noise                         # noqa: E402
from noisesum import NoiseError              # noqa: E402
from reading_noise import ReadingError       # noqa: E402

# written by ngspice 45 from tests/cases/noise_raw.sp
RAW = CASES / "noise_raw_known.txt"
FLICKER = 729e-12                            # V^2/Hz at 1 Hz
WHITE = 1e-12                                # V^2/Hz


def spectrum_file(path, freq, density):
    path.write_text("".join(" %.10e %.10e\n" % (f, d) for f, d in zip(freq, density)))
    return path


def flicker(freq):
    return np.sqrt(FLICKER / np.asarray(freq))


# ------------------------------------------------------------------------------
# ngspice ascii raw files
# ------------------------------------------------------------------------------

def test_read_raw_known_answer():
    names, values = noisesum.read_raw(str(RAW))
    assert len(names) == 12 and values.shape == (12, 3)
    assert list(values[0]) == [1.0, 10.0, 100.0]
    assert values[names.index("onoise_rr2")][0] == pytest.approx(8.993174136484835e-09)
    assert values[names.index("onoise_spectrum")][2] == pytest.approx(1.279629866677026e-08)


def test_device_totals_leave_out_the_parts():
    names, values = noisesum.read_raw(str(RAW))
    totals = [names[k] for k in noisesum.device_totals(names)]
    assert totals == ["onoise_r.xr.rbody", "onoise_r.xr.rhead", "onoise_rr2"]
    added = sum(values[names.index(name)] ** 2 for name in totals)
    assert np.allclose(added, values[names.index("onoise_spectrum")] ** 2, rtol=1e-9)


def garble(tmp_path, old, new):
    path = tmp_path / "raw.txt"
    path.write_text(RAW.read_text().replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new", [
    ("No. Points: 3", "No. Points: 4"),
    ("No. Variables: 12", "No. Variables: 13"),
    ("\t1.295379747126797e-12\n", "\tnan?\n"),
    ("Values:", "Values"),
    ("\t1.279629866677026e-08\n", ""),
])
def test_read_raw_refuses_garbled_files(tmp_path, old, new):
    with pytest.raises(NoiseError):
        noisesum.read_raw(garble(tmp_path, old, new))


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError):
        noisesum.read_raw(str(tmp_path / "none.txt"))


# ------------------------------------------------------------------------------
# Core pnps and contributor groups
# ------------------------------------------------------------------------------

CORE = """.subckt bgr_amp VDD VSS
X1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
.subckt bgr_core VDD VSS VO SA SB VA P4 P3 P2 P1 P0
X7 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
%s
X99 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 VO a_1
+ VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
.ends
"""


def core_netlist(tmp_path, units=24):
    lines = ["X%d VSS VSS\n+ e2 sky130_fd_pr__pnp_05v5_W3p40L3p40" % (10 + k) for k in range(units)]
    path = tmp_path / "cells.spice"
    path.write_text(CORE % "\n".join(lines))
    return str(path)


def test_core_pnps_by_emitter(tmp_path):
    emitters = noisesum.core_pnps(core_netlist(tmp_path))
    assert emitters["x7"] == "va" and emitters["x99"] == "vss"
    assert sum(node == "e2" for node in emitters.values()) == 24
    assert "x1" not in emitters and "x5" not in emitters


def test_core_pnps_refuses_a_netlist_without_the_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bgr_amp VDD VSS\n.ends\n")
    with pytest.raises(NoiseError):
        noisesum.core_pnps(str(path))
    with pytest.raises(NoiseError):
        noisesum.core_pnps(str(tmp_path / "none.spice"))


def contributions(units=24, q1=4.0, q2=1.0, pair=2.0, resistor=0.5, other=0.25):
    """Names and densities of a made-up run, powers in V^2/Hz at two points."""
    pnp = "onoise_q.xdut.xcore.x%d.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
    rows = [(pnp % 7, q1), (pnp % 7 + "_1overf", q1), (pnp % 99, 0.0)]
    rows += [(pnp % (10 + k), q2 / units) for k in range(units)]
    rows += [("onoise.m.xdut.xacore.xinl.msky130_fd_pr__nfet_01v8_lvt", pair / 2),
             ("onoise.m.xdut.xacore.xinl.msky130_fd_pr__nfet_01v8_lvt.1overf", pair / 2),
             ("onoise.m.xdut.xacore.xinr.msky130_fd_pr__nfet_01v8_lvt", pair / 2),
             ("onoise_r.xdut.xcore.x5.rbody", resistor),
             ("onoise_r.xdut.xcore.x5.rbody_thermal", resistor),
             ("onoise.m.xdut.xabuf.xinl.msky130_fd_pr__nfet_01v8_lvt", other)]
    total = q1 + q2 + pair + resistor + other
    rows += [("onoise_spectrum", total), ("inoise_spectrum", 7.0)]
    names = ["frequency"] + [name for name, _ in rows]
    values = np.array([[1.0, 10.0]] + [[math.sqrt(p)] * 2 for _, p in rows])
    return names, values


def test_group_powers_known_answer(tmp_path):
    emitters = noisesum.core_pnps(core_netlist(tmp_path))
    powers, devices = noisesum.group_powers(*contributions(), emitters)
    assert {group: powers[group][0] for group in noisesum.GROUPS} == pytest.approx(
        {"q1": 4.0, "q2": 1.0, "pair": 2.0, "resistors": 0.5, "other": 0.25})
    assert len(devices) == 1 + 1 + 24 + 2 + 1 + 1


def test_group_powers_refuses_a_wrong_unit_count(tmp_path):
    emitters = noisesum.core_pnps(core_netlist(tmp_path, units=23))
    with pytest.raises(NoiseError):
        noisesum.group_powers(*contributions(), emitters)


def test_group_powers_refuses_totals_that_miss_the_spectrum(tmp_path):
    emitters = noisesum.core_pnps(core_netlist(tmp_path))
    names, values = contributions()
    values[names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(NoiseError):
        noisesum.group_powers(names, values, emitters)


# ------------------------------------------------------------------------------
# Spot and band figures
# ------------------------------------------------------------------------------

def test_band_power_of_flicker_and_white_noise():
    freq = np.logspace(-1, 5, 7)
    assert noisesum.band_power(freq, FLICKER / freq, 0.1, 10.0) == pytest.approx(FLICKER * math.log(100), rel=1e-9)
    assert noisesum.band_power(freq, FLICKER / freq, 0.3, 3.0) == pytest.approx(FLICKER * math.log(10), rel=1e-9)
    assert noisesum.band_power(freq, np.full(7, WHITE), 10.0, 1e5) == pytest.approx(WHITE * (1e5 - 10), rel=1e-9)
    assert noisesum.band_rms(freq, flicker(freq), 0.1, 10.0) == pytest.approx(math.sqrt(FLICKER * math.log(100)))


def test_band_power_refuses_a_band_outside_or_empty():
    freq = np.logspace(-1, 5, 7)
    with pytest.raises(NoiseError):
        noisesum.band_power(freq, FLICKER / freq, 0.01, 10.0)
    with pytest.raises(NoiseError):
        noisesum.band_power(freq, FLICKER / freq, 10.0, 1.0)


def test_power_at_between_points_follows_the_law():
    freq = np.array([1.0, 100.0])
    assert noisesum.power_at(freq, FLICKER / freq, 10.0) == pytest.approx(FLICKER / 10)
    with pytest.raises(NoiseError):
        noisesum.power_at(freq, FLICKER / freq, 1000.0)


def test_member_figures_known_answer():
    freq = np.logspace(-1, 5, 31)
    powers = {group: np.zeros(31) for group in noisesum.GROUPS}
    powers["q1"] = 0.75 * FLICKER / freq
    powers["pair"] = 0.25 * FLICKER / freq
    powers["resistors"] = np.full(31, WHITE)
    figures = noisesum.member_figures(freq, powers)
    assert figures["noise_10hz_uv"] == pytest.approx(math.sqrt(FLICKER / 10 + WHITE) * 1e6)
    assert figures["noise_1k_uv"] == pytest.approx(math.sqrt(FLICKER / 1e3 + WHITE) * 1e6)
    low = FLICKER * math.log(100) + WHITE * 9.9
    # a sum of two laws is integrated as one law a segment, within 0.1%
    assert figures["noise_lf_uv"] == pytest.approx(math.sqrt(low) * 1e6, rel=1e-3)
    high = FLICKER * math.log(1e4) + WHITE * (1e5 - 10)
    assert figures["noise_hf_uv"] == pytest.approx(math.sqrt(high) * 1e6, rel=1e-3)
    share = 100 * 0.75 * FLICKER / (FLICKER + WHITE)
    assert figures["share_q1_pct"] == pytest.approx(share)
    assert sum(figures["share_%s_pct" % g] for g in noisesum.GROUPS) == pytest.approx(100)


def test_read_spectrum_refuses_bad_files(tmp_path):
    with pytest.raises(NoiseError):
        noisesum.read_spectrum(str(tmp_path / "none.txt"))
    with pytest.raises(NoiseError):
        noisesum.read_spectrum(str(spectrum_file(tmp_path / "falling.txt", [10.0, 1.0], [1e-6, 1e-6])))
    bad = tmp_path / "garbled.txt"
    bad.write_text(" 1.0 1e-6\n 10.0 x\n")
    with pytest.raises(NoiseError):
        noisesum.read_spectrum(str(bad))


# ------------------------------------------------------------------------------
# Reading transfer functions
# ------------------------------------------------------------------------------

def test_sequential_flicker_floor_does_not_average_down():
    freq = np.logspace(-1, 5, 31)
    spectrum = reading_noise.Spectrum(freq, flicker(freq))
    floor = math.sqrt(4 * math.log(2) * FLICKER)
    for average in (1e-3, 1e-2, 1.0):
        assert reading_noise.sequential_rms(spectrum, average, 0.0) == pytest.approx(floor, rel=2e-3)


def test_sequential_white_noise_averages_down():
    freq = np.logspace(-1, 7, 41)
    spectrum = reading_noise.Spectrum(freq, np.full(41, math.sqrt(WHITE)))
    assert reading_noise.sequential_rms(spectrum, 10e-3, 1e-3) == pytest.approx(math.sqrt(WHITE / 10e-3), rel=2e-3)


def test_alternated_white_noise_known_answer():
    freq = np.logspace(-1, 7, 41)
    spectrum = reading_noise.Spectrum(freq, np.full(41, math.sqrt(WHITE)))
    halves, length = 50, 1.8e-3
    expected = math.sqrt(2 * WHITE / (halves * length))
    assert reading_noise.alternated_rms(spectrum, 2e-3, 0.1, 0.2e-3) == pytest.approx(expected, rel=2e-3)


def test_alternated_gain_passes_the_square_wave_and_rejects_drift():
    alternate, dead = 2e-3, 0.2e-3
    fundamental = 1 / (2 * alternate)
    gain = reading_noise.alternated_gain(np.array([1e-4, fundamental]), alternate, 0.1, dead)
    assert gain[0] < 1e-6
    assert gain[1] == pytest.approx(4 * np.sinc(fundamental * (alternate - dead)) ** 2)


def test_sequential_gain_is_a_difference():
    average, dead = 10e-3, 1e-3
    half_turn = 1 / (2 * (average + dead))
    windows = reading_noise.sequential_windows(average, dead)
    gain = reading_noise.windows_gain(np.array([1e-5, half_turn]), windows)
    assert gain[0] < 1e-6
    assert gain[1] == pytest.approx(4 * np.sinc(half_turn * average) ** 2)


def test_alternated_closed_form_matches_the_window_sum():
    freq = np.array([0.3, 7.0, 249.0, 250.0, 251.0, 1234.5])
    closed = reading_noise.alternated_gain(freq, 2e-3, 40e-3, 0.2e-3)
    summed = reading_noise.windows_gain(freq, reading_noise.alternated_windows(2e-3, 40e-3, 0.2e-3))
    assert closed == pytest.approx(summed, rel=1e-9, abs=1e-15)


def test_alternated_reading_refuses_impossible_timing():
    with pytest.raises(ReadingError):
        reading_noise.alternated_halves(2e-3, 5e-3)
    with pytest.raises(ReadingError):
        reading_noise.alternated_halves(2e-3, 6e-3)
    with pytest.raises(ReadingError):
        reading_noise.alternated_gain(np.array([1.0]), 0.2e-3, 10e-3, 0.3e-3)


# ------------------------------------------------------------------------------
# Spectrum, step and worst case
# ------------------------------------------------------------------------------

def test_spectrum_continues_the_flicker_slope_below_and_stops_above():
    freq = np.logspace(-1, 5, 31)
    spectrum = reading_noise.Spectrum(freq, flicker(freq))
    assert spectrum(np.array([0.01]))[0] == pytest.approx(FLICKER / 0.01)
    assert spectrum(np.array([1.0]))[0] == pytest.approx(FLICKER)
    assert spectrum(np.array([2e5]))[0] == 0.0


def test_spectrum_refuses_bad_values():
    with pytest.raises(ReadingError):
        reading_noise.Spectrum([1.0, 10.0], [1e-6, 0.0])
    with pytest.raises(ReadingError):
        reading_noise.Spectrum([10.0, 1.0], [1e-6, 1e-6])


def test_mean_spectrum_adds_powers_and_refuses_other_frequencies():
    freq = np.array([1.0, 10.0])
    spectrum = reading_noise.mean_spectrum([(freq, np.array([1e-6, 1e-6])), (freq, np.array([3e-6, 3e-6]))])
    assert spectrum(np.array([1.0]))[0] == pytest.approx(5e-12)
    with pytest.raises(ReadingError):
        reading_noise.mean_spectrum([(freq, np.array([1e-6, 1e-6])), (freq * 2, np.array([1e-6, 1e-6]))])


def test_step_factor_and_dead_time():
    assert reading_noise.step_factor() == pytest.approx(math.hypot(53 / 43, 10 / 43))
    assert reading_noise.step_factor((27.0, 70.0), 27.0) == pytest.approx(1.0)
    assert reading_noise.dead_time(6, 25e-6, 32768.0) == pytest.approx(6 / 32768 + 25e-6)


def test_worst_in_both_orders():
    assert reading_noise.worst({"tt": 1.0, "ff_hot": 3.0}) == ("ff_hot", 3.0)
    assert reading_noise.worst({"ff_hot": 3.0, "tt": 1.0}) == ("ff_hot", 3.0)
    with pytest.raises(ReadingError):
        reading_noise.worst({})


def test_corner_errors_of_a_flicker_spectrum(tmp_path):
    freq = np.logspace(-1, 5, 31)
    for member in range(3):
        spectrum_file(tmp_path / ("spectrum_m%d.txt" % member), freq, flicker(freq))
    rows = reading_noise.corner_errors(str(tmp_path), 0.0)
    floor = math.sqrt(4 * math.log(2) * FLICKER)
    assert rows[(0, 2)]["sequential_0.01"] == pytest.approx(floor, rel=2e-3)
    assert rows[(0, 2)]["alternated_0.002_0.2"] < floor / 4


def test_corner_errors_fail_on_a_missing_member(tmp_path):
    freq = np.logspace(-1, 5, 31)
    for member in range(2):
        spectrum_file(tmp_path / ("spectrum_m%d.txt" % member), freq, flicker(freq))
    with pytest.raises(NoiseError):
        reading_noise.corner_errors(str(tmp_path), 0.0)
