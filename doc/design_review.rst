=================================
BGR1V2 Design Review Findings
=================================

1 Findings
==========

The plan of the macro was reviewed before design work by reviewers who had no
part in it (DR-1 to DR-10), and revision 3 was reviewed after the first whole
circuit had been measured (DR-11 to DR-18). Both reviews worked failing cases
by hand from the kit's model cards and the netlists. The table below lists
each finding with its severity, the fix taken into the design and the bench
figure or test that shows it. A fix marked open is not yet shown by its run,
and the item is on the pending list or in the design notes. The review runs
named in the table are described in section 3.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The core loop's feedback factor (about 0.08) is twelve times below the
       buffer's (0.97), so at a handover the VO step arrives late and VREF
       dips by about 10 mV.
     - serious
     - Compensate the core instance separately and match the paths. Both
       halves of a handover pass the VTAP filter (DR-12), and the member
       tree's select lines turn over in about 1.3 us, as VO does through the
       core loop.
     - whole bench, handover_mv at each forced handover. loop bench, both
       crossovers.
   * - DR-2
     - Plain Miller output stages pass VDD to the output above the dominant
       pole, about 12 dB at 1 MHz.
     - serious
     - Cascode (indirect) Miller compensation in both amplifiers, returned
       into an input cascode in the core amplifier, a fixed 500 kOhm with
       5 pF ahead of VTAP, and 1 pF from SENSE to VFB.
     - psrr bench, VREF and VO against VDD at 1 kHz and 1 MHz.
   * - DR-3
     - Thresholds taken from VO move 7 mV at a handover and carry the core
       offset times 11.
     - serious
     - Both thresholds are taps of the feedback divider on SENSE.
     - trim bench, trip temperatures of both comparators in every forced
       member, up and down.
   * - DR-4
     - The step where the member really changes exceeds 0.4 mV when judged
       only at 17 and 52 C.
     - serious
     - STEP of 0.25 mV. The bench judges the step at the nominal triggers and
       at every measured trip.
     - trim bench, step_mv at 17 and 52 C and at each trip.
   * - DR-5
     - 1 nA of leakage on a PTAT tap reaches VO times 11.
     - serious
     - Every PTAT tap is within 1.5 mV of its neighbours, so off switches see
       almost no drain voltage. A dummy path of five switches matches the A
       input.
     - Direct-leaf run (section 3.2, ff_hot, extracted core): VREF moves
       +22 to +44 uV when the tree is replaced by its selected tap, and the
       drift moves from 5.43 to 5.56 ppm/C.
   * - DR-6
     - The resistor temperature coefficient raises the curvature, and a 2.2%
       member step puts the inflections at 7, 35 and 65 C.
     - serious
     - Member step of eight SLOPE codes, set by simulation (inflections near
       0, 32 and 68 C at tt). Curvature is a design constant of the trim
       routine.
     - trim bench, inflection of each member after trim, drift_ppm.
   * - DR-7
     - A member locked in before VO settles, or member 3 during a clockless
       acquisition.
     - serious
     - The member register loads comparator samples taken on falling edges
       after CORE_OK, at the first two rising edges that have one, so each
       sample has half a period to resolve. Thermometer decode of the
       comparators. The buffer, and with it VREF and the thresholds, starts
       5 us after the VDD and VO detectors.
     - controller testbench (every bit order). whole bench, member_ok.
       Clock-skew run (section 3.3, ff_hot, extracted core): member_ok 1
       with the first edge 41.7, 49.7 and 99.4 ns after CORE_OK, but member 0
       is driven for 61 us during acquisition and VREF is 0.48% low at
       70 us (run on the earlier acquisition, section 3.4). Fixed in the
       controller; the run is to be repeated.
   * - DR-8
     - FORCE sampled without a synchroniser shows a third member when both
       bits change.
     - moderate
     - Two flip-flops on FORCE and two equal samples before a change.
     - controller testbench, FORCE bits skewed around a clock edge.
   * - DR-9
     - A 4 um2 input pair gives 44 mV of VO spread and saturates LEVEL.
     - moderate
     - Core amplifier input devices of 64 um2 each.
     - trim bench, vref27_untrimmed_v and level_code over the seeds. The
       routine refuses a saturated code.
   * - DR-10
     - A core loop near 40 kHz settles to 0.1% in 21 to 34 us.
     - moderate
     - Core loop crossover near 240 kHz.
     - whole bench, settle_err_pct at 70 us.
   * - DR-11
     - With the core output stage held until CORE_OK only the kick drives
       VO, and it releases below 1.0 V, where SA - SB (14 to 15 mV) lies
       outside the 9 to 10.5 mV detector window. VO parks and CORE_OK never
       rises.
     - serious
     - The core output stage is not held. BUFEN enables the buffer 5 us
       after the VDD and VO detectors are high, without CORE_OK's latch, and
       VTAP is held at VSS until then.
     - whole, slowramp and enstart benches at every corner, core_ok_us.
       Offset runs (section 3.1, extracted core): with the core amplifier
       offset at plus and minus 3 sigma (3.3 mV) CORE_OK rises at 9.34 us at
       tt, 11.32 us at ss_cold and 7.79 to 7.84 us at ff_hot, the right
       member is acquired and member_ok is 1. At ff_hot VREF was 0.33 to
       0.37% low at 70 us on the earlier acquisition (DR-7, section 3.4).
   * - DR-12
     - The handover dip moves the thresholds by 5 to 12 C against 2 C of
       hysteresis, so a start-up near 19 or 54 C hunts between members.
     - serious
     - The member tree sits on a member string on VO ahead of the 500 kOhm
       and 5 pF VTAP filter, and the SENSE divider keeps one ratio. The
       member register drives the trees from the first clock edge with
       CORE_OK high, and comparator samples are ignored for two clock
       periods after a member change.
     - whole bench, handover row (1 mV) at each corner. hunt bench at 19 C
       and 54 C at each corner, row startup_hunt.
   * - DR-13
     - Trip search by temperature bisection needs about 24 extra runs a
       seed and exceeds the CPU budget.
     - serious
     - Each trip is read from one transient at a fixed temperature near its
       trigger, with the comparator state carried, and converted to
       temperature through the sweep's VA and threshold curves.
     - trim bench, trip_hot17_rise_c, trip_hot17_fall_c, trip_hot52_rise_c,
       trip_hot52_fall_c and both hystereses. The clean-clone CI time is in
       the README.
   * - DR-14
     - A planted fault smaller than a row's window (Q1 moved out of the
       centre, a threshold tap one unit off) turns no row from pass to fail.
     - moderate
     - Plant larger slips: the two threshold taps exchanged, caught by a
       row on the fitted trips, and a shorted R3 unit, caught by the
       core-alone row.
     - fault_layout (shorted R3 segment) is caught by core_vo in
       signoff/bgr_core.toml, fault_circuit (SA and SB exchanged) by
       psrr_vref_op. The threshold-tap fault and its fitted-trip row need the
       model and are not built.
   * - DR-15
     - A step is the difference of two predicted curves, so 0.15 mV a curve
       allows 0.30 mV of step error, and the step total reaches 0.41 to
       0.60 mV.
     - moderate
     - The predicted step at each trigger is held within 0.10 mV and the
       composite curve within 0.15 mV, with one set of routine constants
       for every corner.
     - trim bench, rows predict_step and predict_curve for every seed. The
       routine reads SLOPE off the tap family and uses one minimax curvature
       set; predict_curve stays open at ff_hot (design note 11).
   * - DR-16
     - ptat_sel = 8 member + SLOPE already uses all 32 taps, so a wider
       SLOPE step wraps member 2 to tap 0 unless the section and tree grow.
     - moderate
     - The SLOPE range is decided from the 30-seed run before the core's
       device list is frozen, and the mapping is kept in one source that
       the benches test against the RTL.
     - controller bench (ctrl_sequence) and the controller testbench
       against the RTL. The 30-seed run and the longer section are open
       (one seed in eight needs SLOPE 16).
   * - DR-17
     - The whole bench simulates the yosys netlist without a clock tree,
       while the flow builds one and repairs hold.
     - moderate
     - Once the flow exists, make builds the routed controller and the
       whole bench simulates its final netlist.
     - Open: the controller has not been through the flow.
   * - DR-18
     - Kit cell netlists carry no junction areas, so ngspice takes 1 to 2 ns
       steps across clock edges and a flip-flop can settle in the wrong
       state, depending on options that should not matter.
     - serious
     - The controller's gate netlist runs in Icarus through ngspice d_cosim,
       behind kit buffer cells on every pin.
     - controller bench (ctrl_sequence) at every corner, main at the three
       corners. The review runs of section 3 (tt, ss_cold and ff_hot) ran the
       whole FORCE sequence with no select fault.

