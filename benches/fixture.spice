* ------------------------------------------------------------------------------
* fixture.spice   select drivers and load of bgr_analog
* ------------------------------------------------------------------------------
* Every select pin is driven through 1 kOhm and a kit buffer from a source set
* by the global parameters pcode, lcode and fcode.

.subckt bgr_fixture VDD VREF SENSE LOAD
+ P4 P3 P2 P1 P0 L6 L5 L4 L3 L2 L1 L0 F4 F3 F2 F1 F0

* ------------------------------------------------------------------------------
* Select drivers
* ------------------------------------------------------------------------------
vp4 p4_s 0 {vdd*(floor(pcode/16)-2*floor(pcode/32))}
vp3 p3_s 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}
vp2 p2_s 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vp1 p1_s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vp0 p0_s 0 {vdd*(pcode-2*floor(pcode/2))}
vl6 l6_s 0 {vdd*(floor(lcode/64)-2*floor(lcode/128))}
vl5 l5_s 0 {vdd*(floor(lcode/32)-2*floor(lcode/64))}
vl4 l4_s 0 {vdd*(floor(lcode/16)-2*floor(lcode/32))}
vl3 l3_s 0 {vdd*(floor(lcode/8)-2*floor(lcode/16))}
vl2 l2_s 0 {vdd*(floor(lcode/4)-2*floor(lcode/8))}
vl1 l1_s 0 {vdd*(floor(lcode/2)-2*floor(lcode/4))}
vl0 l0_s 0 {vdd*(lcode-2*floor(lcode/2))}
vf4 f4_s 0 {vdd*(floor(fcode/16)-2*floor(fcode/32))}
vf3 f3_s 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}
vf2 f2_s 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf1 f1_s 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf0 f0_s 0 {vdd*(fcode-2*floor(fcode/2))}
rp4 p4_s p4_a 1k
rp3 p3_s p3_a 1k
rp2 p2_s p2_a 1k
rp1 p1_s p1_a 1k
rp0 p0_s p0_a 1k
rl6 l6_s l6_a 1k
rl5 l5_s l5_a 1k
rl4 l4_s l4_a 1k
rl3 l3_s l3_a 1k
rl2 l2_s l2_a 1k
rl1 l1_s l1_a 1k
rl0 l0_s l0_a 1k
rf4 f4_s f4_a 1k
rf3 f3_s f3_a 1k
rf2 f2_s f2_a 1k
rf1 f1_s f1_a 1k
rf0 f0_s f0_a 1k
xbp4 p4_a 0 0 VDD VDD P4 sky130_fd_sc_hd__buf_1
xbp3 p3_a 0 0 VDD VDD P3 sky130_fd_sc_hd__buf_1
xbp2 p2_a 0 0 VDD VDD P2 sky130_fd_sc_hd__buf_1
xbp1 p1_a 0 0 VDD VDD P1 sky130_fd_sc_hd__buf_1
xbp0 p0_a 0 0 VDD VDD P0 sky130_fd_sc_hd__buf_1
xbl6 l6_a 0 0 VDD VDD L6 sky130_fd_sc_hd__buf_1
xbl5 l5_a 0 0 VDD VDD L5 sky130_fd_sc_hd__buf_1
xbl4 l4_a 0 0 VDD VDD L4 sky130_fd_sc_hd__buf_1
xbl3 l3_a 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_1
xbl2 l2_a 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_1
xbl1 l1_a 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_1
xbl0 l0_a 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_1
xbf4 f4_a 0 0 VDD VDD F4 sky130_fd_sc_hd__buf_1
xbf3 f3_a 0 0 VDD VDD F3 sky130_fd_sc_hd__buf_1
xbf2 f2_a 0 0 VDD VDD F2 sky130_fd_sc_hd__buf_1
xbf1 f1_a 0 0 VDD VDD F1 sky130_fd_sc_hd__buf_1
xbf0 f0_a 0 0 VDD VDD F0 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* about 100 Ohm of metal 3 to the 20 pF MIM, and the sense line back
rroute VREF LOAD sky130_fd_pr__res_generic_m3 w=1 l=2000
cw_route VREF 0 0.5p
xcl1 LOAD 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcl2 LOAD 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcl3 LOAD 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcl4 LOAD 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
rsense LOAD SENSE sky130_fd_pr__res_generic_m3 w=1 l=1000
cw_sense SENSE 0 8p

.ends bgr_fixture
