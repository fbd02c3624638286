bgr_analog start-up on EN at full supply
* ------------------------------------------------------------------------------
* enstart.sp   EN rising with VDD present, and a short EN low pulse
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply, EN sequence, macro and load
* ------------------------------------------------------------------------------
* EN rises at 20 us, drops for 2 us at 150 us and rises again.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
ven  en_s 0 pwl(0 0 20u 0 20.005u {vdd} 150u {vdd} 150.005u 0 152u 0 152.005u {vdd})
ren  en_s en_a 1k
xen  en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* the macro's own supply current, apart from the fixture's drivers
vidd vdd vdd_dut 0
xdut vdd_dut 0 en sense vref core_ok hot17 hot52
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_analog
xfix vdd vref sense load
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_fixture
ccok core_ok 0 2f
ch17 hot17 0 2f
ch52 hot52 0 2f

.control
set num_threads=1
save load core_ok vdd vidd#branch
* The CORE_OK latch needs a short step. With 200 ns it hopped between its two
* states once a step after the EN low pulse at tt, which 20 ns does not show.
tran 20n 300u 0 20n

* ------------------------------------------------------------------------------
* Settling 60 us after each EN edge, highest VREF after each
* ------------------------------------------------------------------------------
meas tran vfinal1 avg v(load) from=130u to=148u
meas tran vfinal2 avg v(load) from=280u to=300u
meas tran vat1 find v(load) at=80u
meas tran vat2 find v(load) at=212u
meas tran vmax1 max v(load) from=20u to=148u
meas tran vmax2 max v(load) from=150u to=300u
let settle1 = abs(vat1-vfinal1)/vfinal1*100
let settle2 = abs(vat2-vfinal2)/vfinal2*100
let over1 = (vmax1-vfinal1)/vfinal1*100
let over2 = (vmax2-vfinal2)/vfinal2*100
echo "settle_err_pct = $&settle1"
echo "settle_err_pct = $&settle2"
if over1 < 0
  let over1 = 0
end
echo "overshoot_pct = $&over1"
if over2 < 0
  let over2 = 0
end
echo "overshoot_pct = $&over2"
* shutdown current while EN is low, before the first edge
meas tran idd_off avg vidd#branch from=5u to=19u
let shutdown_na = idd_off*1e9
echo "shutdown_na = $&shutdown_na"

let vhalf = v(vdd)[length(v(vdd))-1]/2
* rising crossings of half VDD, after each EN rise
let okhigh = v(core_ok) gt vhalf
let npts = length(okhigh)
let okrise = okhigh[1,npts-1] - okhigh[0,npts-2]
let okrise = (okrise + abs(okrise))/2
let oktime = time[1,npts-1]
let inwin = (oktime gt 20e-6) * (oktime lt 150e-6)
let rises1 = mean(okrise*inwin)*length(okrise)
let inwin = oktime gt 150e-6
let rises2 = mean(okrise*inwin)*length(okrise)
echo "core_ok_rises = $&rises1"
echo "core_ok_rises = $&rises2"

meas tran core_ok_s when v(core_ok)=$&vhalf rise=1
let core_ok_us = core_ok_s*1e6-20
echo "core_ok_us = $&core_ok_us"
.endc
.end