2 Cases from the second reading
===============================

A second reading of the plan and the specification gave four more cases. Each
was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A fixed CORE_OK level near VO's final value never trips on a die whose
       core offset leaves VO low, so FORCE and debounce are lost.
     - serious
     - CORE_OK is set when VO passes a low fixed level and the core amplifier
       inputs have crossed, then latched. It does not depend on the die's
       final VO.
     - startup bench. whole bench over the seeds is open.
   * - R2-2
     - The level tap's own resistance sets the VTAP filter, and falls at high
       LEVEL codes.
     - moderate
     - A fixed 500 kOhm sits between the member tree and the 5 pF MIM.
     - psrr bench at LEVEL 0, 64 and 127.
   * - R2-3
     - Start-up overshoot is judged only on the 10 us ramp.
     - moderate
     - The slow ramp and an EN start at full supply are benches of their own,
       with overshoot rows.
     - slowramp and enstart benches, rows startup_slow_overshoot,
       startup_en and startup_en_overshoot.
   * - R2-4
     - Using STEP1 as a fine level trim leaves STEP0 and STEP2 short of
       range.
     - moderate
     - STEP1 stays at code 4 and the level is set by LEVEL alone.
     - trim routine tests, trim bench codes over the seeds.

3 Review runs
=============

Three runs check the fixes of DR-5, DR-7 and DR-11 on the whole macro. Each
is a command bench of benches/review_bench.py, run through ``signoff sim`` on
the scratch configuration build/dev/review.toml, which scripts/review_runs.py
writes from signoff/bgr.toml and runs with ``make review-runs`` (outside CI).
The core is its extracted layout (C only), the other analog blocks are
schematics, and the controller's gate netlist runs in Icarus through d_cosim.
Every run is the nominal die, without mismatch. The run folders are under
build/dev/runs.

