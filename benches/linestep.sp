bgr_analog supply steps across the range
* ------------------------------------------------------------------------------
* linestep.sp   VREF after VDD steps of 1 us
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply, macro and load
* ------------------------------------------------------------------------------
* 1.8 V to 1.62 V at 100 us, to 1.98 V at 250 us and back to 1.62 V at
* 400 us, each in 1 us, whatever the corner's own supply.
vvdd vdd_s 0 pwl(0 1.8 100u 1.8 101u 1.62 250u 1.62 251u 1.98 400u 1.98 401u 1.62)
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
optran 1 1 1 100n 100u 0
save load vdd xdut.vo xdut.vtap xdut.xabuf.vbc xdut.xabuf.yr xdut.xabuf.xr
tran 20n 550u 0 100n

* ------------------------------------------------------------------------------
* Excursion and 0.1% settling after each step
* ------------------------------------------------------------------------------
foreach step 1 2 3
  if $step = 1
    let t0 = 100e-6
  end
  if $step = 2
    let t0 = 250e-6
  end
  if $step = 3
    let t0 = 400e-6
  end
  let tpre = t0-20e-6
  let tend = t0+149e-6
  let tset = t0+120e-6
  meas tran vbefore avg v(load) from=$&tpre to=$&t0
  meas tran vafter avg v(load) from=$&tset to=$&tend
  let dev = abs(v(load)-vafter)
  meas tran excursion max dev from=$&t0 to=$&tend
  let band = vafter*1e-3
  meas tran tlast when dev=$&band cross=LAST from=$&t0 to=$&tend
  let excursion_mv = excursion*1e3
  let settle_us = (tlast-t0)*1e6
  let shift_mv = (vafter-vbefore)*1e3
  echo "line_step_mv = $&excursion_mv"
  echo "line_settle_us = $&settle_us"
  echo "line_shift_mv = $&shift_mv"
  if $step = 2
    let line_reg = shift_mv*1e3/0.36
    echo "line_reg_uv_per_v = $&line_reg"
  end
end
wrdata linestep.txt v(load) v(vdd) v(xdut.vo) v(xdut.xabuf.vbc) v(xdut.xabuf.yr)
.endc
.end
