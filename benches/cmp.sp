bgr_cmp trip points, hysteresis and delay
* ------------------------------------------------------------------------------
* cmp.sp   comparator trip points, hysteresis, delay, current
* ------------------------------------------------------------------------------
* Three comparators at input common modes of 0.55, 0.70 and 0.85 V see the
* same slow triangle on INP (-10 to +10 mV about INN in 1 ms and back), then a
* +-10 mV step for the delay. A fourth one is disabled.

.param vdd=1.8
.param rdiv=300k
.param rvbe=10k

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
ven   en  0 {vdd}

* IB is fed by a PMOS mirror so that a disabled comparator sees a real source
iref  pref 0 0.5u
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib1 ib1  pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2 ib2  pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib3 ib3  pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib4 ib4  pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Input stimulus
* ------------------------------------------------------------------------------
vcm1  n1s 0 0.55
vcm2  n2s 0 0.70
vcm3  n3s 0 0.85
vtri1 p1s n1s pwl(0 -10m 1m 10m 2m -10m 2.05m -10m 2.05001m 10m 2.15m 10m 2.15001m -10m 2.25m -10m)
vtri2 p2s n2s pwl(0 -10m 1m 10m 2m -10m 2.05m -10m 2.05001m 10m 2.15m 10m 2.15001m -10m 2.25m -10m)
vtri3 p3s n3s pwl(0 -10m 1m 10m 2m -10m 2.05m -10m 2.05001m 10m 2.15m 10m 2.15001m -10m 2.25m -10m)
vpoff p4s n2s 10m

rn1 n1s n1 {rvbe}
rn2 n2s n2 {rvbe}
rn3 n3s n3 {rvbe}
rn4 n2s n4 {rvbe}
rp1 p1s p1 {rdiv}
rp2 p2s p2 {rdiv}
rp3 p3s p3 {rdiv}
rp4 p4s p4 {rdiv}

* ------------------------------------------------------------------------------
* Comparators, each on its own supply ammeter, each driving a buf_1
* ------------------------------------------------------------------------------
vdd1 vdd vd1 0
vdd2 vdd vd2 0
vdd3 vdd vd3 0
vdd4 vdd vd4 0

xdut1 vd1 0 en ib1 p1 n1 out1 bgr_cmp
xdut2 vd2 0 en ib2 p2 n2 out2 bgr_cmp
xdut3 vd3 0 en ib3 p3 n3 out3 bgr_cmp
xdut4 vd4 0 0  ib4 p4 n4 out4 bgr_cmp

xbuf1 out1 0 0 vdd vdd bo1 sky130_fd_sc_hd__buf_1
xbuf2 out2 0 0 vdd vdd bo2 sky130_fd_sc_hd__buf_1
xbuf3 out3 0 0 vdd vdd bo3 sky130_fd_sc_hd__buf_1
xbuf4 out4 0 0 vdd vdd bo4 sky130_fd_sc_hd__buf_1

.save v(vdd) v(out1) v(out2) v(out3) v(out4) i(vdd1) i(vdd2) i(vdd3) i(vdd4)

.control
set num_threads=1
tran 0.2u 2.25m 0 1u
let vh = v(vdd)[0]/2

* trip points from the known triangle, in mV of INP - INN
foreach k 1 2 3
  meas tran tr when v(out{$k})=$&vh rise=1
  meas tran tf when v(out{$k})=$&vh fall=1
  let rise_mv = -10 + 20*tr/1m
  let fall_mv = 10 - 20*(tf - 1m)/1m
  let hyst = rise_mv - fall_mv
  let offs = (rise_mv + fall_mv)/2
  let vcm = 0.4 + 0.15*$k
  echo "vcm_v = $&vcm"
  echo "trip_rise_mv = $&rise_mv"
  echo "trip_fall_mv = $&fall_mv"
  echo "hyst_mv = $&hyst"
  echo "offset_mv = $&offs"

* edges during the triangle, two means no chatter
  let st = v(out{$k}) gt vh
  let edges = 0
  let j = 1
  dowhile time[j] < 2m
    let edges = edges + abs(st[j] - st[j-1])
    let j = j + 1
  end
  echo "edges = $&edges"

* delay after the +-10 mV steps
  meas tran dr when v(out{$k})=$&vh rise=1 from=2.05m
  meas tran df when v(out{$k})=$&vh fall=1 from=2.15m
  let dr_us = (dr - 2.05m)/1u
  let df_us = (df - 2.15m)/1u
  echo "delay_rise_us = $&dr_us"
  echo "delay_fall_us = $&df_us"

  meas tran iavg avg i(vdd{$k}) from=50u to=350u
  let idd = iavg/1u
  let itot = idd + 0.5
  echo "idd_ua = $&idd"
  echo "itot_ua = $&itot"
end

* disabled comparator with INP above INN
meas tran ioff avg i(vdd4) from=1.5m to=2m
meas tran voff max v(out4) from=1m to=2.25m
let ioff_na = ioff/1n
echo "idd_off_na = $&ioff_na"
echo "out_off_v = $&voff"
.endc
.end
