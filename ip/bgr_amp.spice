* ------------------------------------------------------------------------------
* bgr_amp.spice   Kelvin buffer amplifier
* ------------------------------------------------------------------------------
* cc is the compensation capacitor in pF and rz its series resistor in kOhm
* (1.2 kOhm at least). Both return from OUT into the source of the right input
* cascode (nr). sink is the output bias sink in uA, cn the input cascode gate
* capacitor in pF.

.subckt bgr_amp VDD VSS EN IB INP INN OUT cc=4 rz=1 sink=6 cn=2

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

* Cascode gate bias off while disabled. vbc is left floating, since a clamp
* to VSS would draw current from vcn through xcnm and xcbd.
xcbsw rbt enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bias mirror, 0.5 uA units
* ------------------------------------------------------------------------------
* wide and long for weak inversion, so the tail keeps headroom at 0.6 V input
xbd   nb   nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* third unit carries the input cascode gate diode
xtail3 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcsnk vbc  nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink scales with the sink parameter for the buffer pull-down
xosnk OUT  nb VSS VSS sky130_fd_pr__nfet_01v8 w={10*sink} l=2 nf=1 ad={2.9*sink} as={2.9*sink} pd={20*sink+0.58} ps={20*sink+0.58}

* Load cascode gate. A replica cascode below 240 kOhm holds the loads 0.06 V
* above triode when one side carries the whole 1 uA of the pair, as it does
* while VREF is above its level. With 180 kOhm the left load went into triode
* at VDD below about 1.42 V and the buffer held VREF at the supply, and
* 270 kOhm cost 2 dB of rejection at 1 MHz at ff, 1.62 V and 85 C. The
* resistor carries the replica and its copy, 1 uA.
xrcb rbt cb VSS sky130_fd_pr__res_high_po w=0.35 l=264
xcbd vbc vbc cb cb sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Input cascode gate, one diode above the tail. The diode runs at about
* twenty times the current density of the cascodes, so the input devices keep
* drain-source voltage and the gate follows the input common mode, and it is
* short so that yl can fall far enough for the left side to take the whole
* pair current at low VDD.
xcnm vcn vbc cb cb sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcnd vcn vcn tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Park vcn, nl and nr at VSS while disabled. With vcn parked at VDD the
* cascode sources floated near 1.5 V, and the input pair had to pull nr and cc
* down before yr could move, so VREF started late and overshot. VTAP is
* released only after vcn has charged (bgr_strings).
xcnclr vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnlclr nl  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnrclr nr  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Hold vcn to VSS near the crossover. Through the diode it would follow the
* input common mode, move nr with OUT and take part of cc out of the loop.
xcnc vcn VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(cn*500)} l={sqrt(cn*500)}

* No capacitor on vbc. Holding vbc while cb follows VDD would modulate the
* diode current in xcnm and move both input cascodes with supply ripple.

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* input pair, 64 um2 each for offset and long for gain
xinl nl INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinr nr INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input cascodes, long for gain. Their sources carry the compensation, since
* nr follows the input and not VDD.
xncl yl vcn nl VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr yr vcn nr VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Load cascodes sit in wells of their own tied to the source, and are long for
* gain.
xcasl yl vbc xl xl sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasr yr vbc xr xr sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror, 128 um2 each, with 180 kOhm degeneration against its offset share
xldl xl yl sl VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldr xr yl sr VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrdl VDD sl VSS sky130_fd_pr__res_high_po w=0.35 l=197.5
xrdr VDD sr VSS sky130_fd_pr__res_high_po w=0.35 l=197.5

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
* Long for a low drain conductance, which sets the low-frequency supply
* rejection of VREF.
xout OUT yr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Damp the pole pair of the cascode compensation loop near 2 MHz, which left
* a dip in the supply rejection and rang after a load step. The capacitor is
* returned to VDD, so the output gate follows the supply above 1 MHz.
xrs  yr ys VSS sky130_fd_pr__res_high_po w=0.35 l=329.8
xcs  ys VDD sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

xcc  OUT cz sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc*500)} l={sqrt(cc*500)}
xrz  cz nr VSS sky130_fd_pr__res_high_po w=0.35 l={max((rz*1000-683)*0.35/317.4-0.247,0.5)}

.ends bgr_amp
