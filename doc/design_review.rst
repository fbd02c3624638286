=================================
BGR1V2 Design Review Findings
=================================

1 Findings
==========

The plan of the macro was reviewed before design work by reviewers who had no
part in it (DR-1 to DR-10), and revision 3 was reviewed after the first whole
circuit had been measured (DR-11 to DR-18). Revision 4, which adds trim
modes in a heater window and draws every analog leaf, was reviewed as DR-19
to DR-23. Runs outside CI on the built macro gave DR-24, and a review of a
draft that returned the core to a 1:8 array gave DR-25 to DR-29, after which
the draft's return to 1:8 was withdrawn. The reviews worked failing cases by
hand from the kit's model cards and the netlists. The table below lists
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
       tree's select lines turn over in about 3.3 us, as VO does through the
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
       about 10 us after the VDD and VO detectors.
     - controller testbench (every bit order). whole bench, member_ok.
       Clock-skew runs (section 3.3, ff_hot, extracted core, commit
       5cf597d): member 2 acquired and member_ok 1 with the first edge
       -49.9, 44.1, 50.0 and 99.9 ns from CORE_OK, VREF settled at 70 us.
   * - DR-8
     - FORCE sampled without a synchroniser shows a third member when both
       bits change.
     - moderate
     - Two flip-flops on FORCE and two equal samples before a change.
     - controller testbench, FORCE bits skewed around a clock edge. logic
       bench around the real-number model (row logic_bench), FORCE bits 1 ns
       apart about a clock edge on the RTL and the gate netlist.
   * - DR-9
     - A 4 um2 input pair gives 44 mV of VO spread and saturates LEVEL.
     - moderate
     - Core amplifier input devices of 256 um2 each (64 um2 at first).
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
     - The core output stage is not held. BUFEN enables the buffer about
       10 us after the VDD and VO detectors are high, without CORE_OK's
       latch, and VTAP is held at VSS until then.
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
       psrr_vref_op, fault_circuit_model (threshold taps exchanged) by
       model_trip17 (fitted trips 50.5 to 53.5 C at every corner), and
       fault_logic (debounce count one short) by logic_bench, in the
       clean-clone sign-off run of commit 7b73a3f.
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
     - The 4-bit SLOPE pin and the 32 taps stay. The 30-seed runs showed
       that resistor mismatch, multiplied by the lift in branch A, and the
       amplifier offset spread the inflection by about five codes a sigma.
       Wider core resistors, a larger amplifier input pair and a 24:1 pnp
       ratio cut the spread, and the mapping is kept in one source that the
       benches test against the RTL.
     - ``make spread`` (30 seeds a corner, design note 28), the trim bench
       at 8 seeds a corner, the controller bench (ctrl_sequence) and the
       controller testbench against the RTL.
   * - DR-17
     - The whole bench simulates the yosys netlist without a clock tree,
       while the flow builds one and repairs hold.
     - moderate
     - make runs the controller through the stock OpenROAD flow at its
       slow and fast corners, with the clock tree and hold repair, and the
       benches simulate its final netlist in Icarus with unit delays.
     - whole bench on the routed netlist at every corner in the
       clean-clone sign-off run of commit 7b73a3f (main and main_seeded
       met), and before it at ff_hot alone (nominal die, extracted core):
       member_ok 1, VREF 1.19964 V, handover_mv at most 0.035.
       Controller bench (ctrl_sequence) at tt: 0 errors in 120 edges.
       Controller testbench on the routed netlist, and the flow bench
       (flow_violations and flow_slack).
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

   * - DR-19
     - Readings of a heater-window trim carry about 50 uV of noise each when
       a set takes 1 ms, and the window chord then refuses 20 to 28% of
       model dies and leaves steps up to 0.42 mV.
     - serious
     - Open. The window and three-point trim modes are not built. Each
       reading is to be averaged for 10 uV or less, in the order 0 1 2 2 1
       0, and a window under 10 C or a disagreeing repeat is to be refused.
     - To come with the modes: model dies in window mode with readings that
       carry the noise bench's spectrum, printing refusals, drift, step and
       window temperature error at each corner.
   * - DR-20
     - A heat source switched off for the reading cools the die by 0.3 to
       0.8 C in a set, and heat from the chip's logic on the shared supply
       moves VSS by 12 to 33 mV and saturates SLOPE.
     - serious
     - Open. The heat comes from a die heater on its own supply and ground,
       steady through the set, with both sets in one packaged insertion.
     - To come with the modes: a model run with a die-level thermal RC and
       a resistance in the reading path.
   * - DR-21
     - A quadratic through three readings above 27 C misses the cold end by
       427 to 686 uV, because the corners differ above second order.
     - serious
     - Open. The sagitta at the window temperature is to index a curvature
       family fitted over the corner benches' sweeps.
     - To come with the three-point mode: predict_curve_mv of that mode on
       every seed of the trim bench.
   * - DR-22
     - The member difference is not exactly proportional to absolute
       temperature (the 70 C set reads as 68.6 to 69.7 C).
     - moderate
     - Open. Interpolate the window temperature between the known sets, or
       carry the mean factor as a design constant.
     - To come with the modes: the trim bench's 70 C temperature computed
       from the member difference, and the error of a reading at 37 C.
   * - DR-23
     - bgr_cmp has no resistor or capacitor, so an input pair drawn AABB
       gives the same extracted netlist as a common-centroid one, and no
       simulated row can fail. The same holds for every leaf's matching.
     - moderate
     - Open until the leaves are drawn. Each leaf's own row rests on a body
       that LVS does not compare, and a script prints the centroid offset
       of every matched group from the GDS.
     - To come with the drawn leaves: per-leaf rows and planted layout
       faults (an AABB comparator pair, a shorted spacer unit).
   * - DR-24
     - The trim bench at the fs process corner gives 14.0 to 17.7 ppm/C after
       trim, SLOPE at 14 and 15 of 15, because the untrimmed inflection
       moves 7 to 8 codes.
     - serious
     - Mended. At fs the core amplifier's disable pull-up leaked 2 nA into
       its output gate at 85 C and the load cascodes left saturation, so its
       offset rose from 0.01 to 0.28 mV over temperature. The pull-up is
       0.5 um long and the load mirror W/L 2 (design note 36).
     - ``make skew`` on commit 81b0632, 8 seeds: 2.50 to 4.05 ppm/C at fs
       and 2.29 to 4.89 ppm/C at sf, SLOPE 7 to 11 and 5 to 10, vref27 and
       step met.
   * - DR-25
     - A 1:8 core with Q1 of several units raises the output noise, because
       the kit's pnp flicker falls only as M^-0.3 with the unit count and
       every noise gain to VO grows 1.53 times.
     - serious
     - The core keeps its 24:1 array, a stated departure from the
       specification's 1:8 (datasheet section 2). Noise is traded against
       the core's branch current and the core amplifier's pair area.
     - noise bench at every corner (58 uV rms from 0.1 to 10 Hz at tt, 60%
       of the power at 1 Hz from Q1). ``make noise-trade``: 58.5 to 41.6 uV
       rms for 1 to 4 times the core current, 35.3 uV with a pair of four
       times the area (design note 34).
   * - DR-26
     - No design within the supply row reaches 30 uV rms from 0.1 to 10 Hz.
     - serious
     - No noise target is set. The datasheet states the noise and its
       contributors.
     - ``make noise-trade``: 35.3 uV rms at 40.8 uA is its lowest point.
   * - DR-27
     - At 1:8 the SLOPE spread would grow (sigma 3.1 codes at ss_cold) and
       the fs shift would scale to 11 or 12 codes, beyond the 4-bit code.
     - serious
     - The core keeps 24:1, and the fs mechanism is removed first (DR-24).
     - ``make spread`` on commit 81b0632, 30 seeds at each of the five
       process corners, no seed refused (design note 28).
   * - DR-28
     - Member readings taken one after another keep a flicker floor of about
       45 uV rms on their difference, whatever the averaging time, and 56 uV
       reaches the predicted 17 C step.
     - serious
     - The tester alternates FORCE between the two members every 2 ms for
       200 ms and demodulates, which leaves 6.2 uV rms or less on a member
       difference and 7.7 uV on the predicted step (datasheet section 6).
     - scripts/reading_noise.py on the noise bench's spectrum at every
       corner: 44 to 47 uV sequential, 5.9 to 6.2 uV alternated.
   * - DR-29
     - At 1:8 the comparator trips would move by 16 to 22 C, because VA falls
       by VT ln 3 or VT ln 4 while the threshold taps stay fixed.
     - moderate
     - Withdrawn with the return to 1:8. Any later change of Q1's unit count
       moves the threshold taps with it.
     - trim bench, trip temperatures.
   * - DR-30
     - A clock edge between CORE_OK and the rise of VREF samples both
       comparators cold and loads member 0 (0.38% at 70 us, ff_hot).
     - serious
     - CORE_OK waits for an RC delay after BUFEN that outlasts VREF's settling.
     - phase and phase_en benches, startup_phase rows.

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
build/dev/runs. The offset and direct-leaf runs of sections 3.1 and 3.2 were
made on the previous revision of the core (1:8 pnp array, 0.69 um resistors,
16/4 core amplifier input pair) and were not repeated on this one. The
clock-edge runs of section 3.3 were repeated on the revision of commit
5cf597d, before CORE_OK waited for the reference delay of DR-30, and were
not repeated after it.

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
extracted core) on the previous revision. With the 32/8 input pair of this
revision the same follower gives a sigma of 0.44 mV over 40 samples, so
scripts/review_runs.py now applies plus or minus 1.3 mV.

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
one. Every time point after CORE_OK is checked for MEMBER, ptat_sel and
fb_sel. The table below gives the figures of the four runs at ff_hot
(benches review_skew_early, review_skew_0, review_skew_50 and
review_skew_100, extracted core, commit 5cf597d), started with
``python3 scripts/review_runs.py --parallel 4 --runs review_skew_0:ff_hot
review_skew_50:ff_hot review_skew_100:ff_hot review_skew_early:ff_hot``.
review_skew_early puts the edge 50 ns before CORE_OK.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 10 12 14

   * - Bench
     - Edge after CORE_OK (ns)
     - core_ok_us
     - Acquired member
     - Wrong member (us)
     - member_ok
     - VREF at 70 us (V)
     - Error at 70 us (%)
   * - review_skew_early
     - -49.9
     - 10.30
     - 2
     - 0
     - 1
     - 1.19964
     - 0.00002
   * - review_skew_0
     - 44.1
     - 10.25
     - 2
     - 14.5
     - 1
     - 1.19964
     - 0.00002
   * - review_skew_50
     - 50.0
     - 10.25
     - 2
     - 14.5
     - 1
     - 1.19964
     - 0.00002
   * - review_skew_100
     - 99.9
     - 10.25
     - 2
     - 14.4
     - 1
     - 1.19964
     - 0.00002

In every run member 2, the member for 85 C, was acquired and held until the
first FORCE, no select disagreed with MEMBER for longer than 20 ns, and every
FORCE code took effect, so member_ok is 1. With the edge after CORE_OK the
trees follow the raw comparator decode for 14.4 to 14.5 us after CORE_OK,
while the comparators resolve, before the register loads the first sample
taken after the release. With the edge before CORE_OK that edge falls in
reset and the register loads member 2 directly. VREF is settled at 70 us in
all four runs, against 0.47 to 0.49% low in the runs of the previous
revision. As before, the edge could not be placed closer than about 44 ns
after CORE_OK, because an edge just before the free CORE_OK time delayed
CORE_OK in the search runs.

3.4 Failures found
------------------

The first runs of this section, on the revision before the acquisition and
start-up changes below, found one design failure and two faults of the whole
bench. The clock-edge runs of section 3.3 were repeated on the revision of
commit 5cf597d.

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
