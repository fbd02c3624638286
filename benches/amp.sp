bgr_amp testbench, core loop and Kelvin buffer
* ------------------------------------------------------------------------------
* amp.sp   error amplifier in both of its loops
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
.param cc_core=0.45 rz_core=1 cc_buf=4 rz_buf=1 sink_buf=6 cn_buf=2

* each amplifier has a supply source of its own for its current
vdd   vdd  0 dc {vdd} ac 0
vddc  vddc 0 dc {vdd} ac 0
vddb  vddb 0 dc {vdd} ac 0
ven   en   0 dc {vdd} pulse(0 {vdd} 1u 100n 100n 1 2)

* bias generator stand-in, 0.5 uA sourced from VDD into each IB pin
iref  pref 0 0.5u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibc ibc  pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibb ibb  pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Core loop
* ------------------------------------------------------------------------------
xcore vddc 0 en ibc sa sb voc bgr_amp cc={cc_core} rz={rz_core}

* loop probe, voltage and current injection
vpc   voc vo 0 ac 0
iic   0 voc 0 ac 0

xrat  vo sa 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xrab  sa ea 0 sky130_fd_pr__res_high_po w=0.35 l=43.1
xq1   0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xrbt  vo sb 0 sky130_fd_pr__res_high_po w=0.35 l=190.9
xrbb  sb eb 0 sky130_fd_pr__res_high_po w=0.35 l=66.7
xq2a  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xrstr vo 0 0 sky130_fd_pr__res_high_po w=0.35 l=1322.5
* wiring on VO
cw_vo vo 0 0.5p

* The core has a zero-current state. This pulse stands in for the start-up
* circuit of the macro.
ikick 0 vo dc 0 pulse(0 4u 1.2u 10n 10n 1u 100)

* ------------------------------------------------------------------------------
* Kelvin buffer
* ------------------------------------------------------------------------------
vtap  vtaps 0 1.165
xrtap vtaps vtap 0 sky130_fd_pr__res_high_po w=0.35 l=551
xctap vtap 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

xbuf  vddb 0 en ibb vtap inn vrefc bgr_amp cc={cc_buf} rz={rz_buf} sink={sink_buf} cn={cn_buf}

vpb   vrefc vref 0 ac 0
iib   0 vrefc 0 ac 0

* routing to the load and back
xrrt  vref vload 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
cw_rt vref 0 0.5p
xcld  vload 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrsn  vload sense 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
cw_sn sense 0 8p

* divider tap at 0.97 and the transmission-gate tree
xrdt  sense tap 0 sky130_fd_pr__res_high_po w=0.35 l=38.7
xrdb  tap 0 0 sky130_fd_pr__res_high_po w=0.35 l=1282.8
xrtg  tap inn 0 sky130_fd_pr__res_high_po w=0.35 l=32.1
cw_tg inn 0 0.2p

.nodeset v(vo)=1.24 v(voc)=1.24 v(sa)=0.8 v(sb)=0.8 v(vref)=1.2 v(vrefc)=1.2 v(inn)=1.165

.control
set num_threads=1
save vo voc sa sb vref vrefc vload inn vpc#branch vpb#branch vddc#branch vddb#branch

* ------------------------------------------------------------------------------
* Loop gain, voltage then current injection
* ------------------------------------------------------------------------------
alter vpc acmag=1
alter vpb acmag=1
ac dec 20 10 1g
alter vpc acmag=0
alter vpb acmag=0
alter iic acmag=1
alter iib acmag=1
ac dec 20 10 1g
let tvc = -ac1.v(voc)/ac1.v(vo)
let tic = (1-vpc#branch)/vpc#branch
let tcore = (tvc*tic-1)/(tvc+tic+2)
let tvb = -ac1.v(vrefc)/ac1.v(vref)
let tib = (1-vpb#branch)/vpb#branch
let tbuf = (tvb*tib-1)/(tvb+tib+2)
let core_db = db(tcore)
let core_ph = 180+cph(tcore)*180/pi
let buf_db = db(tbuf)
let buf_ph = 180+cph(tbuf)*180/pi
meas ac core_ugf_hz when core_db=0 fall=1
meas ac core_pm_deg find core_ph at=core_ugf_hz
meas ac core_dc_db find core_db at=10
meas ac buf_ugf_hz when buf_db=0 fall=1
meas ac buf_pm_deg find buf_ph at=buf_ugf_hz
meas ac buf_dc_db find buf_db at=10

* ------------------------------------------------------------------------------
* Supply rejection
* ------------------------------------------------------------------------------
alter iic acmag=0
alter iib acmag=0
alter vdd acmag=1
alter vddc acmag=1
alter vddb acmag=1
ac dec 20 10 10meg
let buf_rej = -db(v(vref))
let core_rej = -db(v(vo))
meas ac psrr_1k_db find buf_rej at=1k
meas ac psrr_1m_db find buf_rej at=1meg
meas ac vo_psrr_1k_db find core_rej at=1k
meas ac vo_psrr_1m_db find core_rej at=1meg

* ------------------------------------------------------------------------------
* Start-up and idle current
* ------------------------------------------------------------------------------
tran 10n 40u
meas tran vo_v avg v(vo) from=36u to=40u
meas tran vref_v avg v(vref) from=36u to=40u
let icore = -vddc#branch
let ibuf = -vddb#branch
meas tran idd_off_a avg icore from=0.2u to=0.9u
meas tran idd_core_a avg icore from=36u to=40u
meas tran idd_buf_a avg ibuf from=36u to=40u
let vo_err = abs(v(vo)/vo_v-1)
let vref_err = abs(v(vref)/vref_v-1)
meas tran core_t_s when vo_err=1m cross=last
meas tran buf_t_s when vref_err=1m cross=last
let core_settle_us = (core_t_s-1u)*1e6
let buf_settle_us = (buf_t_s-1u)*1e6
let idd_off = idd_off_a*1e9
let idd_core = idd_core_a*1e6
let idd_buf = idd_buf_a*1e6
echo "core_settle_us = $&core_settle_us"
echo "buf_settle_us = $&buf_settle_us"
echo "idd_off_na = $&idd_off"
echo "idd_ua = $&idd_core"
echo "idd_buf_ua = $&idd_buf"
.endc
.end
