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
raised to 6 uA with a 12 pF cascode-gate filter for 1 MHz rejection, which
leaves 56.7 degrees at ff_hot in the clean-clone sign-off run.

6 VO overshoot on supply ramps (open)
=====================================

The core amplifier drives VO up by itself while VDD is still rising, and VO
peaks 5.6 to 8.7% above its final value on a 10 us ramp (development deck,
schematic, all three corners). On the 1 ms ramp at ss_cold VO follows VDD to
1.34 V while VDD is below about 1.45 V, because the core amplifier cannot
regulate there (slowramp bench, schematic). The buffer now waits for the VDD
and VO detectors (note 19), but those trip at about 1.43 V at ss_cold, while
VO is still swinging, so VREF still overshoots 10.6% on the 1 ms ramp.
Holding the core amplifier off until the VDD detector trips was also tried:
VO then starts at 1.43 V, overshoots to 1.44 V and VREF overshoots 12.4%
(same bench). The remaining route is a buffer enable that waits until the core
amplifier has headroom, or a core amplifier that regulates down to 1.4 V.

7 Member 3 for one gate delay at gate level (open)
==================================================

Going from member 1 (01) to member 2 (10) flips both bits of MEMBER, so the
synthesised controller can show 11 for about 1 ns (the controller testbench
counts 8 such unit-delay transients in the gate netlist). The RTL never shows
it. The member tree's member-3 leaves repeat member 2, so the tap is valid
for that nanosecond, and the VTAP filter removes it. A break-before-make
register order is the fix.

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

12 SLOPE and STEP ranges against the mismatch spread (open)
===========================================================

In the sign-off run of the previous revision (schematic, 8 seeds a corner)
seed 7 needed SLOPE 16 at every corner. In the sign-off run of this revision
(extracted core, 8 seeds at each of the three corners) the routine refuses
seeds 3 and 6 at every corner, because SLOPE would need 16 and -1, and seed 7,
because STEP0 would need 8; the 14 trimmed seeds chose SLOPE 2 to 14. The
untrimmed inflection therefore spreads over more than the 70 C that SLOPE
covers. The core amplifier offset is the largest term: an offset at its
inputs adds to the delta VBE across R3 (about 54 mV), so 1 mV moves the PTAT
weight by about 2%, close to the 2.6% between members, which is eight SLOPE
codes. The offset Monte Carlo gives a sigma of 1.09 mV (doc/design_review.rst,
section 3.1), so the spread is about six codes a sigma. A wider SLOPE range
needs a longer PTAT section and a sixth select bit (the specification fixes a
4-bit SLOPE pin, so two taps a code), and a smaller spread needs a core
amplifier input pair of several times the area or chopping. Neither is built
yet. ``make spread`` prints the codes of 30 seeds at each corner for the
decision.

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

26 CORE_OK glitch during the supply ramp (open)
===============================================

In a start-up at 54 C (tt, hunt bench, extracted core) CORE_OK rose at
9.05 us, fell 18 ns later and rose again at 9.12 us, while VDD was still
ramping. No clock edge falls in between, so the controller only leaves reset
twice. The benches take the last rise and print the number of rises. The
latch's reset inputs (the bias start-up and the VDD detector) are the likely
cause, and are not yet examined.

27 Crossings of the ranges
==========================

``make crossings`` (scripts/crossings.sh) runs psrr, loop, enstart, slowramp
and trim at two seeds at the four crossings that the three corners do not
cover: ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and
-20 C, and ss at 1.98 V and -20 C. The figures below come from its run on
this revision (extracted core, the other blocks schematic, seeds 1 and 2).

============================  ===========  ===========  ===========  ===========
Figure                        ss 1.62 85   ff 1.62 85   ff 1.98 -20  ss 1.98 -20
============================  ===========  ===========  ===========  ===========
psrr_1k_db, worst LEVEL       63.3         69.9         68.0         62.4
psrr_1m_db, worst LEVEL       23.9         20.8         24.9         26.2
pm_deg, worst loop            65.7         63.6         66.4         68.2
enstart settle_err_pct        0.0044       0.0001       0.0001       0.0051
enstart overshoot_pct         0.024        0.039        0.80         0.18
slowramp settle_err_pct       0.012        0.0044       0.0058       0.016
slowramp overshoot_pct        0.90         0.35         10.6         16.4
trim drift_ppm                3.0 to 4.0   7.3 to 9.0   see below    4.2 to 4.9
trim step_mv, worst           0.23         0.23         see below    0.33
trim vref27_v                 1.1999 to    1.2001       see below    1.1995
                              1.2001
============================  ===========  ===========  ===========  ===========

Two misses were found. The slow-ramp overshoot of note 6 reaches 10.6% and
16.4% at 1.98 V and -20 C, where VDD passes the region in which the core
amplifier cannot regulate more slowly than on the 1.62 V ramp; it stays on the
pending list with that row. At ff, 1.98 V and -20 C one of the two trim runs
stopped on a singular matrix in the operating point of the member 1 sweep
(seed 1), so that crossing has no trim figure; the cause is not yet found.
The prediction rows miss their holds at every crossing (0.09 to 0.67 mV for
the curve, up to 0.17 mV for the step), as at the corners (note 11).
