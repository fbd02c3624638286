bgr_analog supply ripple from a toggling counter
* ------------------------------------------------------------------------------
* ripple.sp   VREF ripple from kit logic on the shared supply
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Board supply and package
* ------------------------------------------------------------------------------
* Package of one supply pin and one ground pin, with a board capacitor.
vboard board 0 {vdd}
rpkg   board pkg 0.3
lpkg   pkg vddc 3n
cpkg   board 0 100n
xdecap vddc 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ------------------------------------------------------------------------------
* Counter on the shared supply
* ------------------------------------------------------------------------------
* An 8-bit ripple counter clocked at 20 MHz toggles 2 to 9 outputs an edge.
vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_s clk_a 1k
xclk clk_a 0 0 vddc vddc clk_c sky130_fd_sc_hd__clkbuf_4
xff0 clk_c qn0 0 0 vddc vddc q0 sky130_fd_sc_hd__dfxtp_1
xinv0 q0 0 0 vddc vddc qn0 sky130_fd_sc_hd__inv_4
cw_q0 qn0 0 20f
xff1 qn0 qn1 0 0 vddc vddc q1 sky130_fd_sc_hd__dfxtp_1
xinv1 q1 0 0 vddc vddc qn1 sky130_fd_sc_hd__inv_4
cw_q1 qn1 0 20f
xff2 qn1 qn2 0 0 vddc vddc q2 sky130_fd_sc_hd__dfxtp_1
xinv2 q2 0 0 vddc vddc qn2 sky130_fd_sc_hd__inv_4
cw_q2 qn2 0 20f
xff3 qn2 qn3 0 0 vddc vddc q3 sky130_fd_sc_hd__dfxtp_1
xinv3 q3 0 0 vddc vddc qn3 sky130_fd_sc_hd__inv_4
cw_q3 qn3 0 20f
xff4 qn3 qn4 0 0 vddc vddc q4 sky130_fd_sc_hd__dfxtp_1
xinv4 q4 0 0 vddc vddc qn4 sky130_fd_sc_hd__inv_4
cw_q4 qn4 0 20f
xff5 qn4 qn5 0 0 vddc vddc q5 sky130_fd_sc_hd__dfxtp_1
xinv5 q5 0 0 vddc vddc qn5 sky130_fd_sc_hd__inv_4
cw_q5 qn5 0 20f
xff6 qn5 qn6 0 0 vddc vddc q6 sky130_fd_sc_hd__dfxtp_1
xinv6 q6 0 0 vddc vddc qn6 sky130_fd_sc_hd__inv_4
cw_q6 qn6 0 20f
xff7 qn6 qn7 0 0 vddc vddc q7 sky130_fd_sc_hd__dfxtp_1
xinv7 q7 0 0 vddc vddc qn7 sky130_fd_sc_hd__inv_4
cw_q7 qn7 0 20f

* ------------------------------------------------------------------------------
* Macro, enable and load
* ------------------------------------------------------------------------------
ren  vddc en_a 10k
xen  en_a 0 0 vddc vddc en sky130_fd_sc_hd__buf_1
xdut vddc 0 en sense vref core_ok hot17 hot52
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_analog
xfix vddc vref sense load
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_fixture
ccok core_ok 0 2f
ch17 hot17 0 2f
ch52 hot52 0 2f

.control
set num_threads=1
save load vddc
tran 0.1n 1.5u 0 0.5n

* ------------------------------------------------------------------------------
* Ripple after the counter has run for 0.5 us
* ------------------------------------------------------------------------------
meas tran vmax max v(load) from=0.5u to=1.5u
meas tran vmin min v(load) from=0.5u to=1.5u
meas tran smax max v(vddc) from=0.5u to=1.5u
meas tran smin min v(vddc) from=0.5u to=1.5u
let ripple = (vmax-vmin)*1e6
let supply_ripple = (smax-smin)*1e3
echo "ripple_uv = $&ripple"
echo "supply_ripple_mv = $&supply_ripple"
.endc
.end
