=====================
BGR1V2 Datasheet
=====================

1 Description
=============

BGR1V2 is a trimmed 1.200 V bandgap reference macro in SKY130 for a 1.62 to
1.98 V supply. A Kuijk core of pnp_05v5 devices in a 1:24 common-centroid array
regulates its output node VO near 1.23 V. Its PTAT weight is set by a tap on a
string of unit res_high_po resistors in branch B, chosen by a transmission-gate
tree, so the switches carry no DC current. Three tap groups, eight taps apart,
form three members of the reference with inflection points near 0, 35 and
70 C. A member string on VO holds one group of eight taps for each member,
whose gains make the members meet at the trigger temperatures. Its tap passes
500 kOhm and 5 pF to VTAP, so both halves of a member change pass one filter.
The Kelvin buffer closes its loop through a level string on SENSE, whose tap
sets LEVEL and whose fixed taps give the two comparator thresholds. The
comparators watch VBE of Q1 and hand over between members near 17 and 52 C.

2 Ports
=======

The macro has the following ports.

=============  ======  ==========================================================
Port           Dir     Function
=============  ======  ==========================================================
VDD, VSS       supply  1.62 to 1.98 V, shared with the chip logic
EN             in      High enables the macro; low turns every bias off and
                       pulls VREF to VSS
CLK            in      32 kHz clock of the controller
SENSE          in      Kelvin sense of VREF at the load
FORCE[1:0]     in      00 automatic, 01, 10 and 11 force member 0, 1 and 2
SLOPE[3:0]     in      Slope code, 8 nominal, about 4.4 C of inflection a code
LEVEL[6:0]     in      Level code, 64 nominal, about 1.1 mV a code
STEPk[2:0]     in      Step code of member k, 4 nominal, about 0.25 mV a code
VREF           out     1.200 V after trim, drives 20 pF of MIM at the load
MEMBER[1:0]    out     Active member, 0 to 2
=============  ======  ==========================================================

3 Operation
===========

3.1 Member selection
--------------------

The controller forms the PTAT tree code as 8 times the member plus SLOPE, and
the member tree code as the member followed by that member's STEP code.
One member register drives both trees and MEMBER, so exactly one member is
active. While EN or CORE_OK is low the member follows the thermometer decode
of the two comparators without a clock (00 is member 0, 01 and 10 are
member 1, 11 is member 2). After release the register samples the
comparators on falling clock edges and loads them at the first two rising
edges that have a sample. Afterwards the comparators pass a two-stage
synchroniser, the member changes after four equal samples (125 us), and the
two samples after every change are ignored. FORCE passes two flip-flops and
takes effect once two samples agree.

3.2 Start-up
------------

The bias generator is a beta multiplier with its own start-up. A kick current
of about 8 uA raises VO out of the core's zero-current state and is released
near 1.0 V. CORE_OK is latched once VO is above about 1.0 V and the core
amplifier's inputs have crossed. The buffer is enabled about 10 us after the
VDD and VO detectors, and VTAP is held at VSS until then, so VREF rises
through the VTAP filter without overshoot. The VDD detector trips near
1.51 V at ss_cold, 1.40 V at tt and 1.31 V at ff_hot, above the supply at
which the core loop starts to regulate and about 110 mV below the 1.62 V
minimum supply, so a slow supply ramp carries little of the core loop's
settling to VREF.

3.3 Production trim
-------------------

At 27 C and 70 C each member is forced and read with nominal codes. The
routine in trim/ takes the six readings and predicts each member's curve from
its chord and a curvature constant of the design. It chooses the SLOPE code
with the smallest predicted box, sets LEVEL for 1.200 V at 27 C with STEP1 at
4, and sets STEP0 and STEP2 so that members 0 and 2 meet member 1 at 17 C and
52 C. It refuses readings that are missing, not finite, out of order or out
of range, and any code that saturates.

4 Characteristics
=================

The measured figures are in the results table of the README, from the last
clean-clone sign-off run, with bgr_core extracted from its layout and the
other blocks as schematics. The design targets are given below.

=======================================  ===========  ========================
Parameter                                Target       Condition
=======================================  ===========  ========================
Drift after trim, box method             12 ppm/C     -20 to 85 C, every corner
Step between adjacent members            0.4 mV       at the trigger, after trim
VREF at 27 C after trim                  1.200 V      within 2 mV
Supply rejection                         45 dB, 20 dB at 1 kHz, 1 MHz
Start-up settling                        0.1%         60 us after a 10 us ramp
Start-up overshoot                       1%
Error amplifier phase margin             50 degrees   every corner
Supply current                           60 uA        typical
=======================================  ===========  ========================
