# ------------------------------------------------------------------------------
# test_sdf_netlist.py   tests of the SDF delay annotation
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import sdf_netlist                           # noqa: E402
from sdf_netlist import SdfError             # noqa: E402

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DIVIDER .)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY (ABSOLUTE (INTERCONNECT a u1.A (0.000::0.000) (0.000::0.000))))
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE gate\\[0\\]\\.u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.100::0.120) (0.300::0.310))
    (IOPATH B X (0.200::0.220) (0.150::0.160))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfstp_1")
  (INSTANCE r1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.500::0.510) (0.400::0.410))
    (IOPATH SET_B Q (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
  (INSTANCE r2)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.600::0.610) (0.700::0.710))
    (IOPATH RESET_B Q () (0.900::0.910))
   )
  )
 )
)
"""

NETLIST = """module top (a, b, clk, y, q);
 input a;
 input b;
 input clk;
 output y;
 output q;

 sky130_fd_sc_hd__and2_1 \\gate[0].u1  (.A(a),
    .B(b),
    .X(y));
 sky130_fd_sc_hd__dfstp_1 r1 (.D(y),
    .Q(\\inner[0] ),
    .SET_B(a),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 r2 (.D(\\inner[0] ),
    .Q(q),
    .RESET_B(b),
    .CLK(clk));
endmodule
"""


def assignments(text):
    return {net.strip(): (float(rise), float(fall))
            for rise, fall, net in re.findall(r"assign #\(([\d.]+), ([\d.]+)\) (.+?) = sdf_\d+;", text)}


# ------------------------------------------------------------------------------
# SDF reader
# ------------------------------------------------------------------------------

def test_worst_arc_of_each_edge():
    delays = sdf_netlist.read_delays(SDF, "max")
    assert delays[("gate[0].u1", "X")] == (0.22, 0.31)


def test_best_arc_of_each_edge():
    delays = sdf_netlist.read_delays(SDF, "min")
    assert delays[("gate[0].u1", "X")] == (0.1, 0.15)


def test_arc_order_does_not_matter():
    swapped = SDF.replace("(IOPATH A X (0.100::0.120) (0.300::0.310))", "@").replace(
        "(IOPATH B X (0.200::0.220) (0.150::0.160))", "(IOPATH A X (0.100::0.120) (0.300::0.310))").replace(
        "@", "(IOPATH B X (0.200::0.220) (0.150::0.160))")
    assert swapped != SDF
    for pick in ("max", "min"):
        assert sdf_netlist.read_delays(swapped, pick) == sdf_netlist.read_delays(SDF, pick)


def test_flip_flop_takes_clock_arcs_only():
    assert sdf_netlist.read_delays(SDF, "min")[("r1", "Q")] == (0.5, 0.4)


def test_edge_without_arc_takes_the_other():
    assert sdf_netlist.read_delays(SDF, "max")[("r2", "Q")] == (0.61, 0.71)
    text = SDF.replace("(IOPATH CLK Q (0.600::0.610) (0.700::0.710))", "")
    assert sdf_netlist.read_delays(text, "max")[("r2", "Q")] == (0.91, 0.91)


def test_timescale_in_picoseconds():
    text = SDF.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")
    assert sdf_netlist.read_delays(text, "max")[("gate[0].u1", "X")] == pytest.approx((0.00022, 0.00031))


@pytest.mark.parametrize("text", [
    "",
    SDF[:-3],
    SDF.replace("(DELAYFILE", "(DELAYS"),
    SDF.replace("(0.100::0.120)", "(fast::0.120)"),
    SDF.replace("(TIMESCALE 1ns)", "(TIMESCALE 3ns)"),
    re.sub(r"\(IOPATH[^\n]*\n", "", SDF),
])
def test_garbled_sdf_fails(text):
    with pytest.raises(SdfError):
        sdf_netlist.read_delays(text, "max")


# ------------------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------------------

def test_every_output_delayed():
    text, count = sdf_netlist.annotate(NETLIST, sdf_netlist.read_delays(SDF, "max"))
    assert count == 3
    assert assignments(text) == {"y": (0.22, 0.31), "\\inner[0]": (0.51, 0.41), "q": (0.61, 0.71)}
    assert ".D(y)" in text and ".D(\\inner[0] )" in text
    assert text.count("wire sdf_") == 3
    assert text.index("wire sdf_") < text.index("sky130_fd_sc_hd__and2_1")


def test_instance_missing_from_netlist_fails():
    with pytest.raises(SdfError):
        sdf_netlist.annotate(NETLIST.replace("r2 (", "r3 ("), sdf_netlist.read_delays(SDF, "max"))


def test_netlist_without_module_fails():
    with pytest.raises(SdfError):
        sdf_netlist.annotate(NETLIST.replace("endmodule", ""), sdf_netlist.read_delays(SDF, "max"))
