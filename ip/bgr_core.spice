* ------------------------------------------------------------------------------
* bgr_core.spice   Kuijk core with its PTAT taps
* ------------------------------------------------------------------------------

.subckt bgr_core VDD VSS VO SA SB VA P4 P3 P2 P1 P0

* ------------------------------------------------------------------------------
* PNP array, 3x3 common centroid
* ------------------------------------------------------------------------------
* Q1 is the centre device, Q2 the ring of eight around it.
xq1  VSS VSS VA  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------------------------
* Branch A
* ------------------------------------------------------------------------------
* 20 kOhm segments, 2.5 uA per branch; R1A is nine of them.
xr1a1 VO    a_1   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a2 a_1   a_2   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a3 a_2   a_3   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a4 a_3   a_4   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a5 a_4   a_5   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a6 a_5   a_6   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a7 a_6   a_7   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a8 a_7   a_8   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1a9 a_8   SAR   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
* 40 kOhm under the sense point lifts the amplifier input 0.1 V above VBE
xrsa1 SAR   a_10  VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrsa2 a_10  VA    VSS sky130_fd_pr__res_high_po w=0.69 l=41.3

* ------------------------------------------------------------------------------
* Branch B
* ------------------------------------------------------------------------------
xr1b1 VO    b_1   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b2 b_1   b_2   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b3 b_2   b_3   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b4 b_3   b_4   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b5 b_4   b_5   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b6 b_5   b_6   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b7 b_6   b_7   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b8 b_7   b_8   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xr1b9 b_8   SBT   VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
* R3 with the 40 kOhm sense lift; its length sets the inflection at tap 16
xr3a  SBB   b_10  VSS sky130_fd_pr__res_high_po w=0.69 l=42.89
xr3b  b_10  b_11  VSS sky130_fd_pr__res_high_po w=0.69 l=42.89
xr3c  b_11  E2    VSS sky130_fd_pr__res_high_po w=0.69 l=42.89

* ------------------------------------------------------------------------------
* PTAT taps
* ------------------------------------------------------------------------------
xptat VDD VSS SBT SBB SB SAR SA P4 P3 P2 P1 P0 bgr_ptat

* ------------------------------------------------------------------------------
* Layout dummies, every terminal on VSS
* ------------------------------------------------------------------------------
* The ring of sixteen pnps around the array and two resistor segments at each
* end of both resistor rows.
xqd1  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd4  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd5  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd6  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd7  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd8  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd9  VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xrd1  VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrd2  VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrd3  VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrd4  VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrud1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
xrud2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
xrud3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
xrud4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.13

.ends bgr_core
