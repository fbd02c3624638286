* ------------------------------------------------------------------------------
* bgr_amp.spice   two-stage error amplifier
* ------------------------------------------------------------------------------
* cc is the compensation capacitor in pF and rz its series resistor in kOhm
* (1.2 kOhm at least). Both return from OUT into the source of the right load
* cascode (xr). sink is the output bias sink in uA, cb the cascode gate filter
* capacitor in pF.

.subckt bgr_amp VDD VSS EN IB INP INN OUT cc=1 rz=1 sink=0.5 cb=5

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* minimum inverter and switches
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input is cut off while disabled, so IB draws nothing
xbsw IB EN nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbclr nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output gate to VDD and OUT to VSS while disabled
* xgoff is long because at minimum length it leaks 2 nA into yr at fs and
* 85 C, which the input pair balances with an offset.
xgoff yr EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoclr OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start the cascode gate from VSS. Its filter is slow, and coming down from
* VDD would leave the first stage without current for several microseconds.
xcbsw rbt enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbclr vbc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Bias mirror, 0.5 uA units
* ------------------------------------------------------------------------------
* wide and long for weak inversion, so the tail keeps headroom at 0.6 V input
xbd   nb   nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcsnk vbc  nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink scales with the sink parameter for the buffer pull-down
xosnk OUT  nb VSS VSS sky130_fd_pr__nfet_01v8 w={10*sink} l=2 nf=1 ad={2.9*sink} as={2.9*sink} pd={20*sink+0.58} ps={20*sink+0.58}

* cascode gate, a replica cascode below 360 kOhm holds the loads 0.09 V above triode
xrcb rbt cb VSS sky130_fd_pr__res_high_po w=0.35 l=396
xcbd vbc vbc cb cb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Hold the cascode gates to VSS above about 100 kHz. Tracking VDD there would
* drive supply ripple through xr and cc into the output gate.
xcbc vbc VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cb*500)} l={sqrt(cb*500)}

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* input pair, 64 um2 each for offset and long for gain
xinl yl INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinr yr INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cascodes sit in wells of their own tied to the source. With the well on
* VDD the body effect would carry supply ripple to xr and through cc to OUT.
xcasl yl vbc xl xl sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasr yr vbc xr xr sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror, 180 kOhm degeneration cuts the load share of the offset
xldl xl yl sl VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xldr xr yl sr VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdl VDD sl VSS sky130_fd_pr__res_high_po w=0.35 l=197.5
xrdr VDD sr VSS sky130_fd_pr__res_high_po w=0.35 l=197.5

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
* Long for a low drain conductance, which sets the low-frequency supply
* rejection of VO. Runs near the load gate voltage at the core current.
xout OUT yr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

xcc  OUT cz sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc*500)} l={sqrt(cc*500)}
xrz  cz xr VSS sky130_fd_pr__res_high_po w=0.35 l={max((rz*1000-683)*0.35/317.4-0.247,0.5)}

.ends bgr_amp
