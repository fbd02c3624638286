bgr_analog noise at the comparator inputs
* ------------------------------------------------------------------------------
* va_noise.sp   noise of VTH - VA near each trigger
* ------------------------------------------------------------------------------
* The deck runs .noise with the default sparse solver, because KLU breaks the
* noise analysis in this ngspice.
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=8 lcode=64 fcode=4

* ------------------------------------------------------------------------------
* Supply, enable, macro and load
* ------------------------------------------------------------------------------
vvdd vdd 0 dc {vdd} ac 1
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
* Gmin and source stepping fail on this macro, as in the supply rejection deck.
optran 1 1 1 100n 100u 0

* ------------------------------------------------------------------------------
* Comparator inputs, member 1 active
* ------------------------------------------------------------------------------
* signoff runs the deck at each trigger temperature. Each output is one noise
* run from 1 Hz to 10 MHz, and its spectrum is written out to be integrated to
* lower limits. The selects start at member 0 and are moved to member 1.
alterparam pcode=16
alterparam fcode=12
reset

noise v(xdut.vth17, xdut.va) vvdd dec 20 1 10meg
echo "noise_diff17_v = $&onoise_total"
setplot noise1
wrdata spectrum_diff17.txt onoise_spectrum

noise v(xdut.vth52, xdut.va) vvdd dec 20 1 10meg
setplot noise4
echo "noise_diff52_v = $&onoise_total"
setplot noise3
wrdata spectrum_diff52.txt onoise_spectrum

noise v(xdut.va) vvdd dec 20 1 10meg
setplot noise6
echo "noise_va_v = $&onoise_total"
setplot noise5
wrdata spectrum_va.txt onoise_spectrum

noise v(xdut.vth17) vvdd dec 20 1 10meg
setplot noise8
echo "noise_vth17_v = $&onoise_total"
setplot noise7
wrdata spectrum_vth17.txt onoise_spectrum

noise v(xdut.vth52) vvdd dec 20 1 10meg
setplot noise10
echo "noise_vth52_v = $&onoise_total"
setplot noise9
wrdata spectrum_vth52.txt onoise_spectrum
.endc
.end
