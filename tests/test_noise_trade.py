# ------------------------------------------------------------------------------
# test_noise_trade.py   tests of the trade's netlist copies and table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_trade                           # noqa: E402
from noise_trade import TradeError           # noqa: E402

CORE = """* branch
xr1 VO a_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xq1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
"""

AMP = """xinl nl INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinr nr INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
"""


def resistors(text):
    return [line.split() for line in text.splitlines() if "res_high_po" in line]


def test_core_current_doubled_by_parallel_units():
    found = resistors(noise_trade.scale_resistors(CORE, 2))
    assert [words[:3] for words in found] == [["xr1", "VO", "a_1"], ["xr1_copy1", "VO", "a_1"],
                                             ["xrd1", "VSS", "VSS"]]


def test_core_current_halved_by_series_units():
    found = resistors(noise_trade.scale_resistors(CORE, 0.5))
    assert [words[:3] for words in found] == [["xr1_upper", "VO", "xr1_middle"],
                                             ["xr1_lower", "xr1_middle", "a_1"], ["xrd1", "VSS", "VSS"]]
    assert all(words[5:] == ["w=2.85", "l=174.2"] for words in found)


def test_core_scale_of_another_fraction_fails():
    with pytest.raises(TradeError):
        noise_trade.scale_resistors(CORE, 1.5)


def test_pair_area_keeps_its_ratio():
    lines = noise_trade.scale_pair(AMP, 4).splitlines()
    assert lines[0].split()[:10] == ["xinl", "nl", "INN", "tail", "VSS", "sky130_fd_pr__nfet_01v8_lvt",
                                     "w=64", "l=16", "nf=1", "ad=18.56"]
    assert "pd=128.6" in lines[1] and lines[2] == AMP.splitlines()[2]


def test_pair_missing_fails():
    with pytest.raises(TradeError):
        noise_trade.scale_pair(AMP.splitlines()[0], 2)


def test_variant_names():
    assert noise_trade.scales("core0.5_pair4") == (0.5, 4.0)
    assert len(noise_trade.variants()) == 12
    with pytest.raises(TradeError):
        noise_trade.scales("core2")


def test_table_fails_on_a_missing_run(tmp_path):
    with pytest.raises(TradeError):
        noise_trade.variant_figures(str(tmp_path), "core1_pair1")


def test_table_fails_on_a_missing_figure(tmp_path):
    folder = tmp_path / "runs" / "core1_pair1" / "spec" / "trade" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vref_op_v = 1.2\nidd_ua = 25.8\n")
    (folder / "post.log").write_text("member 1\nnoise_lf_uv = 58.5\n")
    with pytest.raises(TradeError):
        noise_trade.variant_figures(str(tmp_path), "core1_pair1")
