# ------------------------------------------------------------------------------
# test_phase.py   tests of the clock phases of the start-up benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT))

import phase                                 # noqa: E402
import whole                                 # noqa: E402

PERIOD = whole.PERIOD


def falling_edges(source, stop):
    """Falling edge times of an ngspice pulse(v1 v2 td tr tf pw per) source."""
    fields = source[len("pulse("):-1].split()
    v1, v2, delay, rise, fall, width, period = (float(f) for f in fields)
    edges = []
    start = delay
    while start < stop:
        # v1 to v2 at start, back at start + rise + width
        edges.append(start if v2 < v1 else start + rise + width)
        start += period
    return edges


# ------------------------------------------------------------------------------
# clock_source
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first_fall", [25e-6, 13.56e-6, PERIOD, PERIOD / 2, 40.2e-6])
def test_first_falling_edge_where_asked(first_fall):
    edges = falling_edges(whole.clock_source(1.8, first_fall), 200e-6)
    assert edges[0] == pytest.approx(first_fall, abs=1e-9)
    assert edges[1] - edges[0] == pytest.approx(PERIOD, abs=1e-9)


def test_early_edge_starts_high():
    # a first falling edge before half a period needs a clock that starts high
    assert whole.clock_source(1.8, 13e-6).startswith("pulse(1.8 0 ")
    assert whole.clock_source(1.8, 25e-6).startswith("pulse(0 1.8 ")


def test_whole_bench_clock_unchanged():
    # first rising edge half a period after the start, as the whole bench had
    fields = whole.clock_source(1.8, PERIOD)[len("pulse("):-1].split()
    assert float(fields[0]) == 0.0
    assert float(fields[2]) == pytest.approx(PERIOD / 2, abs=1e-9)


# ------------------------------------------------------------------------------
# first_falls
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", [4, 8])
def test_phases_cover_one_period(count):
    falls = phase.first_falls(count)
    assert len(falls) == count
    assert falls[0] == pytest.approx(phase.PHASE_START)
    assert all(phase.WINDOW <= f < phase.WINDOW + PERIOD for f in falls)
    spacing = sorted(falls)
    gaps = [b - a for a, b in zip(spacing, spacing[1:])]
    assert gaps == pytest.approx([PERIOD / count] * (count - 1), rel=1e-9)


def test_phases_reach_the_case_of_the_early_sample():
    # first falling edges between the old CORE_OK (10 us) and VREF's rise
    falls = phase.first_falls(8)
    assert sum(1 for f in falls if 10e-6 < f < 30e-6) >= 5