3.1 Core amplifier offset
-------------------------

The input offset of the core amplifier was taken from a 64-sample Monte Carlo
of benches/review_vos.sp, the core amplifier instance as a unity-gain follower
at 0.8 V (tt, schematic). It gives a mean of 0.02 mV and a sigma of 1.09 mV,
so 3 sigma is 3.3 mV. The run writes a copy of bgr_analog into its folder with
a test source of plus or minus 3.3 mV in series with the non-inverting core
amplifier input (SA). The source is a test stimulus of the bench and is not
part of the product. The trim readings and the whole deck both use the copy,
so the codes come from the offset die. The table below gives the figures of
``make review-runs`` (benches review_offset_plus and review_offset_minus,
extracted core).

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 12 12 10 12 8

   * - Offset
     - Corner
     - SLOPE, LEVEL
     - VO (V)
     - core_ok_us
     - Acquired member
     - member_ok
     - VREF (V)
     - Error at 70 us (%)
   * - +3.3 mV
     - tt
     - 5, 30
     - 1.2730
     - 9.34
     - 1
     - 1
     - 1.19940
     - 0.026
   * - -3.3 mV
     - tt
     - 6, 111
     - 1.1813
     - 9.34
     - 1
     - 1
     - 1.19967
     - 0.033
   * - +3.3 mV
     - ss_cold
     - 4, 31
     - 1.2599
     - 11.32
     - 0
     - 1
     - 1.20021
     - 0.011
   * - -3.3 mV
     - ss_cold
     - 5, 112
     - 1.1699
     - 11.32
     - 0
     - 1
     - 1.20064
     - 0.039
   * - +3.3 mV
     - ff_hot
     - 7, 29
     - 1.2894
     - 7.79
     - 2
     - 1
     - 1.19947
     - 0.333
   * - -3.3 mV
     - ff_hot
     - 7, 111
     - 1.1940
     - 7.84
     - 2
     - 1
     - 1.19900
     - 0.370

