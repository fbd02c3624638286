# ------------------------------------------------------------------------------
# test_model_debounce.py   tests of the noise figures and the debounce tally
# ------------------------------------------------------------------------------

import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import debounce                              # noqa: E402
import fit_record                            # noqa: E402
from spread import SpreadError               # noqa: E402

WHITE = CASES / "model_noise" / "tt_temp_17.0" / "spectrum_diff17.txt"


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_read_spectrum_known_answer():
    freq, density = debounce.read_spectrum(str(WHITE))
    assert list(freq) == [10.0 ** k for k in range(8)]
    assert set(density) == {2e-7}


@pytest.mark.parametrize("name", ["model_spectrum_garbled.txt", "model_spectrum_falling.txt",
                                  "model_trim_empty.log", "no_such_spectrum.txt"])
def test_read_spectrum_refuses_bad_input(name):
    with pytest.raises(SpreadError):
        debounce.read_spectrum(str(CASES / name))


def test_band_rms_of_white_noise():
    freq, density = [1.0, 1e3, 1e6], [1e-7, 1e-7, 1e-7]
    assert debounce.band_rms(freq, density, 1.0, 1e6) == pytest.approx(1e-7 * math.sqrt(1e6 - 1))
    assert debounce.band_rms(freq, density, 100.0, 1e4) == pytest.approx(1e-7 * math.sqrt(9900))


def test_band_rms_weights_each_part_by_its_width():
    # 2e-7 below 1 kHz and 1e-7 above, with a linear power ramp between the points
    freq, density = [1.0, 1e3, 1e3 * (1 + 1e-9), 1e6], [2e-7, 2e-7, 1e-7, 1e-7]
    low = debounce.band_rms(freq, density, 1.0, 999.0)
    high = debounce.band_rms(freq, density, 2e3, 1e6)
    assert low == pytest.approx(2e-7 * math.sqrt(998))
    assert high == pytest.approx(1e-7 * math.sqrt(1e6 - 2e3))


def test_band_rms_refuses_a_band_outside():
    with pytest.raises(SpreadError):
        debounce.band_rms([10.0, 1e6], [1e-7, 1e-7], 1.0, 1e5)
    with pytest.raises(SpreadError):
        debounce.band_rms([10.0, 1e6], [1e-7, 1e-7], 1e5, 1e4)


def test_noise_figures_take_each_comparator_at_its_trigger():
    found = debounce.noise_figures(str(CASES / "model_noise"), "tt")
    assert found["17"]["diff_16000"] == pytest.approx(2e-7 * math.sqrt(16e3 - 1))
    assert found["17"]["diff_1e+07"] == pytest.approx(2e-7 * math.sqrt(1e7 - 1))
    assert found["52"]["diff_1e+07"] == pytest.approx(4e-7 * math.sqrt(1e7 - 1))
    assert found["17"]["va"] == pytest.approx(1e-7 * math.sqrt(1e7 - 1))
    assert found["17"]["vth"] == pytest.approx(3e-7 * math.sqrt(1e7 - 1))
    assert found["52"]["vth"] == pytest.approx(5e-7 * math.sqrt(1e7 - 1))
    assert found["52"]["slow"] == pytest.approx(4e-7 * math.sqrt(16e3 - 1))
    assert found["52"]["fast"] == pytest.approx(4e-7 * math.sqrt(1e7 - 16e3))
    total = math.hypot(found["17"]["slow"], found["17"]["fast"])
    assert total == pytest.approx(found["17"]["diff_1e+07"])


def test_noise_figures_refuse_a_missing_run(tmp_path):
    shutil.copytree(CASES / "model_noise" / "tt_temp_17.0", tmp_path / "tt_temp_17.0")
    with pytest.raises(SpreadError):
        debounce.noise_figures(str(tmp_path), "tt")
    (tmp_path / "tt_temp_17.0" / "spectrum_va.txt").unlink()
    shutil.copytree(CASES / "model_noise" / "tt_temp_52.0", tmp_path / "tt_temp_52.0")
    with pytest.raises(SpreadError):
        debounce.noise_figures(str(tmp_path), "tt")


# ------------------------------------------------------------------------------
# Bench tally
# ------------------------------------------------------------------------------

def bench_text():
    return (CASES / "model_debounce_run.txt").read_text()


def test_parse_bench_known_answer():
    found = debounce.parse_bench(bench_text())
    assert found["tally"] == (15020, 1)
    assert found["trials"] == (12, 11, 12)
    assert found["crossings"]["hot52 fall"] == {"changes": 3, "reversals": 2, "short": 0, "toggles": 3,
                                                "member": 1}
    assert found["crossings"]["hot17 rise"]["member"] == 1
    assert len(found["failures"]) == 1


@pytest.mark.parametrize("change", [
    ("15020 passed, 1 failed\n", ""),                                  # run did not complete
    ("reversals 2 short", "reversals two short"),                      # garbled crossing
    ("crossing hot17 fall changes 1 reversals 0 short 0 toggles 1 member 0\n", ""),
    ("force trials: acquisition 12, counting 11, blanking 12\n", ""),
    ("15020 passed, 1 failed", "15020 passed, 2 failed"),              # tally against lines
])
def test_parse_bench_refuses_bad_output(change):
    text = bench_text()
    assert change[0] in text
    with pytest.raises(SpreadError):
        debounce.parse_bench(text.replace(change[0], change[1]))


# ------------------------------------------------------------------------------
# Fit record
# ------------------------------------------------------------------------------

def bench_folder(tmp_path, log):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": "tt", "vdd": 1.8, "parameters": {"VBE_A1": -1.8e-3}, "codes": {"SLOPE": 7}}))
    return tmp_path / "run"


def test_fit_record_takes_a_completed_bench(tmp_path):
    run = bench_folder(tmp_path, "agree_mv = 0.01\ntrip52_fall_c = 51.1\n")
    target = tmp_path / "tt.json"
    assert fit_record.main(str(run), "tt", str(target)) == 0
    fit = json.loads(target.read_text())
    assert fit["parameters"] == {"VBE_A1": -1.8e-3}
    assert fit["commit"]


@pytest.mark.parametrize("log, corner", [
    ("agree_mv = 0.01\nmodel bench failed: vvp failed\n", "tt"),
    ("agree_mv = 0.01\n", "tt"),
    ("agree_mv = 0.01\ntrip52_fall_c = 51.1\n", "ff_hot"),
])
def test_fit_record_refuses_an_incomplete_bench(tmp_path, log, corner):
    run = bench_folder(tmp_path, log)
    with pytest.raises((RuntimeError, OSError)):
        fit_record.main(str(run), corner, str(tmp_path / "out.json"))
