bgr_analog output noise of member 1 for the current trade
* ------------------------------------------------------------------------------
* noise_trade.sp   VREF noise and supply current, member 1
* ------------------------------------------------------------------------------
* The deck runs .noise with the default sparse solver, because KLU breaks the
* noise analysis in this ngspice.
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply, enable, macro and load
* ------------------------------------------------------------------------------
vvdd vdd 0 dc {vdd} ac 1
ren  vdd en_a 10k
xen  en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xdut vdd 0 en sense vref core_ok hot17 hot52
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_analog
xfix vdd vref sense load
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_fixture
ccok core_ok 0 2f
ch17 hot17 0 2f
ch52 hot52 0 2f

.control
set num_threads=1
set filetype=ascii
* transient fallback of the operating point, as in the supply rejection deck
optran 1 1 1 100n 100u 0

* ------------------------------------------------------------------------------
* Operating point and supply current
* ------------------------------------------------------------------------------
op
let vref_op = v(load)
let idd = -i(vvdd) * 1e6
let vo_op = v(xdut.vo)
echo "vref_op_v = $&vref_op"
echo "vo_op_v = $&vo_op"
echo "idd_ua = $&idd"

* ------------------------------------------------------------------------------
* Member 1 noise
* ------------------------------------------------------------------------------
noise v(load) vvdd dec 5 0.1 100k 1
setplot noise1
wrdata spectrum_m1.txt onoise_spectrum
write contributions_m1.txt
.endc
.end
