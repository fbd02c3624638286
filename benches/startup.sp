bgr_startup bias, kick and CORE_OK with the core loop
* ------------------------------------------------------------------------------
* startup.sp   start-up of the core loop, bias and CORE_OK
* ------------------------------------------------------------------------------
* Fixture a has EN tied to VDD and a 10 us supply ramp. Fixture b gets the same
* ramp and EN rises at 40 us. Each has the core amplifier and the core divider
* with its pnp devices. Each bgr_startup has a supply source of its own, and the
* bias and kick currents are read from the drain currents of the mirrors.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup  vs  0 pwl(0 0 10u {vdd})
rsup  vs  vdd 1
vsua  vsa 0 pwl(0 0 10u {vdd})
rsua  vsa sua 1
vsub  vsb 0 pwl(0 0 10u {vdd})
rsub  vsb sub 1
venb  enb 0 pwl(0 0 40u 0 40.1u {vdd})

* ------------------------------------------------------------------------------
* Fixture a
* ------------------------------------------------------------------------------
xsua  sua 0 vdd voa saa sba oka ibaa da2 da3 da4 bea bgr_startup
xbufa oka 0 0 vdd vdd boa sky130_fd_sc_hd__buf_1

xampa vdd 0 vdd ibaa saa sba voa bgr_coreamp cc=3 rz=1
xda2  da2 da2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xda3  da3 da3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xda4  da4 da4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xraat voa saa 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xraab saa eaa 0 sky130_fd_pr__res_high_po w=0.35 l=43.1
xrabt voa sba 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xrabb sba eba 0 sky130_fd_pr__res_high_po w=0.35 l=66.7
xrast voa 0   0 sky130_fd_pr__res_high_po w=0.35 l=1205
xqa1  0 0 eaa sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2a 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2b 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2c 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2d 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2e 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2f 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2g 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
xqa2h 0 0 eba sky130_fd_pr__pnp_05v5_W3p40L3p40
* VO routing estimate
cw_voa voa 0 0.5p

* ------------------------------------------------------------------------------
* Fixture b
* ------------------------------------------------------------------------------
xsub  sub 0 enb vob sab sbb okb ibb1 ibb2 ibb3 ibb4 beb bgr_startup
xbufb okb 0 0 vdd vdd bob sky130_fd_sc_hd__buf_1

xampb vdd 0 enb ibb1 sab sbb vob bgr_coreamp cc=3 rz=1
xdb2  ibb2 ibb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdb3  ibb3 ibb3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb4  ibb4 ibb4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrbat vob sab 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xrbab sab eab 0 sky130_fd_pr__res_high_po w=0.35 l=43.1
xrbbt vob sbb 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xrbbb sbb ebb 0 sky130_fd_pr__res_high_po w=0.35 l=66.7
xrbst vob 0   0 sky130_fd_pr__res_high_po w=0.35 l=1205
xqb1  0 0 eab sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2a 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2b 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2c 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2d 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2e 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2f 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2g 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2h 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
* VO routing estimate
cw_vob vob 0 0.5p

.save v(vdd) v(voa) v(oka) v(vob) v(okb) v(xsua.vh) v(saa) v(sba)
.save i(vsua) i(vsub) @m.xsua.xks.msky130_fd_pr__pfet_01v8[id]
.save @m.xsua.xoa1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsua.xoa2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsua.xoc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsua.xoc2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 20n 120u 0 50n
let vh = v(vdd)[length(v(vdd))-1]/2

* ramp with EN tied to VDD
meas tran tok when v(oka)=$&vh rise=1
let core_ok_us = tok/1u
echo "core_ok_us = $&core_ok_us"
meas tran okmin min v(oka) from=60u to=120u
echo "core_ok_min_v = $&okmin"
meas tran okearly max v(oka) from=0 to=6u
echo "core_ok_early_v = $&okearly"
meas tran vofin avg v(voa) from=110u to=120u
meas tran vo70 find v(voa) at=70u
meas tran vomax max v(voa)
let settle = abs(vo70/vofin - 1)*100
let over = (vomax/vofin - 1)*100
echo "vo_v = $&vofin"
echo "vo_settle_err_pct = $&settle"
echo "vo_overshoot_pct = $&over"
meas tran trel when v(xsua.vh)=$&vh rise=1
meas tran vorel find v(voa) at=trel
echo "vo_release_v = $&vorel"
let ik = abs(@m.xsua.xks.msky130_fd_pr__pfet_01v8[id])
meas tran ikon max ik from=1u to=trel
meas tran ikoff avg ik from=80u to=120u
let kick_ua = ikon/1u
let kick_off_na = ikoff/1n
echo "kick_ua = $&kick_ua"
echo "kick_off_na = $&kick_off_na"

* bias outputs and own current, settled
let ia1 = abs(@m.xsua.xoa1.msky130_fd_pr__pfet_01v8_lvt[id])
let ia2 = abs(@m.xsua.xoa2.msky130_fd_pr__pfet_01v8_lvt[id])
let ic1 = abs(@m.xsua.xoc1.msky130_fd_pr__pfet_01v8_lvt[id])
let ic2 = abs(@m.xsua.xoc2.msky130_fd_pr__pfet_01v8_lvt[id])
let isup = -i(vsua)
meas tran i1 avg ia1 from=80u to=120u
meas tran i2 avg ia2 from=80u to=120u
meas tran i3 avg ic1 from=80u to=120u
meas tran i4 avg ic2 from=80u to=120u
meas tran isu avg isup from=80u to=120u
let ib1 = i1/1u
let ib2 = i2/1u
let ib3 = i3/1u
let ib4 = i4/1u
let idd = (isu - i1 - i2 - i3 - i4)/1u
echo "ib_ua = $&ib1"
echo "ib_ua = $&ib2"
echo "ib_ua = $&ib3"
echo "ib_ua = $&ib4"
echo "idd_ua = $&idd"

* EN rising at 40 us with VDD present
let isupb = -i(vsub)
meas tran ioff avg isupb from=25u to=39u
let idd_off_na = ioff/1n
echo "idd_off_na = $&idd_off_na"
meas tran okoff max v(okb) from=15u to=39u
echo "core_ok_off_v = $&okoff"
meas tran tokb when v(okb)=$&vh rise=1
let core_ok_en_us = (tokb - 40u)/1u
echo "core_ok_en_us = $&core_ok_en_us"
meas tran vobfin avg v(vob) from=110u to=120u
meas tran vobmax max v(vob) from=40u to=120u
let over_en = (vobmax/vobfin - 1)*100
echo "vo_overshoot_en_pct = $&over_en"
.endc
.end
