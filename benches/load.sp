bgr_analog load regulation and load steps
* ------------------------------------------------------------------------------
* load.sp   VREF against a DC load and 10 uA load steps
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12 iload=0

* ------------------------------------------------------------------------------
* Supply, macro and load
* ------------------------------------------------------------------------------
* The load current is drawn at the MIM, where an ADC samples. It steps from
* 0 to 10 uA at 100 us and back at 200 us, with 100 ns edges.
vvdd vdd_s 0 {vdd}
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

iload load 0 dc {iload} pwl(0 {iload} 100u {iload} 100.1u {iload+10u} 200u {iload+10u} 200.1u {iload})

.control
set num_threads=1
optran 1 1 1 100n 100u 0
save load

* ------------------------------------------------------------------------------
* DC regulation, sourcing and sinking
* ------------------------------------------------------------------------------
* Sinking stops short of the buffer's 6 uA output sink.
* Each op makes a plot of its own, so the readings are kept as variables.
op
let vread = v(load)
set vnone = $&vread
alterparam iload = 10u
reset
op
let vread = v(load)
set vsource = $&vread
alterparam iload = -4u
reset
op
let vread = v(load)
set vsink = $&vread
let source_uv_per_ua = ($vnone - $vsource)/10*1e6
let sink_uv_per_ua = ($vsink - $vnone)/4*1e6
echo "load_reg_source_uv_per_ua = $&source_uv_per_ua"
echo "load_reg_sink_uv_per_ua = $&sink_uv_per_ua"

* ------------------------------------------------------------------------------
* Load steps of 10 uA, excursion and 0.1% settling
* ------------------------------------------------------------------------------
alterparam iload = 0
reset
tran 10n 300u 0 50n
foreach edge 1 2
  if $edge = 1
    let t0 = 100e-6
  end
  if $edge = 2
    let t0 = 200e-6
  end
  let tpre = t0-20e-6
  let tset = t0+70e-6
  let tend = t0+99e-6
  meas tran vafter avg v(load) from=$&tset to=$&tend
  let dev = abs(v(load)-vafter)
  meas tran excursion max dev from=$&t0 to=$&tend
  let band = vafter*1e-3
  meas tran tlast when dev=$&band cross=LAST from=$&t0 to=$&tend
  let excursion_mv = excursion*1e3
  let settle_us = (tlast-t0)*1e6
  echo "load_step_mv = $&excursion_mv"
  echo "load_settle_us = $&settle_us"
end
wrdata loadstep.txt v(load)
.endc
.end
