=====================
BGR1V2 Design Notes
=====================

Each note records a design failure met while building the macro, with its
cause and the fix. A note whose fix is not yet in place says so, and the row
it affects is on the pending list.

1 Member spacing too wide
=========================

The first PTAT section was one 2 kOhm unit in parallel with a 31-unit string,
62.5 Ohm a tap. At tt the three forced members put their inflections 46 and
52 C apart instead of 35 C. The inflection moves about 92 C for each kOhm of R3,
more than the hand estimate. The unit in parallel became one unit in parallel
with three in series (0.75 of a unit), which sets 47 Ohm a tap. The members
then sat near -0.2, 32 and 68 C (development run with a behavioural amplifier,
schematic, tt).

2 LEVEL step of 1.22 mV
=======================

A level string of 1091 units gave 1.02e-3 of VO a code at the nominal tap,
1.22 mV at VREF. The string was lengthened to 1212 units, so the step is
9.2e-4, about 1.1 mV. The level string now sits on SENSE (note 17), where
LEVEL 64 takes tap 1087 of 1193 units, which keeps the same step.

3 Every DC sweep point restarts with gmin stepping
==================================================

A trimmed sweep of 106 points took ten minutes, because ngspice restarts
every point of a temperature sweep of the macro with dynamic gmin stepping,
about 3 s a point. This happens with and without the kit's compatibility mode
(ngbehavior=hsa), so the mode is not the cause. It also means that the
comparators do not carry their state from one temperature point to the next,
so trips read from such a sweep show no hysteresis and the step figures at
those "trips" were not what they claimed. The trim decks now sweep 5 C a
point over the range where each member is needed (43 points a seed), and the
trips come from one transient a comparator at a fixed temperature near its
trigger, with the comparator state carried (note 20).

4 Core loop phase margin of 3 degrees at ss_cold
================================================

The PTAT tree and the dummy path on the A input used normal-threshold
switches. At ss and -20 C the taps sit at 0.87 V, where the nfet sees 0.75 V
against a threshold of 0.91 V and the pfet 0.87 V against 1.13 V, about
1 MOhm a switch with five in series. SB then lagged SA and the loop, acting on
their difference, lost its phase (3 degrees, and 20.6% VREF overshoot on the
10 us ramp). Low-threshold nfets and pfets in the PTAT tree and the dummy path
gave 65 degrees, but the pfet_01v8_lvt devices made every DC sweep point need
several hundred Newton iterations (7800 for eleven points against 1900). The
switches are now nfet_01v8_lvt with a normal pfet, which gave 57 degrees at
ss_cold (loop bench, schematic) and normal convergence.

5 Buffer phase margin of 22 degrees at ff_hot
=============================================

With the default 0.5 uA output sink, the buffer's right cascode had only
48 mV across it at 85 C (loop bench, schematic, ff_hot). A 3 uA sink restored
76 degrees and gave the pull-down path after an overshoot. The sink was later
raised to 6 uA with a 12 pF cascode-gate filter for 1 MHz rejection. The
loop bench then printed 56.7 degrees at ff_hot, but with both loops' probes
in place. Broken alone, that buffer had 48.8 degrees (note 25).

6 VREF overshoot on slow supply ramps
====================================

The core amplifier drives VO up by itself while VDD is still rising, and VO
peaks 5.6 to 8.7% above its final value on a 10 us ramp (development deck,
schematic, all three corners). On the 1 ms ramp at ss_cold VO follows VDD to
1.37 V while VDD is below about 1.43 V. Three fixes were tried on the
slowramp bench (schematic core, ss_cold):

* The buffer waits for the VDD and VO detectors (note 19). Both trip near
  1.43 V, and VREF still rose 10.6% (15.0% in the clean-clone sign-off run).
* The core amplifier is held off until the VDD detector trips. VO then
  starts at 1.43 V and VREF still rose 12.4%.
* With the inner nodes saved (VO, VTAP, BUFEN and the buffer's first stage),
  the cause was found to be the core loop itself: when it starts to regulate
  near 1.43 V, VO rings between 1.12 and 1.33 V with a period of about
  40 us and settles only near 1.55 V, with the buffer enabled or not. A
  1.2 MOhm resistor in the VDD detector branch now raises its level to about
  1.54 V at ss_cold, and the BUFEN delay was doubled to about 10 us. The
  sign-off run of this revision (extracted core) gives 0.06% at tt, 0.10% at
  ss_cold and 0.63% at ff_hot on the 1 ms ramp, and the enstart bench at
  most 0.31%. The VDD detector level lies only about 80 mV below the 1.62 V
  minimum supply at ss_cold, which costs the operating points of note 29.
  The detector of note 29 (1.51 V at ss_cold, 1.31 V at ff_hot) replaces
  this one.

7 Member 3 during a member change
================================

Going from member 1 (01) to member 2 (10) flips both bits of MEMBER. The
controller drove MEMBER, fb_sel and ptat_sel from a two-bit register, or from
the comparator decode before the first load, through an adder and
multiplexers. In the controller testbench the synthesised and routed netlists
showed MEMBER at 3 ten times, the member field of fb_sel at 3 as often, and
ptat_sel away from 8 member + SLOPE 31 times. With the routed netlist's
slow-corner cell delays the counts were 13, 13 and 12. The RTL never showed
it. The kit's functional cell models give gates no delay, so these were
event-order glitches of zero width in the untimed runs.

The member register now holds one bit a member. Each member's request (its
register bit, or the comparator decode until the first load) passes an
interlock of kit cells, so a member is active only while its own request is
up and both others are down. The old member's active bit falls through an
AND gate, and the new one rises only after the old request has also passed an
OR gate and an inverter. MEMBER and the member field of fb_sel are the active
bits of members 2 and 1, so a change between members 1 and 2 passes member 0,
never 3. With SLOPE[3] set, ptat_sel[4:3] is taken from the inverted bits of
members 0 and 1, so ptat_sel always equals 8 member + SLOPE for a member 0 to
2. The interlock is instantiated as kit cells for synthesis, because with
keep attributes abc merged the inverter into the OR gate and lost a stage of
margin.

The controller testbench now fails on any such transient. It reads 0 on the
RTL, on both netlists, and on the routed netlist with the flow's slow and fast
OpenSTA delays, where MEMBER shows member 0 for 0.69 to 0.84 ns (slow) and
0.22 to 0.24 ns (fast) during a change between members 1 and 2. The routed
controller grew from 199 to 215 cells and from 1565 to 1719 um2 of cell area,
and met both flow rows with 0.116 ns of hold slack at the fast corner (flow
bench). The controller bench of the macro (ctrl) cannot count these
transients, because the cell models pass only the settled code to d_cosim.

8 Kit cells missing from command benches
========================================

signoff copies the kit cells that the listed blocks use, but not the buffers
that a command bench places around them, so the first trim deck failed on an
unknown subcircuit. The benches now copy the few cells they need from the
kit's library into their run folder.

9 Measure on half of VDD in a control block
===========================================

A meas statement with the expression {vdd/2} is refused inside .control, so
CORE_OK's rise time was never measured. The decks now take half of the last
VDD sample.

10 Stale member at the end of acquisition
=========================================

With a two-stage release, acquisition ended at the second clock edge after
CORE_OK and the member register loaded the comparator sample of the first
edge. In the whole bench at tt (schematic) that edge came 6 us after CORE_OK, while VREF
and the comparator thresholds were still rising, so member 0 was loaded at
27 C. The output stepped from member 1 back to 0 and the debounce moved it
again 190 us later, each time with a 12 mV transient on VREF, which also took
the start-up overshoot to 1.01%. The release synchroniser now has three
stages, so the register loads the sample of the second edge, at least one
clock period after CORE_OK.