VREF is the mean from 110 to 128 us, and the error at 70 us is taken against
it. In every run CORE_OK rose, the member for the temperature was acquired,
every FORCE code took effect at the fifth clock edge after it changed and was
held (member_ok), and no select disagreed with MEMBER for longer than 20 ns
after CORE_OK. The forced handovers moved VREF by 1.19 to 1.26 mV at tt,
1.58 to 1.65 mV at ss_cold and 3.56 to 6.20 mV at ff_hot. LEVEL stays inside
its range (29 to 112 of 0 to 127). These runs keep the whole bench's clock,
whose first edge comes at 15.3 us. At tt and ff_hot the register drives
member 0 for 61 us during acquisition, as in section 3.3. Members 0 and 1 lie
close at 27 C, so VREF still settles at tt, but at ff_hot member 2 arrives at
76.3 us and VREF is 0.33 to 0.37% low at 70 us.
The +3.3 mV runs logged one or two d_cosim time reversals of 0.2 to 0.8 ns
near CORE_OK, which the review bench reports and accepts.

3.2 Direct PTAT leaf
--------------------

The run trims the die and sweeps each forced member with the PTAT tree in
place, as the trim bench does, and then sweeps each member again from a copy
of the cell netlist in which every switch of the tree is removed and the tap
that the member's ptat_sel selects is tied to SB by a 0 V source. The copy is
written in the run folder and is not part of the product. The dummy path on
the A input is kept. The copy was also trimmed on its own readings, and gave
the same codes (SLOPE 8, LEVEL 68, STEP 5, 4, 4), so both sweeps use one set
of codes. Both drifts use the trips measured with the tree. The table below
gives the difference of VREF at the load, leaf wired direct minus tree, from
``make review-runs`` (bench review_direct, ff_hot, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Member
     - -20 C (uV)
     - 25 C (uV)
     - 70 C (uV)
     - 85 C (uV)
     - Largest (uV)
   * - 0 (selected tap pt_23)
     - +22.0
     - +33.6
     - not swept
     - not swept
     - +34.9 at 30 C
   * - 1 (pt_15)
     - +22.2
     - +34.1
     - +44.3
     - +41.3
     - +44.3 at 70 C
   * - 2 (pt_7)
     - not swept
     - not swept
     - +42.1
     - +39.2
     - +42.1 at 70 C

The drift of the composite curve is 5.43 ppm/C with the tree and
5.56 ppm/C with the leaf wired direct. The difference rises almost linearly
with temperature up to 70 C, which the trim at 27 C and 70 C removes, and
turns down by 3 uV from 70 to 85 C, where it lies about 6 uV below the line
through the two insertions. Referred to the core amplifier input (divided by
about 12) the whole difference is under 4 uV at 85 C, against the 10 uV of
the leakage budget.

3.3 Clock edge after CORE_OK
----------------------------

The run first finds CORE_OK from a 20 us run with the whole bench's clock,
then moves the clock source's delay until the first CLK edge lies the wanted
time after CORE_OK, each step a 20 us run that repeats the start of the full
one. CORE_OK rises at 7.82 us at ff_hot, before the end of the 10 us ramp, so
the edge near CORE_OK is the first clock edge of the run. Every time point
after CORE_OK is checked for MEMBER, ptat_sel and fb_sel. The table below
gives the figures of ``make review-runs`` (benches review_skew_early,
review_skew_0, review_skew_50 and review_skew_100, ff_hot, extracted core).
review_skew_early puts the edge 50 ns before CORE_OK.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 10 12 14

   * - Bench
     - Edge after CORE_OK (ns)
     - core_ok_us
     - Member from the first edge
     - Member 0 time (us)
     - member_ok
     - VREF at 70 us (V)
     - Error at 70 us (%)
   * - review_skew_early
     - -49.6
     - 7.864
     - 0, 2 at 68.85 us
     - 30.5
     - 1
     - 1.19337
     - 0.472
   * - review_skew_0
     - 41.7
     - 7.815
     - 0, 2 at 68.90 us
     - 61.0
     - 1
     - 1.19330
     - 0.478
   * - review_skew_50
     - 49.7
     - 7.815
     - 0, 2 at 68.90 us
     - 61.0
     - 1
     - 1.19329
     - 0.479
   * - review_skew_100
     - 99.4
     - 7.815
     - 0, 2 at 68.95 us
     - 61.0
     - 1
     - 1.19321
     - 0.485

The error at 70 us is taken against the mean VREF from 110 to 128 us,
1.19903 V in all four runs, and fails the 0.1% of the startup row. No select
disagreed with MEMBER for longer than 20 ns, member 2 was held from the end of
acquisition to the first FORCE, and every FORCE code took effect at the fifth
clock edge after it changed, so member_ok is 1. The member is wrong while the
register drives the trees during acquisition. At the first edge after CORE_OK
the register loads the comparator sample of an edge before the release, and
at the second edge the sample of the first edge, both taken while VREF and
the comparator thresholds are still rising. VREF is 0.90 V at 10 us and
1.166 V at 20 us, and the comparators read hot at 15.6 us (17 C) and 18.6 us
(52 C) in review_skew_50. Member 0 is therefore driven for two clock periods, and the
handover to member 2 at 68.9 us is 1 us before the 70 us sample. With the
edge 50 ns before CORE_OK that edge is taken in reset, the raw decode moves
MEMBER to 1 and 2 as the comparators resolve, and the register loads member 0
for one clock period from 38.3 us. In that run MEMBER passed through 3 for
less than 20 ns while the raw decode moved from 1 to 2.

The edge could not be placed from 0 to 41 ns after CORE_OK. In the 20 us
search runs an edge up to about 45 ns before the free CORE_OK time delayed
CORE_OK to 9 to 50 ns after the edge. The cause of that shift was not
found. Runs with the edge at or before CORE_OK logged d_cosim time
reversals of 0.8 to 0.9 ns, when ngspice rejected a step after Icarus had
advanced (two in the full review_skew_early run). The full runs with the edge
after CORE_OK logged none.

3.4 Failures found
------------------

The runs of this section were made on the revision before the acquisition
and start-up changes below, and are to be repeated with ``make review-runs``.
They found one design failure and two faults of the whole bench.

Stale member during acquisition (DR-7). CORE_OK rose during the VDD ramp
(7.82 us at ff_hot, 9.34 us at tt), before VREF and the comparator
thresholds were up, and the member register loaded samples from the
rising-edge synchroniser that read member 0. At ff_hot member 0 was driven
for 61 us and VREF was 0.33 to 0.48% low at 70 us. The register now loads
samples taken on falling edges after CORE_OK, at the first two rising edges
that have one, and the whole bench at ff_hot then read 0.0000% at 70 us and
the right member (design note 21).

FORCE windows of the whole bench. A FORCE code reaches the member register at
the fifth clock edge after it changes, up to 153 us later, while the whole
bench changed FORCE after 140 us. Its FORCE changes are now 170 us apart.

Time reversals in the whole bench. When ngspice abandons a step after Icarus
has advanced, the d_cosim shim logs an error and the run stops. The
controller model now has an output delay of 100 ns, the benches' largest
step, so an output never cuts a step (design note 23). The review bench still
accepts and counts such lines.
