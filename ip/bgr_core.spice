* ------------------------------------------------------------------------------
* bgr_core.spice   Kuijk core with its PTAT taps
* ------------------------------------------------------------------------------

.subckt bgr_core VDD VSS VO SA SB VA P4 P3 P2 P1 P0

* ------------------------------------------------------------------------------
* PNP array, 5x5 common centroid
* ------------------------------------------------------------------------------
* Q1 is the centre device, Q2 the ring of 24 around it. The 24:1 ratio gives
* 82 mV of delta VBE, so the core amplifier's offset moves the PTAT weight
* half as much as at 8:1.
xq1  VSS VSS VA  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2j VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2k VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2l VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2m VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2n VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2o VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2p VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2q VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2r VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2s VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2t VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2u VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2v VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2w VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2x VSS VSS E2  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------------------------
* Branch A
* ------------------------------------------------------------------------------
* 20 kOhm segments, 2.5 uA per branch; R1A is nine of them. They are 2.85 um
* wide, because the PTAT resistance is R3 less the lift of branch A, which
* multiplies their mismatch by almost three.
xr1a1 VO    a_1   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a2 a_1   a_2   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a3 a_2   a_3   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a4 a_3   a_4   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a5 a_4   a_5   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a6 a_5   a_6   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a7 a_6   a_7   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a8 a_7   a_8   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1a9 a_8   SAR   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
* 40 kOhm under the sense point lifts the amplifier input 0.1 V above VBE
xrsa1 SAR   a_10  VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xrsa2 a_10  VA    VSS sky130_fd_pr__res_high_po w=2.85 l=174.2

* ------------------------------------------------------------------------------
* Branch B
* ------------------------------------------------------------------------------
xr1b1 VO    b_1   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b2 b_1   b_2   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b3 b_2   b_3   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b4 b_3   b_4   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b5 b_4   b_5   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b6 b_5   b_6   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b7 b_6   b_7   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b8 b_7   b_8   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xr1b9 b_8   SBT   VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
* R3 with the 40 kOhm sense lift; its length sets the inflection at tap 16
xr3a  SBB   b_10  VSS sky130_fd_pr__res_high_po w=2.85 l=215.04
xr3b  b_10  b_11  VSS sky130_fd_pr__res_high_po w=2.85 l=215.04
xr3c  b_11  E2    VSS sky130_fd_pr__res_high_po w=2.85 l=215.04

* ------------------------------------------------------------------------------
* PTAT taps
* ------------------------------------------------------------------------------
xptat VDD VSS SBT SBB SB SAR SA P4 P3 P2 P1 P0 bgr_ptat

* ------------------------------------------------------------------------------
* Layout dummies, every terminal on VSS
* ------------------------------------------------------------------------------
* The ring of 24 pnps around the array and two resistor segments at each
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
xqd17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xrd1  VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xrd2  VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xrd3  VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xrd4  VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=174.2
xrud1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5.47
xrud2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5.47
xrud3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5.47
xrud4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5.47

.ends bgr_core
