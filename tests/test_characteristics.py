# ------------------------------------------------------------------------------
# test_characteristics.py   tests of the datasheet row table
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("characteristics", ROOT / "scripts" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def test_values_known_file():
    found = characteristics.values(str(CASES / "values_known.csv"))
    assert found["psrr_1k"] == {"tt": [59.4], "ss_cold": [56.6]}
    assert found["drift"] == {"tt": [5.1, 3.9]}


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_absent.csv"])
def test_values_refuses(name):
    with pytest.raises(characteristics.TableError):
        characteristics.values(str(CASES / name))


@pytest.mark.parametrize("found", [[3.9, 5.1], [5.1, 3.9]])
def test_worst_follows_the_bound(found):
    assert characteristics.worst({"max": 12}, found) == "5.1"
    assert characteristics.worst({"min": 1}, found) == "3.9"
    assert characteristics.worst({"min": 1, "max": 12}, found) == "3.9 to 5.1"
    assert characteristics.worst({}, found) == "3.9 to 5.1"
    assert characteristics.worst({"max": 12}, []) == ""


def test_limit_text():
    assert characteristics.limit({"max": 0.4, "unit": "mV"}) == "at most 0.4 mV"
    assert characteristics.limit({"min": 45, "unit": "dB"}) == "at least 45 dB"
    assert characteristics.limit({"min": 1.198, "max": 1.202, "unit": "V"}) == "1.198 to 1.202 V"
    assert characteristics.limit({}) == "reported"


def test_read_figures_known_file():
    found = characteristics.read_figures(str(CASES / "figures_known.log"))
    assert found == {"drift_ppm": [5.1], "step_mv": [0.2, 0.1]}


@pytest.mark.parametrize("name", ["figures_garbled.log", "figures_absent.log"])
def test_read_figures_refuses(name):
    with pytest.raises(characteristics.TableError):
        characteristics.read_figures(str(CASES / name))
