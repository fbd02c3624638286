bgr_analog loop gain of both amplifier loops
* ------------------------------------------------------------------------------
* loop.sp   phase margin of the core loop and the Kelvin buffer
* ------------------------------------------------------------------------------
* The blocks of bgr_analog are placed one by one so that each amplifier output
* can carry a Tian probe, a voltage and a current injection at the break. The
* loops are broken one at a time, in four ac runs.
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
ren  vdd en_a 10k
xen  en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Blocks of bgr_analog with the probes
* ------------------------------------------------------------------------------
xcore vdd 0 vo sa sb va p4 p3 p2 p1 p0 bgr_core
xstr vdd 0 vo sense bufen vtap vfb vth17 vth52
+ l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_strings
xacore vdd 0 en iba1 sa sb voc bgr_coreamp cc=3 rz=1
vpc voc vo 0 ac 0
iic 0 voc 0 ac 0
xabuf vdd 0 bufen iba2 vtap vfb vrefc bgr_amp cc=4 rz=1 sink=6 cn=2
vpb vrefc vref 0 ac 0
iib 0 vrefc 0 ac 0
xc17 vdd 0 en ibc1 vth17 va hot17 bgr_cmp
xc52 vdd 0 en ibc2 vth52 va hot52 bgr_cmp
xsu vdd 0 en vo sa sb core_ok iba1 iba2 ibc1 ibc2 bufen bgr_startup
cw_vo vo 0 150f
cw_sb sb 0 30f
cw_sa sa 0 30f
cw_va va 0 40f
cw_vref vref 0 100f
cw_bias1 iba1 0 20f
cw_bias2 iba2 0 20f
ccok core_ok 0 2f
ch17 hot17 0 2f
ch52 hot52 0 2f

xfix vdd vref sense load
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_fixture

.control
set num_threads=1
* Gmin and source stepping fail on this macro, and the default 10 us
* transient fallback ends before CORE_OK and the VTAP filter have settled.
optran 1 1 1 100n 100u 0
save vo voc vref vrefc load vpc#branch vpb#branch

op
let vref_op = v(load)
echo "vref_op_v = $&vref_op"

* ------------------------------------------------------------------------------
* Core loop, voltage then current injection
* ------------------------------------------------------------------------------
* Each run drives one probe only. The other loop's probe stays a short and an
* open, so that loop is closed and its source adds nothing to the reading.
alter vpc acmag=1
ac dec 20 10 100meg
alter vpc acmag=0
alter iic acmag=1
ac dec 20 10 100meg
alter iic acmag=0

* ------------------------------------------------------------------------------
* Buffer loop, voltage then current injection
* ------------------------------------------------------------------------------
alter vpb acmag=1
ac dec 20 10 100meg
alter vpb acmag=0
alter iib acmag=1
ac dec 20 10 100meg
alter iib acmag=0

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
let tvc = -ac1.v(voc)/ac1.v(vo)
let tic = (1-ac2.vpc#branch)/ac2.vpc#branch
let tcore = (tvc*tic-1)/(tvc+tic+2)
let tvb = -ac3.v(vrefc)/ac3.v(vref)
let tib = (1-ac4.vpb#branch)/ac4.vpb#branch
let tbuf = (tvb*tib-1)/(tvb+tib+2)
let core_db = db(tcore)
let core_ph = 180+cph(tcore)*180/pi
let buf_db = db(tbuf)
let buf_ph = 180+cph(tbuf)*180/pi
meas ac core_ugf_hz when core_db=0 fall=1
meas ac core_pm find core_ph at=core_ugf_hz
meas ac core_dc_db find core_db at=10
meas ac buf_ugf_hz when buf_db=0 fall=1
meas ac buf_pm find buf_ph at=buf_ugf_hz
meas ac buf_dc_db find buf_db at=10
echo "pm_deg = $&core_pm"
echo "pm_deg = $&buf_pm"
.endc
.end
