bgr_analog output noise with each member forced
* ------------------------------------------------------------------------------
* noise.sp   VREF noise at the load, members 0 to 2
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
set filetype=ascii
* transient fallback of the operating point, as in the supply rejection deck
optran 1 1 1 100n 100u 0

* ------------------------------------------------------------------------------
* Members 0 to 2 at nominal SLOPE and STEP
* ------------------------------------------------------------------------------
* One noise run a member, which is the member's only operating point. Its
* first plot holds the spectrum and every device's contribution (one point a
* summary), which the post script groups and integrates. After the run, node
* voltages and source currents hold the noise solution (VREF read 9 mV), but
* each device keeps its operating point, so VREF is VDD less the source-drain
* voltage of the buffer's output device.
foreach member 0 1 2
  let code = 8 * $member + 8
  alterparam pcode = $&code
  let code = 8 * $member + 4
  alterparam fcode = $&code
  reset

  noise v(load) vvdd dec 5 0.1 100k 1
  let vref_op = @vvdd[dc] - @m.xdut.xabuf.xout.msky130_fd_pr__pfet_01v8_lvt[vds]
  echo "vref_op_v = $&vref_op"

  let plot_number = 2 * $member + 1
  setplot noise$&plot_number
  wrdata spectrum_m{$member}.txt onoise_spectrum
  write contributions_m{$member}.txt
end
.endc
.end
