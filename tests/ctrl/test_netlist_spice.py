# ------------------------------------------------------------------------------
# test_netlist_spice.py   JSON netlist to SPICE conversion
# ------------------------------------------------------------------------------

import copy
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
CASE = ROOT / "tests" / "cases" / "netlist_ctrl_small.json"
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


@pytest.fixture()
def netlist():
    return netlist_spice.read_netlist(CASE.read_text())


def convert(netlist, pins):
    return netlist_spice.subcircuit(netlist, pins)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_kit_pin_order(pins):
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__sdfbbp_1"] == ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B",
                                                 "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


# Hidden names are numbered after the public _40_, nets first, in yosys's
# sorted order: $abc$2 is _41_, $abc$12 is _43_ and the conb cell _46_.
def test_small_netlist(netlist, pins):
    lines = convert(netlist, pins)
    assert lines[0] == PORT_LINE
    assert lines[-1] == ".ends bgr_ctrl"
    assert lines[1] == "x_43_ CORE_OK HOT17 HOT52 VSS VSS VDD VDD n_41 sky130_fd_sc_hd__and3_1"
    assert "x_44_ nstate_0 n_41 FORCE1 VSS VSS VDD VDD MEMBER1 sky130_fd_sc_hd__mux2_1" in lines
    assert "x_45_ CLK n_42 EN VSS VSS VDD VDD nstate_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x_46_ VSS VSS VDD VDD n_42 n_46__LO_open sky130_fd_sc_hd__conb_1" in lines
    assert "x_54_ STEP1_1 STEP1_0 STEP2_2 VSS VSS VDD VDD FB2 sky130_fd_sc_hd__a21oi_1" in lines
    assert lines[-2] == "x_40_ FORCE0 SLOPE3 VSS VSS VDD VDD MEMBER0 sky130_fd_sc_hd__nor2_1"
    assert len(lines) == 2 + 15


def test_bus_order(netlist, pins):
    module = netlist["modules"]["bgr_ctrl"]
    module["netnames"]["state"].update(offset=4, upto=1)
    lines = convert(netlist, pins)
    assert "x_45_ CLK n_42 EN VSS VSS VDD VDD nstate_5 sky130_fd_sc_hd__dfrtp_1" in lines


def test_blackboxes_are_skipped(netlist, pins):
    netlist["modules"]["sky130_fd_sc_hd__buf_2"] = {"attributes": {"blackbox": "00000000000000000000000000000001"}}
    assert len(convert(netlist, pins)) == 2 + 15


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

def cells(netlist):
    return netlist["modules"]["bgr_ctrl"]["cells"]


def ports(netlist):
    return netlist["modules"]["bgr_ctrl"]["ports"]


def nor(netlist):
    return cells(netlist)["_40_"]


BAD = {
    "unknown kit cell":  (lambda n: nor(n).update(type="sky130_fd_sc_hd__nor2_9"), "not in the kit"),
    "foreign cell":      (lambda n: nor(n).update(type="my_nor2"), "not a sky130_fd_sc_hd__ cell"),
    "open input pin":    (lambda n: nor(n)["connections"].update(B=[]), "pin B of _40_"),
    "missing input pin": (lambda n: nor(n)["connections"].pop("B"), "pin B of _40_"),
    "unknown pin":       (lambda n: nor(n)["connections"].update(Z=[12]), "no signal pin Z"),
    "supply pin":        (lambda n: nor(n)["connections"].update(VPWR=[2]), "no signal pin VPWR"),
    "constant on pin":   (lambda n: nor(n)["connections"].update(B=["0"]), "constant 0 on pin B of _40_"),
    "bus on a pin":      (lambda n: nor(n)["connections"].update(B=[9, 10]), "connected to 2 bits"),
    "unnamed net":       (lambda n: nor(n)["connections"].update(B=[99]), "net 99, which has no name"),
    "parameters":        (lambda n: nor(n).update(parameters={"WIDTH": "1"}), "parameters on _40_"),
    "ports share a net": (lambda n: ports(n)["fb_sel"]["bits"].__setitem__(0, 9), "share a net"),
    "port on constant":  (lambda n: ports(n)["member"]["bits"].__setitem__(0, "1"), "tied to constant 1"),
    "missing port":      (lambda n: ports(n).update(member_x=ports(n).pop("member")), "member"),
    "wrong direction":   (lambda n: ports(n)["hot52"].update(direction="output"), "hot52 is output"),
    "unused port":       (lambda n: nor(n)["connections"].update(B=[35]), "SLOPE3"),
    "no cells":          (lambda n: n["modules"]["bgr_ctrl"].pop("cells"), "has no cells"),
    "cell as a list":    (lambda n: cells(n).update(_40_=[]), "entry _40_ is not"),
    "no top":            (lambda n: n["modules"].update(other=n["modules"].pop("bgr_ctrl")), "module bgr_ctrl not found"),
    "two modules":       (lambda n: n["modules"].update(bgr_sub={"ports": {}}), "more than one module"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_refusal(name, netlist, pins):
    change, message = BAD[name]
    assert convert(copy.deepcopy(netlist), pins)
    change(netlist)
    with pytest.raises(netlist_spice.NetlistError, match=message.replace("(", r"\(")):
        convert(netlist, pins)


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"modules": []}), CASE.read_text()[:400]])
def test_garbled(text):
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.read_netlist(text)


def test_missing_files(tmp_path):
    with pytest.raises(netlist_spice.NetlistError, match="cannot read"):
        netlist_spice.convert(tmp_path / "absent.json", KIT, tmp_path / "out.spice")
    with pytest.raises(netlist_spice.NetlistError, match="cannot read the kit"):
        netlist_spice.read_pin_order(tmp_path / "absent.spice")


def test_command_line_refusal(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.json"),
                             "-o", str(tmp_path / "out.spice"), "--cells", str(KIT)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "netlist_spice: error: cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()
