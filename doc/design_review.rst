=================================
BGR1V2 Design Review Findings
=================================

1 Findings on the plan
======================

The plan of the macro was reviewed before design work by reviewers who had no
part in it. They worked failing cases by hand from the kit's model cards. The
table below lists each finding with its severity, the fix taken into the plan
and the bench figure or test that shows it. A fix marked open is not yet shown
by its run, and the item is on the pending list or in the design notes.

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
     - Compensate the core instance separately and match the paths. The core
       loop now crosses over near 240 kHz. Path matching is open.
     - whole bench, handover_mv at each forced handover. loop bench, both
       crossovers.
   * - DR-2
     - Plain Miller output stages pass VDD to the output above the dominant
       pole, about 12 dB at 1 MHz.
     - serious
     - Cascode (indirect) Miller compensation in both amplifiers, and a fixed
       500 kOhm with 3.2 pF ahead of VTAP.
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
     - Open: the direct-leaf comparison run at ff_hot is not built yet.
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
     - Acquisition until the third clock edge after CORE_OK, so the member
       register takes a comparator sample at least one clock period after
       CORE_OK. Thermometer decode of the comparators.
     - controller testbench (every bit order). whole bench, member_ok.
       The clock-skew run at ff_hot is open.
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
     - A fixed 500 kOhm sits between the level tree and the 3.2 pF MIM.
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
