# ------------------------------------------------------------------------------
# test_netlist_spice.py   gate netlist to SPICE conversion
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
CASE = ROOT / "tests" / "cases" / "netlist_ctrl_small.v"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

spec = importlib.util.spec_from_file_location("netlist_spice", SCRIPT)
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

PORT_LINE = (".subckt bgr_ctrl VDD VSS CLK EN CORE_OK HOT17 HOT52 FORCE1 FORCE0 "
             "SLOPE3 SLOPE2 SLOPE1 SLOPE0 STEP0_2 STEP0_1 STEP0_0 STEP1_2 STEP1_1 "
             "STEP1_0 STEP2_2 STEP2_1 STEP2_0 PTAT4 PTAT3 PTAT2 PTAT1 PTAT0 "
             "FB4 FB3 FB2 FB1 FB0 MEMBER1 MEMBER0")


@pytest.fixture(scope="module")
def pins():
    assert KIT.is_file(), f"kit cell SPICE not found at {KIT}"
    return netlist_spice.read_pin_order(KIT)


@pytest.fixture(scope="module")
def text():
    return CASE.read_text()


def convert(text, pins):
    return netlist_spice.subcircuit(text, pins)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_kit_pin_order(pins):
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__sdfbbp_1"] == ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B",
                                                 "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


def test_small_netlist(text, pins):
    lines = convert(text, pins)
    assert lines[0] == PORT_LINE
    assert lines[-1] == ".ends bgr_ctrl"
    assert "x_11_ CLK n_00 EN VSS VSS VDD VDD nstate_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x_13_ nstate_0 n_01 FORCE1 VSS VSS VDD VDD MEMBER1 sky130_fd_sc_hd__mux2_1" in lines
    assert "x_14_ FORCE0 SLOPE3 VSS VSS VDD VDD MEMBER0 sky130_fd_sc_hd__nor2_1" in lines
    assert "x_10_ VSS VSS VDD VDD n_00 n_10__LO_open sky130_fd_sc_hd__conb_1" in lines
    assert len(lines) == 2 + 15


def test_command_line(tmp_path):
    output = tmp_path / "small.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "-o", str(output), "--cells", str(KIT)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = output.read_text().splitlines()
    assert written[1].startswith("* small.spice")
    assert PORT_LINE in written


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

BAD = {
    "unknown kit cell":     ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_9", "not in the kit"),
    "foreign cell":         ("sky130_fd_sc_hd__nor2_1", "my_nor2", "not a sky130_fd_sc_hd__ cell"),
    "open input pin":       (".B(slope[3])", ".B()", "pin B of _14_"),
    "missing input pin":    (".B(slope[3]),\n", "", "pin B of _14_"),
    "unknown pin":          (".B(slope[3])", ".Z(slope[3])", "no signal pin Z"),
    "supply pin":           (".B(slope[3])", ".B(slope[3]), .VPWR(clk)", "no signal pin VPWR"),
    "constant on pin":      (".B(slope[3])", ".B(1'b0)", "constant 1'b0"),
    "bus as a bit":         (".B(slope[3])", ".B(slope)", "bus slope"),
    "outside the bus":      (".B(slope[3])", ".B(slope[4])", "outside its declaration"),
    "undeclared net":       (".B(slope[3])", ".B(_99_)", "undeclared net _99_"),
    "assign of two ports":  ("assign _02_ = _01_;", "assign fb_sel[0] = slope[0];", "joins ports"),
    "assign expression":    ("assign _02_ = _01_;", "assign _02_ = _01_ & en;", "expression"),
    "concatenation":        (".B(slope[3])", ".B({slope[3]})", "concatenation"),
    "missing port":         ("  output [1:0] member;\n", "  output [1:0] member_x;\n", "member"),
    "wrong direction":      ("  input hot52;", "  output hot52;", "hot52 is output"),
    "unused port":          (".B(slope[3])", ".B(_02_)", "SLOPE3"),
    "garbled":              ("endmodule", "endmod ule @", "cannot parse"),
    "truncated":            ("  sky130_fd_sc_hd__buf_2 _24_", "  sky130_fd_sc_hd__buf_2", "line"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_refusal(name, text, pins):
    old, new, message = BAD[name]
    assert old in text
    with pytest.raises(netlist_spice.NetlistError, match=message.replace("(", r"\(").replace("{", r"\{")):
        convert(text.replace(old, new, 1), pins)


def test_missing_files(tmp_path):
    with pytest.raises(netlist_spice.NetlistError, match="cannot read"):
        netlist_spice.convert(tmp_path / "absent.v", KIT, tmp_path / "out.spice")
    with pytest.raises(netlist_spice.NetlistError, match="cannot read the kit"):
        netlist_spice.read_pin_order(tmp_path / "absent.spice")


def test_command_line_refusal(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.v"),
                             "-o", str(tmp_path / "out.spice"), "--cells", str(KIT)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "netlist_spice: error: cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()
