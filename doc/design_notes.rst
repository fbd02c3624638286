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
9.2e-4, about 1.1 mV.

3 Every DC sweep point fell back to gmin stepping
=================================================

A trimmed sweep of 106 points took ten minutes. Outside sign-off the same
deck converged in about 30 Newton iterations a point, but sign-off runs
ngspice with the kit's compatibility mode (ngbehavior=hsa), and in that mode
every point of a temperature sweep restarts with gmin stepping, about 3 s a
point. Raising itl2, gmin or the tolerances did not change this, and a sweep
without the mode read a 70 uV jump that the mode does not show, so the mode
was kept. The trim decks now sweep 2 C a point and only over the range where
each member is needed (141 points a seed). A reset after alterparam reloads
the netlist (17 s or more), so each member is its own run with its codes in
the netlist. The trips are read on the 2 C grid, within 1 C.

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

6 VO overshoot on the 10 us ramp (open)
=======================================

The core amplifier drives VO up by itself while VDD is still rising, before
the bias has started, and VO peaks 5.6 to 8.7% above its final value
(development deck with a 10 us ramp, schematic, all three corners). VREF does
not follow, because the VTAP filter and the buffer are slower: the whole bench
reads at most 0.28% of VREF overshoot. The fix is a start-up hold of the core
amplifier's output stage until the bias is up.

7 Member 3 for one gate delay at gate level (open)
==================================================

Going from member 1 (01) to member 2 (10) flips both bits of MEMBER, so the
synthesised controller can show 11 for about 1 ns. The RTL never shows it. The
analog trees see the same select bits, so the feedback tree passes a member-2
tap (its member-3 leaves repeat member 2) for that nanosecond. The glitch is
kept in the handover figure of the whole bench. A break-before-make register
order is the fix.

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

11 Curvature constant of the trim routine (open)
================================================

The routine predicts each member from its chord and the shared curvature
q(T) = c2 (T - 35)^2 + c3 (T - 35)^3 with c2 = -0.63 uV/C^2 and
c3 = 1.0e-9 V/C^3, the values taken from the plan. A cubic fit of the trimmed
member 1 sweep at tt (trim bench, schematic) gives c2 = -0.632 uV/C^2 and
c3 = -3.3e-10 V/C^3, and member 0 gives +2.9e-10. The difference in c3 moves
the predicted curve by about 0.1 mV at the ends of the range, so the chosen
SLOPE can be one code off the best. The table and the routine's known-answer
tests are to be updated together from the corner fits.

12 SLOPE saturates on one mismatch seed (open)
==============================================

In the sign-off run of this revision (schematic, 8 seeds a corner) seed 7
needs SLOPE 16 at every corner: at tt the routine predicts a box of 0.48 mV
there against 0.92 mV at code 15, and refuses the die. Its untrimmed inflection lies
beyond the 35 C that SLOPE covers on either side. The spread comes from the
resistor and pnp mismatch in R3 against the sense lift (R3 is the difference
of two 40 to 62 kOhm resistors) and from the core amplifier offset. Either a
wider SLOPE range (a longer PTAT section) or larger units in R3 and the sense
lift is needed.

13 Step at the trips above 0.4 mV (open)
========================================

On several seeds the member step at the measured trips reaches 0.47 to
0.80 mV at ss_cold, 0.89 mV at tt and 0.92 mV at ff_hot. The drift of one
seed at tt (14.4 ppm/C) and three at ff_hot (12.3 to 14.8 ppm/C) is also over
12 ppm/C. The routine predicts each step at the nominal trigger
temperature with the plan's curvature constant (note 11), and the sweeps read
trips on a 2 C grid, so a step is judged up to 1 C away from the real trip.
The fit of the curvature at each corner and a finer sweep near the trips are
the next steps.

14 Whole bench at ss_cold and ff_hot (open)
===========================================

At ss_cold the member register took member 2 at the end of acquisition at
-20 C, although the member output had shown member 0 from 10 us on. At ff_hot
FORCE 10 gave member 2, and the member then moved through 0 and 1 before the
next FORCE took effect, so the bench stopped on a second crossing of the
member bit. The comparator outputs were not recorded in these runs, and the
cause (a comparator output between the logic thresholds while its bias
starts, or the FORCE synchroniser) is not yet found.

15 Handover transient of 13 to 16 mV (open)
===========================================

Each forced handover moves VREF by 13 to 16 mV for several microseconds
(whole bench, all corners). The feedback tap changes at once, while VO and
VTAP follow through the core loop and the 500 kOhm and 3.2 pF filter. The
paths are not yet matched (design review finding DR-1).

16 Transient operating point in a trimmed sweep (open)
======================================================

On ss_cold seed 3 one point of the member 1 sweep failed gmin and source
stepping, and ngspice went on from a transient operating point. The bench
treats that as a failed simulation, so the seed gives no figures. Under the
kit's compatibility mode every point of a temperature sweep starts again with
gmin stepping, which also sets the run time (about 4 s a point).