11 Trim prediction off by 0.24 to 0.36 mV
==========================================

The routine predicted each member from its chord, the shared curvature
q(T) = c2 (T - 35)^2 + c3 (T - 35)^3 with the plan's c2 = -0.63 uV/C^2 and
c3 = 1.0e-9 V/C^3, and a SLOPE code taken as a pure PTAT term. Against the
trimmed sweeps of the trim bench (nominal die, extracted core, this revision)
its composite was off by 0.24 mV at tt, 0.33 mV at ss_cold and 0.36 mV at
ff_hot, and its predicted steps by up to 0.14 mV. Two causes were found by
refitting those sweeps. Members 0 and 2 were off by a near-constant 0.07 to
0.16 mV, because the members differ by more than a PTAT term, so a SLOPE code
does not move a member by a term proportional to absolute temperature. The
routine now divides each member's string gain out of its chord and reads a
SLOPE code off the quadratic through the three members in PTAT tap position,
which left 0.02 to 0.05 mV at tt and ss_cold with each corner's own
curvature. The curvature itself differs between corners: a fit gives
c2 = -0.63, -0.60 and -0.71 uV/C^2 at tt, ss_cold and ff_hot, it grows
towards the hot end (c3 below zero, the opposite of the plan's figure), and
at ff_hot member 1 carries a quartic term of about 0.17 mV at the ends. One
set serves every corner, because the routine sees only a die's six
readings. The minimax set over the three corners, c2 = -0.67 uV/C^2 and
c3 = -7.0e-10 V/C^3, leaves 0.22 mV at worst (ff_hot) against the 0.15 mV
that the prediction row holds, so that row stays open.

After the core changes of note 12, the sign-off run's trimmed member 1 sweeps
(8 seeds at each corner, extracted core) were fitted again. They give c2 of
-0.62 to -0.67 uV/C^2 at ss_cold, -0.66 to -0.72 at tt and -0.78 to -0.93 at
ff_hot, with c3 near -3e-9 V/C^3 and a quartic term at ff_hot only. With the
earlier set the prediction missed by up to 0.86 mV at ff_hot and 0.17 mV at
ss_cold. The minimax set over the 21 seeds whose sweeps completed, c2 = -0.80
uV/C^2 and c3 = -2.0e-9 V/C^3, evaluated at the same codes, leaves 0.46 mV at
ff_hot and ss_cold and 0.33 mV at tt. It is now the design's set, because it
also moves the SLOPE choice towards the ff_hot curvature, where the drift is
closest to its limit. No single set reaches 0.15 mV, since the corners differ
by about 0.25 uV/C^2, which is 0.3 mV over 35 C, and the six readings do not
tell the corners apart. The prediction rows stay on the pending list after
these three attempts.

12 SLOPE and STEP ranges against the mismatch spread
====================================================

In the sign-off run of the previous revision (extracted core, 8 seeds at each
corner) the routine refused seeds 3 and 6 at every corner, because SLOPE
would need 16 and -1, and seed 7, because STEP0 would need 8. The untrimmed
inflection spread over more than the 70 C that SLOPE covers. The core
amplifier offset had been taken as the largest term. An operating-point
Monte Carlo of the core with its amplifier (30 seeds, tt, schematic, VO at
27 and 70 C) showed otherwise. The PTAT resistance of the Kuijk core is R3
less the lift of branch A (62 kOhm less 40 kOhm), so the mismatch of the
0.69 um segments reaches the PTAT weight almost three times over. The
member 1 chord spread with a sigma of 25 uV/C, about four SLOPE codes, and
the offset (sigma 0.86 mV in 40 follower runs) added about three. Three
changes were made:

* R1A, R1B, the lifts and R3 are 2.85 um wide, so each segment has about
  sixteen times the area. Chord sigma 13 uV/C.
* The core amplifier input pair is 32/8 and its loads 32/4, with 3 pF of
  compensation for the phase margin. Offset sigma 0.44 mV (40 follower runs).
* Q2 has 24 units, so delta VBE is 82 mV and an offset moves the PTAT weight
  two thirds as much. Chord sigma 8.9 uV/C. The PTAT section units are
  5.47 um long (72 Ohm a tap), so that a code still moves the inflection by
  about 4.4 C, and R3 was set so that the nominal die takes SLOPE 8 at tt.

The larger input pair and the 24:1 array cost phase margin (49.9 degrees at
ss_cold with 2 pF, extracted core), so the core amplifier now has 3 pF
(57.6 degrees, loop bench). The core loop is then slower, and the member
select low-pass (note 15) no longer matched the time VO takes to follow a
PTAT tap change: the forced handover reached 1.5 to 1.6 mV at ff_hot with
2 pF and 2.2 mV with 2.5 pF (whole bench, extracted core). With 2 pF on
each select line against 2.5 pF in the core it was 0.21 mV, so the select
capacitors now have 2.5 pF (about 3.3 us) for the 3 pF core.

The STEP codes then sat off centre: the nominal die needs STEP0 5 and STEP2 2
at ff_hot and STEP0 3 and STEP2 4 at ss_cold, because the curvature, and with
it each member's offset at the triggers, differs between corners. The member
spacers now have eighth-unit steps, set so that both codes sit near the
middle of their range over the three corners.

``make spread`` prints the codes of 30 seeds at each corner. Its results are
in the SLOPE and STEP spread section below.

13 Step at the trips above 0.4 mV
=================================

On several seeds the member step at the measured trips reached 0.47 to
0.80 mV at ss_cold, 0.89 mV at tt and 0.92 mV at ff_hot, and the drift of four
seeds was 12.3 to 14.8 ppm/C. Two causes were found. The STEP code acted
with the wrong sign: its taps sat in the buffer's feedback divider, where a
higher tap lowers VREF, while the routine raises VREF with STEP, so every
correction doubled the step it was meant to remove. The "trips" also came
from temperature sweeps that carry no comparator state (note 3). In the
member string on VO a higher STEP tap raises VREF (development deck, tt:
+1.8 mV from STEP 0 to 7 on member 1), and the trips now come from
transients with the state carried. The nominal die then reads at most
0.20 mV at tt, 0.24 mV at ss_cold and 0.15 mV at ff_hot at the triggers and at
every measured trip (trim bench, extracted core).

14 Whole bench at ss_cold and ff_hot
====================================

At ss_cold the member register took member 2 at the end of acquisition at
-20 C, although the member output had shown member 0 from 10 us on. At ff_hot
FORCE 10 gave member 2, and the member then moved through 0 and 1 before the
next FORCE took effect. With the controller's inner nodes saved, the
comparators and the synchronisers read correctly, yet flip-flops loaded the
wrong value inside single time steps of 1 to 2 ns that spanned a clock edge.
The kit's cell netlists carry no junction areas or parasitics, so a
flip-flop's inner nodes hold a fraction of a femtofarad and the step control
does not see their edges. The outcome changed with ngbehavior=hsa, the
integration method, chgtol and 2 fF net loads, so the cause was the step
length, not a circuit or logic fault. The gate netlist from yosys now runs in
Icarus with the kit's Verilog cell models inside ngspice through d_cosim
(ip/bgr_ctrl.spice), with a kit buffer cell on every input and output, so
every pin still loads and drives as a cell and clock edges are Icarus events.
The controller bench compares MEMBER and both select buses with the RTL at
120 clock edges and finds no difference at tt, ss_cold and ff_hot
(schematic). ngspice reduces trtol to 1 when XSPICE devices are present.

15 Handover transient of 13 to 16 mV
====================================

Each forced handover moved VREF by 13 to 16 mV for several microseconds
(whole bench, all corners). The member gain sat in the buffer's feedback
divider and changed at once through the buffer loop near 1 MHz, while the VO
half of the change passed the core loop and the 100 kHz VTAP filter. The
member gain now sits in a member string on VO ahead of the VTAP filter
(note 17), so both halves pass the same filter, and the level string moved to
SENSE with the thresholds. The whole bench at tt then read 1.1 to 1.2 mV,
mostly a spike of about 3 us where VO settles through the core loop behind
the member tap's instant change, plus the steady step between members away
from their trigger (0.3 to 0.5 mV at 27 C). The handover figure now counts
only the excursion beyond the settled levels before and after, and the
filter was raised from 8 to 12 pF to shrink the spike. At ff_hot the spike
still reached 1.28 mV, and the start-up settling grew to 0.34 to 0.42% at
ss_cold and ff_hot, because VTAP followed VO through 7.7 us (whole bench,
extracted core). A development deck at ff_hot showed the cause of the spike:
the member tap lowers the filter input at once by about 1%, and VO makes up
for it through the core loop within about 1 us, so the filter sees a pulse of
about 11 mV for 0.6 us. Two ways round were tried and dropped. A 24 pF filter
bypassed until some microseconds after CORE_OK could not follow VO, because
the member tap's own 136 kOhm and the tree's switches lay in the bypass
path, and the pfet bypass was off below 0.8 V at ss_cold. With a lower tap
impedance and a transmission gate it followed VO, but then passed VO's
start-up overshoot of 4.6% to VREF, and a buffer enable delayed until VO had
settled gave an 8.4% overshoot as the buffer itself started (development
deck, ss_cold). The member string now uses units four times as wide (500 Ohm,
34 kOhm at the tap), the filter is 500 kOhm and 10 pF, and the member tree's
select lines pass a 600 kOhm and 1 pF low-pass, so the member tap turns over
in about 0.6 us, as VO does. The whole bench at ss_cold then read 0.015 mV
of handover and 0.013% of start-up error (extracted core).

17 Member gain moved ahead of the VTAP filter
=============================================

The member gain sat in the buffer's feedback divider (note 15). The strings
were rearranged so that both halves of a member change pass the VTAP filter.
A member string of 673.6 units on VO carries three groups of eight taps
(member 2 lowest, STEP an eighth of a unit), and its tree output passes the
500 kOhm and MIM filter to VTAP. The level string of 1193 units sits on SENSE,
where LEVEL picks one of 128 taps for VFB (a higher LEVEL takes a lower tap
and so a higher VREF), and the two comparator thresholds are fixed taps of
the same string (0.600 and 0.549 of VREF). VREF is g(member, STEP) VO / r(LEVEL),
a product of two exact ratios that the trim routine now uses in place of
linear code steps. The core (pnp array, R1A, R1B, R3, the lifts, the PTAT
section with its tree and the dummy path) is the drawn block bgr_core, and
the strings are the schematic block bgr_strings.

18 VFB coupling at 1 MHz after the level tree moved to SENSE
===========================================================

With the level tree on SENSE, psrr_1m fell from 25 to 11.9 dB at tt (psrr
bench, schematic). VFB sits behind the tree's seven small switches and a tap
of several hundred kOhm, and the wells of the tree's pfets couple VDD into
it. A 1 pF MIM from SENSE to VFB holds VFB at high frequency and gave
24.5 dB (2 pF gave no more, so the buffer's output stage sets what is left).

19 Buffer enable
================

The buffer was first enabled by CORE_OK, so that VREF stays low until the
core loop runs. The trimmed sweeps then failed: every point needed a
transient operating point and some failed outright with a time step too small
(trim bench, tt). CORE_OK is a latch, and with it on the buffer's bias the DC
problem has a second branch that gmin and source stepping do not leave. The
same deck with the buffer on EN converged with dynamic gmin stepping in a
quarter of the time. The buffer is now enabled by BUFEN, the AND of the VDD
and VO detectors behind CORE_OK but without its latch, which converged as
well. A buffer enabled while VTAP is already up slews and overshoots: 8.4%
with BUFEN delayed until VO had settled, and 2.9 to 3.5% at the three corners
with the 5 pF filter (whole bench, extracted core). VTAP is therefore held at
VSS until BUFEN rises, and then rises through the filter, so the buffer
follows it without slewing.

20 Trips with the comparator state carried
==========================================

Each comparator is run in one transient of 810 us at a fixed temperature
near its trigger (17 C or 52 C), with a slow triangle of plus and minus 12 mV
added to the VA it sees. The bench reads VTH - VA at each flip and maps the
rising flip through the threshold difference of the member active below the
trigger and the falling flip through that of the member above. A copy of
bgr_analog carries the triangle source after its last device, so the
mismatch draws match the sweeps. The nominal die reads trips of 17.8 and
15.8 C and 52.7 and 50.8 C at tt, with 4.1 mV (2.0 C) of hysteresis (trim
bench, extracted core).

21 Controller acquisition and blanking
======================================

From the first clock edge with CORE_OK high the member register drives the
trees, so a comparator change no longer reaches them without a clock, and it
loads the comparators on the first two edges. Loading them straight from the
comparators was rejected, because a register that samples an asynchronous
pair can take member 3 when both bits move near an edge. Loading them from
the rising-edge synchroniser was tried next, on three edges so that the last
load took a sample one period after CORE_OK. At ff_hot the member then
changed at 76 us, after the 70 us at which start-up is judged, and the start-up
error read 0.34% (whole bench, extracted core). The acquisition sample is now
taken on the falling edge before each load, which leaves half a period for a
metastable flip-flop and ends acquisition at the second edge. Samples taken on
the two edges after any later member change are ignored, so a handover
transient cannot reverse the trip that caused it.

22 Layout of the core
=====================

The first drawn core failed LVS on packed channel tracks that overlapped
(66 against 67 nfets), and DRC on via1 enclosure, gate-contact poly and
n-well enclosure of the n-tap. The track packing now uses the drawn metal
extent plus 0.35 um, and the enclosures were widened. The first layout fault
patch shorted nothing, because its metal1 strap stopped 0.12 um short of the
resistor heads. R3's three segments are 42.89 um long against 41.3 um for R1,
because that length sets the inflection at the middle tap, and they are
drawn in the same array with the same width and heads.

23 Icarus time reversal in the whole bench
==========================================

The whole bench stopped at tt and ff_hot with "time reversal in Icarus Shim
VPI" a few microseconds into the supply ramp. d_cosim cannot take back a time
step, and with its default output delay of 1 ns every output of the logic
made ngspice cut its step, after which a failed Newton step moved time
behind the point Icarus had reached. The model card now sets an output delay
of 100 ns, the largest step of the benches, so an output never cuts a step.
The delay is 0.3% of the clock period, and the controller bench still
matches the RTL at every edge (ff_hot).

24 Supply rejection at 1 kHz set by the compensation
====================================================

psrr_1k read 44.6 to 47.9 dB at the corners, although the core amplifier
was budgeted for 70 dB. The compensation capacitor returned into the source
of the load cascode, which follows VDD below the cascode-gate filter, so VDD
ripple drove a current through it into the high-impedance node, and VO/VDD
rose as f over the crossover frequency whatever the loop gain (amplifier
and psrr benches, schematic). The core amplifier (bgr_coreamp) now returns its
1 pF into the source of an input cascode, which is referred to VSS, and its DC
loop gain rose from 39 to 59 to 64 dB. psrr_1k then read 59 to 69 dB over the
three corners and LEVEL 0, 64 and 127, and the core loop kept 55.6 degrees at
ss_cold (loop bench, extracted core). With 0.45 pF the core loop had
41 degrees at ss_cold. The buffer keeps the first amplifier: the same change
there made it ring for about 10 us after a short EN low pulse (11% overshoot
at ss_cold, enstart bench), and its own 1 kHz term is 60 dB down, because it
crosses over near 1 MHz.

25 Loop gain with both probes in place
======================================

The loop bench inserted the Tian probes of both loops at once, so each loop
was measured with the other open at its probe. It printed 56.7 degrees for
the buffer at ff_hot, where the buffer broken alone had 48.8 degrees. Each
loop is now broken in its own pair of ac runs, voltage and current injection,
with the other loop's probe closed.

26 CORE_OK glitch during the supply ramp
========================================

In a start-up at 54 C (tt, hunt bench, extracted core) CORE_OK rose at
9.05 us, fell 18 ns later and rose again at 9.12 us, while VDD was still
ramping. No clock edge falls in between, so the controller only leaves reset
twice. The benches print the number of rises, and an own row holds it at
exactly 1 on the whole, hunt, enstart and slowramp benches.

On the revision with the VDD detector of note 29 the glitch does not recur.
CORE_OK rose once in the hunt bench at 19 and 54 C at tt, ss_cold and
ff_hot, in the whole bench at tt on the nominal die and two seeds, and in the
enstart and slowramp benches at the three corners (development runs,
extracted core). It now rises after the 10 us ramp has ended (10.3 to
14.2 us in the hunt runs), while in the failing run it rose during the ramp.
With the latch's inputs saved at tt and 54 C, the reset (su and vsb) is
released 3.7 us before set rises, and nothing asserts reset again, so set and
reset no longer race. The saved nodes show one artefact of the bench's
100 ns time step: the latch flips about 27 ns before set rises on the next
accepted point. With a 5 ns step the order is set, qb, q and CORE_OK within
4 ns. A flip of that kind during the ramp, while su or vsb still held the
reset, would give the glitch of the failing run, which points to the
simulator. The VDD detector trips during a fast ramp at 1.10 V at tt and
0.92 V at ff_hot, well below its DC level, because its reference and sink
follow the bias, which is still starting. The glitch was not reproduced, so
no circuit change was made for it.

On the revision of note 37 the enstart bench at tt counted 12 rises after the
2 us EN low pulse: CORE_OK changed state at every 200 ns step for about 4 us,
with q near 0.7 V and set low. The same deck with a 20 ns step counted one
rise after each EN edge, so the bench now runs at 20 ns, and it counts one
rise at tt, ss_cold, ff_hot, sf and fs (commit 81b0632 with that step).

27 Crossings of the ranges
==========================

``make crossings`` (scripts/crossings.sh) runs psrr, loop, enstart, slowramp,
linestep, load and trim at two seeds at the four crossings that the three
corners do not cover: ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at
1.98 V and -20 C, and ss at 1.98 V and -20 C. The figures below come from
its run on commit 81b0632 (extracted core, the other blocks schematic, seeds
1 and 2). The psrr and slowramp rows marked with an asterisk were run again
on commit fcfda6d, whose buffer replica is 240 instead of 270 kOhm, at every
crossing but ss at 1.62 V and 85 C, where they come from 81b0632.

============================  ===========  ===========  ===========  ===========
Figure                        ss 1.62 85   ff 1.62 85   ff 1.98 -20  ss 1.98 -20
============================  ===========  ===========  ===========  ===========
psrr_1k_db, worst LEVEL (*)   64.8         64.5         72.9         69.4
psrr_1m_db, worst LEVEL (*)   25.4         21.1         27.3         31.7
psrr_min_hf_db (*)            26.4         22.0         27.6         31.3
pm_deg, worst loop            66.2         58.4         56.5         67.5
enstart settle_err_pct        0.059        0.0001       0            0.040
enstart overshoot_pct         0.024        0            0.085        0.0079
slowramp overshoot_pct (*)    0.019        1.16         7.29         1.36
line_step_mv, largest         6.59         8.26         6.83         5.98
trim drift_ppm                2.20 to 2.28 2.55 to 2.98 3.45 to 3.54 2.57 to 3.15
trim step_mv, worst           0.17         0.24         0.23         0.15
trim vref27_v                 1.1997 to    1.1998 to    1.1995 to    1.1994 to
                              1.1998       1.2000       1.2003       1.2001
============================  ===========  ===========  ===========  ===========

The slow ramp misses at three crossings, worst at ff, 1.98 V and -20 C
(7.29%), for the reason of note 37: the VDD detector trips lowest at ff, and
on the faster 1.98 V ramp the core loop's overshoot as it leaves saturation
reaches VREF. The line step misses the own 5 mV target at every crossing
(note 33). psrr_1m at ff, 1.62 V and 85 C is 21.1 dB, 1.1 dB above the
specification's limit and below the 25 dB design target, as is the ff_hot
corner figure. Every trim operating point converged, and the prediction rows
miss their holds as at the corners (note 11, 0.31 to 0.57 mV for the curve).

28 SLOPE and STEP spread over 30 seeds
======================================

``make spread`` reads the insertion readings of 30 mismatch seeds at each of
the five process corners and runs the trim routine on them (commit 81b0632,
extracted core, the other blocks schematic). The table gives the range and
the sigma of each code.

=========  ===========  ===========  ===========  ===========  ============
Corner     SLOPE        LEVEL        STEP0        STEP2        Refused
=========  ===========  ===========  ===========  ===========  ============
tt         5 to 10      55 to 77     2 to 4       2 to 5       0 of 30
           (1.46)       (4.87)       (0.61)       (0.82)
ss_cold    4 to 11      54 to 79     1 to 4       2 to 6       0 of 30
           (1.64)       (5.26)       (0.68)       (0.90)
ff_hot     5 to 10      56 to 78     3 to 5       1 to 4       0 of 30
           (1.39)       (4.87)       (0.69)       (0.78)
sf         4 to 10      57 to 81     2 to 4       2 to 5       0 of 30
           (1.45)       (5.09)       (0.64)       (0.82)
fs         5 to 11      55 to 76     2 to 5       2 to 5       0 of 30
           (1.53)       (4.84)       (0.63)       (0.82)
=========  ===========  ===========  ===========  ===========  ============

No seed was refused and no code saturates at any corner. fs no longer shifts
SLOPE (14 and 15 of 15 in the review runs, note 36). The predicted drift of
these runs is 4.4 to 6.8 ppm/C. With the wider resistors and the larger input
pair but the 8:1 array, the same target had refused 1 seed of 30 at tt and
3 at ff_hot (SLOPE sigma 3.1 codes at ss_cold). STEP2 reaches 1 at ff_hot
and STEP0 1 at ss_cold, so those codes have the least margin.

29 Operating points that fell back to a transient
=================================================

In the first sign-off run after note 12 the trimmed sweeps of two seeds
(tt seed 7 at 75 C, member 2, and ss_cold seed 8 from -20 C, member 1)
failed dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice fell back to a transient operating point, which the trim bench
refuses. The ss_cold run then stopped on a singular matrix at a pnp emitter.
A single operating point at 75 C with the same seed failed the same way
under the kit's compatibility mode (ngbehavior=hsa) and converged without it.
Both decks converged at every point with ``rshunt=1e12``, which ties every
node to ground through 1 TOhm and draws 1.2 pA at 1.2 V. The option is now
set for every simulation in the sign-off configurations.

The next sign-off run still lost ss_cold seeds 3 and 8 in the member 0 sweep,
and the psrr bench's operating point at ss_cold fell back to a transient.
After the fallback the sweep of seed 3 went on from a wrong state: VREF read
1.17 V at -10 C and fell by 5 mV/C, with VFB a different fraction of SENSE
than at -20 C. Nodesets on VO, VREF, VTAP and the CORE_OK latch, more
iterations (itl1), more gmin or source steps and gear integration did not
help, and a 1e10 shunt converged to a wrong state, but shortening the new
resistor of the VDD detector (note 6) did: with 0.9 instead of 1.2 MOhm every
sweep of both seeds converged. With 1.2 MOhm the detector output of seed 3
sits at 1.21 V at -20 C and 1.62 V, so the detector is close to its level at
ss_cold, and the solver has no clear state for it. With 0.9 MOhm the slow ramp
at ff_hot overshoots 1.40% (slowramp bench, extracted core), because the
buffer then starts before the core loop settles, so the 1.2 MOhm stays. A
detector with hysteresis, or a level that does not approach the minimum
supply, is needed; the drift, step and vref27 rows stay open on those two
seeds.

A detector with hysteresis was tried first. The lower three quarters of
xsdr were shorted by an NMOS switch once vs was high, first driven from vs
itself and then from a buffered copy of it. Driven from vs, the switch
already conducted below the level and the DC sweeps of the detector jumped
between states. Driven from the buffer, the detector held about 95 mV of
hysteresis at tt, but its rising level was unchanged, and seed 3 still fell
back to a transient operating point at -20 C, this time with BUFEN low and
VREF near 0 V, because the transient fallback ends before the BUFEN delay has
run out. The hysteresis was dropped.

The level itself was then moved. At the level, the pmos diode of the
detector branch spreads by about 280 mV between ss_cold and ff_hot, the nmos
diode by about 50 mV, and the drop on xsdr grows by a factor of 1.6 from
ss_cold to ff_hot, because the bias current is PTAT. A low-VT nmos diode
(w=0.84, l=16, four times the area of the old one) and a 2.1 MOhm xsdr give
more of the level to the PTAT drop. The table gives the rising level (vs at
half of VDD) from DC sweeps of bgr_startup alone (schematic, mismatch off).

==============  ===========  ===========  ===========
Detector        ss_cold      tt           ff_hot
==============  ===========  ===========  ===========
1.2 MOhm        1.550 V      1.408 V      1.278 V
Low-VT, 2.1 M   1.510 V      1.398 V      1.305 V
==============  ===========  ===========  ===========

Over ten mismatch seeds of bgr_startup alone at ss_cold the new level lies
between 1.475 and 1.548 V, and vs is at least 1.468 V at a 1.62 V supply,
against 1.55 to 1.59 V and 1.29 V for the 1.2 MOhm detector. The buffer now
starts later at ff_hot, after VO has settled, and earlier at ss_cold.

The trim decks of member 0 for ss_cold seeds 3 and 8, copied from the last
sign-off run with the new bgr_startup in their netlist (extracted core),
converge at every point from -20 to 30 C with no transient fallback. Seed 3
reads 1.19951 to 1.20002 V and seed 8 reads 1.19978 to 1.20035 V.
Their insertion decks converge as well and read as before within 1 nV, so
the codes of those dies do not change.
The table gives the development runs of this revision (``signoff sim``,
extracted core, the other blocks schematic).

==============================  ===========  ===========  ===========
Row                             ss_cold      tt           ff_hot
==============================  ===========  ===========  ===========
startup_slow                    0.042%       0.024%       0.019%
startup_slow_overshoot          0.66%        0.30%        0.064%
startup_en                      0.018%       0.0042%      0.0004%
startup_en_overshoot            0.31%        0.095%       0.19%
==============================  ===========  ===========  ===========

The slow-ramp overshoot at ss_cold rose from 0.10% to 0.66%, because the
buffer now starts while the core loop still rings.

At ss_cold the loop bench gives 57.6 degrees for the core amplifier, and the
psrr bench gives 56.6 dB at 1 kHz, 26.6 dB at 1 MHz and VREF from 1.130 to
1.271 V over the LEVEL codes. The whole bench at ss_cold reads 0.0029% error
at 60 us after the 10 us ramp, 0.022% overshoot and member_ok 1 on the
nominal die, and the same rows are met on the two seeded dies. At tt and
ff_hot the whole bench meets every row as well (0.041% and 0.00002% error,
member_ok 1 on all six dies). The psrr bench still falls back to a transient
operating point at ss_cold, but only for LEVEL 0, with the same VREF (1.13039
V) as with the 1.2 MOhm detector and also without the kit's compatibility
mode, so the detector is not its cause. The full trim run at ss_cold and the
member 1 and 2 sweeps of seeds 3 and 8 have not been run on this revision.

In the clean-clone sign-off run of commit 7b73a3f every trimmed sweep of the
24 seeds converged, ss_cold seeds 3 and 8 included (3.0 and 2.6 ppm/C,
0.19 and 0.20 mV worst step), and the drift, step and vref27 rows are met at
every corner. The psrr bench's operating point at LEVEL 0 and ss_cold still
converges only by the transient fallback, which stayed on the pending list
as an own row until the buffer change of note 37.

30 Real-number model fitted at each corner
==========================================

The model bench fits bgr_model at the corner of the run from the macro with
nominal codes: each member on an 11-point grid (-20 to 85 C in 10.5 C
steps), VA and both threshold taps on the same grid, STEP 7 of each member
and LEVEL 0 and 127 at 32.5 C, and the two comparators' flip levels from a
triangle on VA at 17 C and 52 C. A trim of the fitted readings gives the
die's codes, and the trimmed macro is then swept at 21 temperatures half a
grid step away from the fit points. The first model run stopped, because its
testbench read VREF four clock edges after FORCE changed, while a FORCE code
needs up to five edges (two synchroniser stages, two agreeing samples and
the member load). The testbench now waits eight edges.

The table gives the development runs (``signoff sim signoff/bgr.toml model``,
extracted core, nominal die) that preceded the sign-off run.

==============================  ===========  ===========  ===========
Figure                          tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
Worst member fit residual       2.0 uV       0.8 uV       6.2 uV
Codes SLOPE, LEVEL, STEP0..2    7 68 3 4 4   7 67 3 4 5   9 66 4 4 2
Model against transistors       0.010 mV     0.009 mV     0.012 mV
Fitted trips of hot17 (C)       18.1, 16.1   18.5, 16.8   17.9, 15.6
Fitted trips of hot52 (C)       53.0, 51.1   53.4, 51.7   52.7, 50.6
==============================  ===========  ===========  ===========

With the two threshold taps exchanged (the planted fault of the model rows)
the tt run fits the 17 C comparator at 53.1 and 51.1 C and the 52 C one at
18.1 and 16.1 C, while the model still agrees within 0.010 mV.

31 Asynchronous bound on the select outputs
===========================================

The first constraints of the controller bounded every path from hot17, hot52,
FORCE, en and core_ok to 200 ns with set_max_delay. Before acquisition MEMBER
follows the comparators through gates alone, and OpenSTA applied the bound to
that path too and took the output delay of the port off it, so the path read
-30118 ns of slack (yosys netlist, typical Liberty). The bound now ends at the
registers, and the path from the comparators to the outputs is timed against
the 20 ns input delay and the 200 ns output budget like any other port path.
The routed controller then met both flow rows with 0.115 ns of hold slack at
the fast corner, after the flow had added 25 delay buffers for hold (flow
bench).

32 Model output without the VTAP low-pass
=========================================

The first model set VREF from the tree codes at once. Around the gate
netlist of the controller, whose unit-delay outputs show member 3 or a
wrapped PTAT code for about 1 ns (note 7), VREF then jumped by up to 30 mV,
the comparators followed it through SENSE while the member still followed the
comparators, and the reset test stalled in a loop of zero delay at 60 C. The
model now passes VREF through the VTAP low-pass (2.5 us), advanced exactly at
every change of its input, so a 1 ns glitch moves VREF by its share of one
time constant. Holding VTAP at VSS until CORE_OK then failed the logic bench,
because the comparators saw a threshold that was still rising when the
controller left reset. VTAP now rises from power-up and has settled by
CORE_OK, as VREF does on the transistors. The logic bench and reset test pass
with it (0 failures, 0 unknown outputs, clean-clone run of commit 7b73a3f).

33 Buffer output on supply steps
===============================

A VDD step from 1.8 to 1.62 V in 1 us moved VREF up by 172 mV for about 5 us
at ss_cold (26 mV at tt), and a step from 1.62 to 1.98 V moved it by 46 mV at
ff_hot (line-step bench, extracted core). VO and VTAP held. With the
buffer's inner nodes saved at ss_cold, the load cascode gate vbc, held by a
12 pF capacitor to VSS, read 1.108 V before the step, 1.098 V 1 us after it
and 0.94 V 40 us later. Its devices have their sources at VDD, so the
cascodes and then the output device's gate lagged the supply by tens of
microseconds.

The buffer was rebuilt as the core amplifier is: nfet input cascodes, whose
gate vcn sits one diode above the tail and is held to VSS by 2 pF, so it
follows the input and not the supply, and a load cascode gate vbc without a
capacitor, taken from a replica below 240 kOhm that follows VDD (note 37). The
compensation returns into the source of the right input cascode (note 24).
While the buffer is disabled, vcn and both cascode sources are held at VSS.
With vcn parked at VDD instead, the sources floated near 1.5 V, the input
pair had to discharge them and cc before the output gate could move, and
VREF overshot after BUFEN. Every bias capacitor of the buffer is now
returned to the rail that its device's source sits on: cn on vcn to VSS,
because the nfet cascodes' sources follow the input, which is referred to
VSS, and the damping capacitor of note 35 on the output gate to VDD, where
the pfet output device's source sits.

The table gives the line-step bench's largest VREF excursion for the three
steps, the longest of their 0.1% settling times and the line regulation
from 1.62 to 1.98 V (``signoff sim`` on commit fcfda6d, extracted core,
nominal die).

==========  ==============  ==============  ==============  ==========  ============
Corner      1.8 to 1.62 V   1.62 to 1.98 V  1.98 to 1.62 V  Settling    Regulation
==========  ==============  ==============  ==============  ==========  ============
tt          2.70 mV         5.22 mV         5.42 mV         10.7 us     208 uV/V
ss_cold     3.20 mV         5.97 mV         5.68 mV         12.3 us     103 uV/V
ff_hot      3.34 mV         8.09 mV         6.42 mV         9.0 us      206 uV/V
sf          3.15 mV         5.35 mV         8.15 mV         9.7 us      69 uV/V
fs          2.10 mV         5.04 mV         3.88 mV         8.2 us      286 uV/V
==========  ==============  ==============  ==============  ==========  ============

The excursions are about 30 times smaller than before, but the own row's
design target of 5 mV is missed at every corner. With the nodes saved at
ff_hot, the rising step gives a spike of about 7 mV during the 1 us edge,
from the buffer, and a dip of about 5 mV that follows VO, because the core
amplifier's VO moves by 8 mV and recovers in about 5 us. Three attempts on
the linestep bench at ff_hot (on the buffer of 180 kOhm replica, 7.39 mV)
gave 7.12 mV with 2 pF in the damping network, 7.36 mV with 2 pF and
150 kOhm, and 7.54 mV with the same network added to the core amplifier's
output gate. None was kept, and the row stays on the pending list. The
replica change of note 37 raised the ff_hot figure from 7.39 to 8.09 mV.

34 Output noise against the supply current
==========================================

The noise bench (commit 623f933, extracted core, nominal die) gives 58 uV rms
from 0.1 to 10 Hz at VREF at every corner, flicker of the core's pnp devices
below about 1 kHz. At 1 Hz Q1 carries 59 to 60% of the noise power, the ring
of 24 Q2 units 18 to 22% and the core amplifier's input pair 17 to 21%. The
kit's pnp flicker is kf Ib^1.30/f a device, so it falls with the branch
current and hardly with the unit count. ``make noise-trade`` measured the
trade on schematic copies of bgr_core, bgr_ptat and bgr_coreamp (member 1,
tt, untrimmed). The core current was scaled by repeating or splitting every
current-carrying resistor, so every ratio stays the same, and the pair area by
scaling W and L of the input pair by the square root of the area. The table
gives the noise from 0.1 to 10 Hz with the supply current of each variant.

============  ==========  ==========  ==========  ==========
Core current  Supply      Pair x1     Pair x2     Pair x4
============  ==========  ==========  ==========  ==========
x0.5          23.3 uA     72.3 uV     70.1 uV     69.0 uV
x1            25.8 uA     58.5 uV     55.8 uV     54.3 uV
x2            30.7 uA     48.6 uV     45.2 uV     43.4 uV
x4            40.8 uA     41.6 uV     37.5 uV     35.3 uV
============  ==========  ==========  ==========  ==========

The pair area costs no current, and the core loop kept 67.7 degrees with
four times the current and four times the pair area (loop bench, tt only).
VREF moves from 1.180 to 1.235 V with the branch current, which LEVEL would
bring back. No point within the 60 uA supply row reaches 30 uV rms, so no
noise target is set. A larger core current was not taken into the design
here, because its start-up, trim and corners were not run.

35 Rejection dip near 2 MHz and load-step ringing
=================================================

VREF/VDD fell to 16 to 17 dB near 2 MHz at tt and ff_hot, and a 10 uA load
step with 100 ns edges rang near 0.9 MHz for about 3 us. Both come from the
same complex pole pair. The compensation capacitor from OUT into the source
of the right input cascode closes a local loop through that cascode, the
output gate and the output device, whose natural frequency is about
sqrt(gm_out g_cas / (C_L C_gate)), near 1.9 MHz with the 20 pF load, and
whose damping is only about 0.15, because nothing but the cascode's output
resistance loads the output gate. Near that frequency the loop has no gain
left against the supply, and a load step excites it.

The variants below were run on the psrr and loop benches at tt (extracted
core, the other blocks schematic). The last row is the kept network with
the replica of note 37 (commit fcfda6d). psrr_min_hf is the lowest VREF/VDD
rejection from 1 to 10 MHz.

==============================  =============  ==========  ===========
Variant                         psrr_min_hf    psrr_1m     Buffer PM
==============================  =============  ==========  ===========
rz 5 kOhm                       18.1 dB
rz 15 kOhm                      15.0 dB
cc 6 pF                         18.1 dB
1 pF output gate to VDD         25.1 dB        22.4 dB     53 deg
0.5 pF output gate to VDD       20.8 dB        23.3 dB     61 deg
600 kOhm and 1 pF to VDD        24.9 dB
300 kOhm and 1 pF to VDD        30.9 dB        30.7 dB     66.0 deg
==============================  =============  ==========  ===========

A larger series resistor or capacitor in the compensation moves the zero but
not the damping. A capacitor from the output gate to VDD damps the pair and
makes the gate follow the supply above 1 MHz, but alone it also adds a pole
that costs phase margin. With 300 kOhm in series the capacitor acts as a
resistive load on the output gate above about 0.5 MHz, which gives the
damping without the extra phase. The figures at every corner are in note 33
and in the datasheet.

36 Core amplifier offset drift at fs
====================================

At the kit's fs corner (fast nfet, slow pfet) the trim bench gave 14.0 to
17.7 ppm/C after trim on three mismatch draws, with SLOPE at 14 and 15 of 15
(review runs). The untrimmed inflections had moved by seven to eight SLOPE
codes. The kit moves only the MOS models at fs, so the core amplifier was the
suspect. With its inner nodes saved over temperature (nominal die), its input
offset rose from 0.01 mV at -20 C to 0.28 mV at 85 C, and about six SLOPE
codes follow from each millivolt. Two causes were found. The minimum-length
pfet that pulls the output gate up while disabled leaked about 2 nA into it
at 85 C, which the input pair balanced with about 0.2 mV. The load mirror's
VSG is all the headroom of the left load and its cascode, and fs lowered it
by about 140 mV, so the load cascodes left saturation when hot. The pull-up is
now 0.5 um long, the load mirror is W/L 2 (16/8 um, the same area), and the
output device is 24/4 um, so its gate sits within 30 mV of the load gate at
the core current and the right cascode keeps its headroom. The buffer's
pull-up was lengthened in the same way.

``make skew`` runs the short benches and the trim at sf and fs on 8 seeds
from scripts/skew.toml, which includes signoff/bgr.toml and adds the two
corners. The table gives its run on commit 81b0632 (extracted core, seeds 1
to 8, the short benches on the nominal die).

==============================  ==================  ==================
Figure                          sf                  fs
==============================  ==================  ==================
drift after trim                2.29 to 4.89 ppm/C  2.50 to 4.05 ppm/C
SLOPE                           5 to 10             7 to 11
step, worst                     0.27 mV             0.26 mV
vref27                          1.1996 to 1.2005 V  1.1996 to 1.2005 V
predict_curve, worst            0.49 mV             0.40 mV
predict_step, worst             0.13 mV             0.16 mV
psrr_1k, psrr_1m, worst LEVEL   68.0 dB, 30.5 dB    69.3 dB, 30.6 dB
phase margin, worst loop        66.0 deg            63.2 deg
startup_en, overshoot           0.0002%, 0.003%     0.0003%, 0.0001%
slow-ramp overshoot             0.003%              3.18%
line step, largest              8.09 mV             5.10 mV
core_ok_rises                   1                   1
==============================  ==================  ==================

Drift, step, vref27 and the EN start-up are met at both corners with no
saturated code, and no seed was refused. Four figures miss: the slow-ramp
overshoot at fs (note 37), the line step (note 33), predict_curve as at the
sign-off corners (note 11), and predict_step, the project's own 0.10 mV hold
on the predicted step, at one of 16 triggers at each corner. The trimmed
steps, which the step row judges, stay within 0.27 mV.

37 Slow-ramp overshoot at the fast nfet corners
==============================================

With the buffer of note 33 the 1 ms supply ramp overshot 14.9% at ff_hot and
11.8% at fs (slowramp bench, extracted core), while tt and ss_cold stayed
below 0.07%. With the inner nodes saved at ff_hot, BUFEN rose at about
1.31 V. VREF followed VDD less 35 mV until VDD reached about 1.42 V. The
left input of the buffer took the whole 1 uA pair current, which its
diode-connected load could not carry, because 1 uA on the 180 kOhm
degeneration drops exactly the 0.18 V of the cascode replica. That load went
into triode and its gate fell to about 0.59 V, the left input cascode then
pulled nl to within 7 mV of the tail, and the pair current moved to the
right, which held the output gate low. Above about 1.42 V the state is gone.

The table gives the attempts (slowramp bench, extracted core, nominal die).

==================================================  ===========  ===========
Buffer and start-up                                 ff_hot       fs
==================================================  ===========  ===========
Replica 180 kOhm, diode l 6 um (note 33)            14.9%        11.8%
Replica 270 kOhm                                    2.58%        3.27%
Replica 270 kOhm, diode l 2 um                      1.30%        3.18%
Replica 360 kOhm, diode l 2 um                      1.35%        3.20%
Replica 240 kOhm, diode l 2 um (kept)               1.32%        3.19%
Same two changes also in the core amplifier                      2.90%
Replica 270 kOhm, diode l 2 um, headroom gate       0.007%       0.058%
==================================================  ===========  ===========

A replica of 270 kOhm gives the load 0.09 V above triode at the full pair
current, and the shorter diode lowers vcn, so yl can fall further before the
left input cascode leaves saturation. With both nodes of the amplifiers saved
at fs, what is left comes from the core: while VDD is low the core amplifier
drives VO at the supply (VO 60 to 90 mV below VDD), and when VO reaches its
level near 1.3 V the loop needs about 20 us to leave saturation, so VO
overshoots to 1.272 V against 1.234 V, and the buffer, enabled at 1.28 V,
follows it. The buffer is not the cause of that part.

A headroom detector in bgr_startup, high once VDD exceeds VO by a PTAT drop
of 0.17 V at -20 C to 0.24 V at 85 C, held BUFEN until the core amplifier had
left saturation, and removed the overshoot (last row). It broke the operating
points, however. The insertion deck of the whole bench at tt fell back to a
transient at two of its six points, and the fallback ended with BUFEN low. A
DC sweep of VDD from 1.0 V, each point solved afresh, found several states
between 1.385 and 1.425 V (VO at 0.66, 1.11 or 1.27 to 1.33 V) and stopped
there, with or without the detector, so the macro has no single state just
above the VDD detector's level, and the gate made BUFEN depend on which one
the solver found. A lower-resistance reference (160 and 400 kOhm), low-VT or
short-load variants, pull-downs of the detector output by the bias start-up
or the VO detector, the amplifier changes above and a latch cleared by the
VDD detector all still fell back. A latch that the detector sets and only EN
clears converged on the nominal die but fell back at one point of seeds 1
and 2, and it was set at the start of the ramp, while VO was still low. Set only while the VDD detector was also high, it
converged on the nominal die and fell back at one and two points of seeds 1
and 2. The detector was withdrawn.

The crossing runs then showed that the 270 kOhm replica lowered the
rejection at 1 MHz at ff, 1.62 V and 85 C to 19.5 dB, below the
specification's 20 dB (18.98 dB with 180 kOhm, 21.1 dB with 240 kOhm, psrr
bench, LEVEL 0 worst). A 6 um diode with 270 kOhm gave 16.4 dB there and
2.54% on the ff_hot ramp, and 240 kOhm with the 2 um diode 1.32%. The buffer
keeps the 240 kOhm replica and the 2 um diode. The slow-ramp row
stays open at the fast nfet corners with the figures of the datasheet, and
removing the macro's several states near the VDD detector's level is the
next step.

With the 240 kOhm replica the psrr and loop benches found every operating
point without the transient fallback at tt, ss_cold, ff_hot, sf, fs and
three crossings (commit fcfda6d), where the 180 kOhm buffer fell back at
LEVEL 0 at ss_cold (note 29) and the 270 kOhm one at ss_cold and sf. Source
stepping ramps VDD through the range below 1.42 V where the buffer held
VREF at the supply, so the buffer's second state was the likely obstacle.
The own pending row of the psrr operating point is removed.

38 CI time
==========

The review's clean-clone run of ``.ci/run`` took 70 min 28 s on 8 cores,
most of it in the trim bench (24 runs of about 8 min), because every point of
a temperature sweep restarted with gmin stepping (note 3). The trimmed sweeps
now start each point from the last one's solution, in segments of at most
55 C that each begin from nodesets of one cold point, and the model bench's
fit and comparison sweeps do the same. A point that does not converge warm
falls back to gmin stepping.

Two seeds at tt and ss_cold were run through the trim bench with both paths
(``signoff sim``, extracted core, same circuit). The largest VREF difference
over every point of every trimmed sweep is 1.13 uV (member 2, 80 C), the
insertion readings are identical, and every code and the drift, step, vref27
and predict figures agree. The hysteresis figures of the trip transients
differ by up to 46 uV, because a 0.06 uV shift of the triangle's centre
changes the transient's time-step grid. The trimmed sweeps took 9% less CPU
over the four samples (-16.5% of the whole run at tt, +0.5% at ss_cold),
because 5 to 11 of the 43 points still fall back and pay for their failed
warm attempt at ss_cold.

The table gives wall and CPU time per bench of the spec group of a
clean-clone run of ``.ci/run`` on commit ac93002, whose circuit and benches
equal those of commit 999ff38 (``make times``, 2664 s for the spec group).
That run was stopped during its faults group.

========  ====  ========  ===============  ===============
Bench     Runs  Wall (s)  Longest run (s)  ngspice CPU (s)
========  ====  ========  ===============  ===============
trim      24    9129      435              9074
whole     9     4194      514              4176
hunt      6     2203      414              2188
model     3     1429      494              1416
enstart   3     1406      487              not logged
linestep  3     541       205              not logged
ripple    1     478       478              not logged
loop      3     270       116              not logged
psrr      3     265       96               not logged
slowramp  3     202       69               not logged
ctrl      3     106       36               86
logic     1     5         5                not logged
resnoise  3     2         1                not logged
flow      1     1         1                not logged
========  ====  ========  ===============  ===============

The run of commit 999ff38 took 58 min 9 s for the whole of ``.ci/run``
(clean clone, empty HOME, 8 cores), against the design target of 40
minutes, which is missed. The trim bench fell from about 11,700 to 9,100 s
of ngspice CPU, the model bench from 1,950 to 1,400 s, and the enstart bench
grew to about 1,400 s with its 20 ns step (note 26).


39 Comparator samples ahead of VREF
===================================

CORE_OK released the controller about 10 us after the start of the ramp,
but the buffer starts only at BUFEN, 6 to 9 us later, and VREF, from which
the comparator thresholds are taken, came within 0.1% of its final value
only 23 to 29 us after BUFEN. A falling clock edge in that window sampled
both comparators cold, and the register loaded member 0 at the next rising
edge over the member that the direct decode had already selected, and kept
it for a clock period. The whole bench missed it, because its first falling
edge came just after the comparators turned hot at ff_hot.

The phase bench puts the first falling edge at eight phases of one period
after the 10 us ramp, and phase_en at four after EN rises at full VDD, on
the trimmed nominal die with its controller. Before the fix (commit 567c992,
``signoff sim``, extracted core) four of the eight ramp phases at ff_hot
read 0.12 to 0.384% at 70 us and two of the four EN phases 0.384%, where
member 0 or 1 stood in for member 2 or had only just left. At tt four ramp
phases and two EN phases still held member 0 over member 1 at 70 us (up to
0.045%). The same ff_hot case with VDD fed through the
package of the ripple bench read the same 0.384%, at 5.4 times the CPU time,
so the benches keep the 1 Ohm supply of the whole bench.

CORE_OK now reaches the controller only after an RC delay that starts at
BUFEN, 8.4 MOhm of res_high_po into 10 pF of MIM, and BUFEN falling clears it
at once. Until then the direct decode drives the trees, as before, so the
first sample that the register loads already agrees with it. A first cut of
5.6 MOhm released CORE_OK 25 us after BUFEN at ff_hot, only 1.7 us after
VREF had come within 0.1%, because VREF's settling there is set by the
buffer's start more than by the passives, which are fast at that corner.
The table gives the kept delay with the first falling edge at 25 us (phase
bench, commit 0d210a0, extracted core).

==============================  ===========  ===========  ===========
Event after the ramp's start    tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
BUFEN (us)                      19.5         23.9         16.6
VREF within 0.1% (us)           46.6         52.8         40.0
CORE_OK (us)                    64.8         77.4         54.4
==============================  ===========  ===========  ===========

With the fix every ramp and EN phase gives the right member at 70 us at tt,
ss_cold and ff_hot. The errors are recorded in the datasheet (section 4.4).
The whole, hunt, enstart and slowramp benches still meet their rows at the
three corners, with CORE_OK rising once. The 1 ms ramp at ss_cold now
overshoots 0.41% instead of 0.10% (slowramp bench, commits 0d210a0 and
567c992). With VO, BUFEN and VTAP saved, both runs show the same ringing of
VREF as the buffer starts near 1.53 V while VO still stands 40 mV high
(note 37), and BUFEN rose 0.7 us earlier in the later run, so its peak fell
on a higher swing. At ff_hot the overshoot is 1.32% in both.

The skew corners and the crossings were run with ``make skew`` and
``make crossings`` on commit 2c0208d, which adds both phase benches to their
short benches. The table gives the worst phase of each bench, and the
slow-ramp overshoot of the same runs.

==================  ==============  ==============  ================
Corner              phase (%)       phase_en (%)    slowramp (%)
==================  ==============  ==============  ================
sf                  0.00007         0.0050          0.0032
fs                  0.00026         0.012           3.19
ss, 1.62 V, 85 C    0.0070          0.459           0.017
ff, 1.62 V, 85 C    0.000003        0.00005         1.16
ff, 1.98 V, -20 C   0.0000001       0.0000001       7.29
ss, 1.98 V, -20 C   0.00006         0.039           1.23
==================  ==============  ==============  ================

The start after EN misses 0.1% at ss, 1.62 V and 85 C, with the right
member at every phase. There the comparators turn hot only once VREF passes
about 91% of its final value, 44 to 47 us after EN, and the member change
from 0 to 2 that the direct decode makes then needs about 10 us of VO
slewing by the core amplifier (21 mV), so VREF comes within 0.1% 65 us after
EN. The same runs on commit 567c992, before the reference delay, read 0.44
to 1.39%. The enstart bench, whose member is fixed, reads 0.059% there. The
miss is recorded here and is not mended. At the crossings the trimmed drift
of the two seeds is 2.21 to 3.51 ppm/C and the worst step 0.24 mV, and the
line step of 5.5 to 8.1 mV misses the own 5 mV target as in note 33. The
skew trim of eight seeds gives 2.30 to 4.91 ppm/C at sf and 2.51 to
4.11 ppm/C at fs, with worst steps of 0.27 and 0.26 mV, and the prediction
rows miss as before (0.49 and 0.39 mV for the curve, 0.13 and 0.16 mV for
the step).

The clean-clone run of commit dcf1bac found one operating point of the psrr
bench at ss_cold only by ngspice's transient fallback, where commit e30d21a
converged by gmin and source stepping (``signoff sim``, both reproduced).
The reference delay adds no loop, but its resistor loads BUFEN while source
stepping passes the macro's several states near the VDD detector's level
(note 37). Driving the delay from an inverter of its own on bendb, so that
BUFEN carries no new load, converged that point without the fallback in one
``signoff sim`` run at ss_cold. It was not taken in, because the rest of the
sign-off was not run again on it. The same run judged the planted fault
with the threshold taps exchanged at ff_hot, whose model seed deck had
fallen back before, so the pending row for that fault was removed.
