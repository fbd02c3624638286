bgr_analog start-up on a 1 ms supply ramp
* ------------------------------------------------------------------------------
* slowramp.sp   self-biased start-up on a slow supply
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply ramp, enable tied high, macro and load
* ------------------------------------------------------------------------------
vvdd vdd_s 0 pwl(0 0 1m {vdd})
rvdd vdd_s vdd 1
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
save load core_ok vdd
tran 200n 1.2m 0 1u
wrdata slowramp.txt v(load) v(vdd) v(core_ok)

* ------------------------------------------------------------------------------
* Error at the end of the ramp and the highest VREF on the way
* ------------------------------------------------------------------------------
meas tran vfinal avg v(load) from=1.15m to=1.2m
meas tran vend find v(load) at=1m
meas tran vmax max v(load) from=0 to=1.2m
let settle_err = abs(vend-vfinal)/vfinal*100
let overshoot = (vmax-vfinal)/vfinal*100
echo "settle_err_pct = $&settle_err"
if overshoot < 0
  let overshoot = 0
end
echo "overshoot_pct = $&overshoot"
let vhalf = v(vdd)[length(v(vdd))-1]/2
* rising crossings of half VDD
let okhigh = v(core_ok) gt vhalf
let npts = length(okhigh)
let okrise = okhigh[1,npts-1] - okhigh[0,npts-2]
let okrise = (okrise + abs(okrise))/2
let oktime = time[1,npts-1]
let rises = mean(okrise)*length(okrise)
echo "core_ok_rises = $&rises"

meas tran core_ok_s when v(core_ok)=$&vhalf rise=1
let core_ok_us = core_ok_s*1e6
echo "core_ok_us = $&core_ok_us"
.endc
.end
