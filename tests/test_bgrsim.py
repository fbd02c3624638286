# ------------------------------------------------------------------------------
# test_bgrsim.py   tests of the simulator result readers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bgrsim                                # noqa: E402
from bgrsim import SimError                  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# read_table
# ------------------------------------------------------------------------------

def test_table_columns():
    table = bgrsim.read_table(str(CASES / "wrdata_known.txt"), ["vref", "hot17"])
    assert table["x"] == [-20.0, 27.0, 85.0]
    assert table["vref"] == [1.1981, 1.2002, 1.1993]
    assert table["hot17"] == [0.001, 0.002, 1.79]


def test_table_bad_line_fails():
    with pytest.raises(SimError):
        bgrsim.read_table(str(CASES / "wrdata_bad_line.txt"), ["vref", "hot17"])


def test_table_short_row_fails():
    with pytest.raises(SimError):
        bgrsim.read_table(str(CASES / "wrdata_short_row.txt"), ["vref", "hot17"])


@pytest.mark.parametrize("names", [["vref"], ["vref", "hot17", "hot52"]])
def test_table_wrong_column_count_fails(names):
    with pytest.raises(SimError):
        bgrsim.read_table(str(CASES / "wrdata_known.txt"), names)


def test_table_empty_file_fails():
    with pytest.raises(SimError):
        bgrsim.read_table(str(CASES / "wrdata_empty.txt"), ["vref"])


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(SimError):
        bgrsim.read_table(str(tmp_path / "absent.txt"), ["vref"])


# ------------------------------------------------------------------------------
# bits and select_codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, width, expected", [(5, 4, [0, 1, 0, 1]),
                                                   (16, 5, [1, 0, 0, 0, 0]),
                                                   (1, 5, [0, 0, 0, 0, 1]),
                                                   (0, 3, [0, 0, 0]),
                                                   (127, 7, [1] * 7)])
def test_bits_most_significant_first(code, width, expected):
    assert bgrsim.bits(code, width) == expected


@pytest.mark.parametrize("code, width", [(32, 5), (-1, 5), (128, 7)])
def test_bits_code_too_wide_fails(code, width):
    with pytest.raises(SimError):
        bgrsim.bits(code, width)


@pytest.mark.parametrize("member, ptat, fb", [(0, 5, 1), (1, 13, 12), (2, 21, 22)])
def test_select_codes_of_member(member, ptat, fb):
    codes = bgrsim.select_codes(member, 5, 64, (1, 4, 6))
    assert codes == {"ptat": ptat, "level": 64, "fb": fb}


@pytest.mark.parametrize("member", [-1, 3, None])
def test_select_codes_unknown_member_fails(member):
    with pytest.raises(SimError):
        bgrsim.select_codes(member, 8, 64, (4, 4, 4))


# ------------------------------------------------------------------------------
# kit_cells
# ------------------------------------------------------------------------------

BUF_1 = """\
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends"""

BUF_12 = """\
.subckt sky130_fd_sc_hd__buf_12 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends"""

CLKBUF_1 = """\
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends"""

# buf_12 is placed first, so a match on the name prefix alone would take it
LIBRARY = "* reduced kit library\n\n" + "\n\n".join([BUF_12, BUF_1, CLKBUF_1]) + "\n"

NETLIST = """\
* design netlist holding one kit cell already
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt bgr_ctrl clk hot17 hot52 member[0] member[1]
.ends
"""


@pytest.fixture
def env(tmp_path, monkeypatch):
    library = tmp_path / "sky130_fd_sc_hd.spice"
    library.write_text(LIBRARY)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(bgrsim, "KIT_CELLS", str(library))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return bgrsim.environment()


def copied(env):
    path = bgrsim.kit_cells(env, bgrsim.BENCH_CELLS)
    assert Path(path) == Path(env["SIGNOFF_DIR"]) / "kit_cells.spice"
    return Path(path).read_text()


def test_kit_cell_copied_whole(env):
    assert BUF_1 + "\n" in copied(env)


def test_kit_cell_in_netlist_not_copied(env):
    assert "clkbuf_1" not in copied(env)


def test_kit_cell_sharing_prefix_not_copied(env):
    text = copied(env)
    assert "buf_12" not in text
    assert text.lower().count(".subckt") == 1


def test_kit_cell_absent_from_library_fails(env):
    with pytest.raises(SimError):
        bgrsim.kit_cells(env, ["sky130_fd_sc_hd__inv_1"])


def test_kit_library_missing_fails(env, monkeypatch, tmp_path):
    monkeypatch.setattr(bgrsim, "KIT_CELLS", str(tmp_path / "absent.spice"))
    with pytest.raises(SimError):
        bgrsim.kit_cells(env, bgrsim.BENCH_CELLS)


def test_kit_netlist_missing_fails(env, tmp_path):
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(SimError):
        bgrsim.kit_cells(env, bgrsim.BENCH_CELLS)


# ------------------------------------------------------------------------------
# read_raw
# ------------------------------------------------------------------------------

def test_raw_points():
    names, points = bgrsim.read_raw(str(CASES / "raw_known.raw"))
    assert names == ["temp-sweep", "v(load)", "v(xdut.xcore.va)", "i(v_vdd)"]
    assert points == [[-20.0, 1.1980394771, 0.7835852245, -2.58e-05],
                      [85.0, 1.199312, 0.5871, -2.71e-05]]


@pytest.mark.parametrize("case", ["raw_short.raw", "raw_garbled.raw", "wrdata_known.txt"])
def test_raw_garbled_fails(case):
    with pytest.raises(SimError):
        bgrsim.read_raw(str(CASES / case))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(SimError):
        bgrsim.read_raw(str(tmp_path / "absent.raw"))
