=======================
BGR1V2 Model Runs
=======================

1 Model and fits
================

The runs below use the real-number model of the macro (bgr_model with the
controller RTL) in Icarus Verilog. Its member curves, VA, string ratios and
comparator levels are fitted at each corner by the model bench of the sign-off
configuration, on the nominal die, with the extracted core and the other
blocks as schematics. ``make model-fits`` runs the bench at tt, ss_cold and
ff_hot and keeps the fitted parameters of each. Every figure in this document
comes from the model with these fits, which were made on commit eee8a40. The
fit figures of the model bench are given below.

=========  ============  ===========  ================  ==============  ==============
Corner     Worst         Agreement    Nominal die       hot17 trips     hot52 trips
           member        with         SLOPE, LEVEL,     rise, fall      rise, fall
           residual      transistors  STEP0, STEP2
=========  ============  ===========  ================  ==============  ==============
tt         2.0 uV        0.010 mV     7, 68, 3, 4       18.14, 16.11 C  53.02, 51.11 C
ss_cold    0.8 uV        0.009 mV     7, 67, 3, 5       18.50, 16.76 C  53.43, 51.73 C
ff_hot     6.2 uV        0.012 mV     9, 66, 4, 2       17.89, 15.59 C  52.71, 50.56 C
=========  ============  ===========  ================  ==============  ==============

2 Die spread
============

A model die differs from the nominal die by four terms: the relative error of
the core output (vo_error), the PTAT weight error in taps (tap_error) and the
input offsets of the two comparators (offset17, offset52). Each is drawn from
a normal distribution with zero mean, with the seed fixed at each corner (1 at
tt, 2 at ss_cold, 3 at ff_hot). The sigmas are taken from the trim bench
outputs of the last sign-off run, 8 mismatch seeds at each corner (circuit of
commit 5cf597d, whose netlists differ from eee8a40 only in a comment), in the
following way:

* vo_error: the sample sigma of vref27_untrimmed_v, divided by its mean.
* tap_error: the sample sigma of slope_code, because one SLOPE code moves the
  PTAT tap by one tap.
* offset17 and offset52: the sigma of the rising and the falling trip
  temperatures, each about its own mean and pooled, times the slope of VA at
  the trigger from the fitted VBE (-1.75 mV/C at 17 C, -1.80 mV/C at 52 C).

The sigmas used are listed below.

=========  ==============  ==========  ==========  ===========  ==========  ===========  ==========
Corner     vref27          vo_error    tap_error   hot17 trip   offset17    hot52 trip   offset52
           untrimmed                               sigma                    sigma
=========  ==============  ==========  ==========  ===========  ==========  ===========  ==========
tt         3.94 mV         3.29e-3     1.17 taps   0.225 C      0.395 mV    0.363 C      0.654 mV
ss_cold    3.87 mV         3.22e-3     1.17 taps   0.319 C      0.559 mV    0.397 C      0.714 mV
ff_hot     4.00 mV         3.34e-3     0.92 taps   0.349 C      0.611 mV    0.398 C      0.717 mV
=========  ==============  ==========  ==========  ===========  ==========  ===========  ==========

At ss_cold the trips come from 6 seeds, because the trim bench of seeds 3 and
8 stopped on an operating point before its trip runs (design notes, note 29).
A sigma from 8 seeds is known to about 27% (one sigma). The SLOPE spread also
holds the code quantisation and the trip spread the spread of VBE and of the
threshold taps, so both sigmas overstate the terms they stand for.

3 Trimmed dies
==============

``make model-dies`` trims 1000 model dies at each corner and sweeps them over
the range. Two Icarus runs serve all dies of a corner. The first reads each die
at 27 C and 70 C with each member forced and nominal codes, and the production
trim routine chooses the die's codes from these six readings. A die that the
routine refuses is counted and not swept. The second run forces each member
with the die's codes from -20 C to 85 C in 1 C steps, then lets the controller
choose the member on a ramp up and a ramp down with the comparator state
carried. The ramps move at 0.5 C/ms within 6 C of each trigger and at
5 C/ms elsewhere, so the trips resolve to 0.01 C and the member follows a trip
within about 0.1 C. A die costs 6 and 318 model points, about 8000 ramp steps
and 4200 clock periods, and a corner about 4 minutes on one core.

The figures are taken as the trim bench takes them. The drift is the box drift
of the forced curves switched at the die's rising trips and at its falling
trips, whichever is larger. The step is the largest of the steps between
adjacent members at 17 C, at 52 C and at the die's four trips, and vref27 is
member 1 at 27 C. The ramp drift is the box drift of the VREF that the
controller selected on the ramps. The distributions from the run of commit
fa0b87a (the model with its VTAP low-pass) are given below.

=========  ====================  =========  =========  =========  =========  ===============
Corner     Figure                Mean       Sigma      Min        Max        99th percentile
=========  ====================  =========  =========  =========  =========  ===============
tt         drift, ppm/C          3.71       0.89       2.56       5.78       5.56
tt         ramp drift, ppm/C     3.71       0.89       2.56       5.78       5.56
tt         step, mV              0.125      0.022      0.069      0.195      0.176
tt         vref27, V             1.20002    0.00032    1.19945    1.20058    1.20056
ss_cold    drift, ppm/C          3.24       0.71       2.16       5.61       5.20
ss_cold    ramp drift, ppm/C     3.25       0.71       2.16       5.61       5.20
ss_cold    step, mV              0.169      0.026      0.109      0.235      0.221
ss_cold    vref27, V             1.20003    0.00032    1.19944    1.20058    1.20055
ff_hot     drift, ppm/C          6.94       0.51       5.71       8.36       8.25
ff_hot     ramp drift, ppm/C     6.94       0.51       5.71       8.36       8.25
ff_hot     step, mV              0.164      0.018      0.116      0.220      0.207
ff_hot     vref27, V             1.20001    0.00032    1.19944    1.20057    1.20054
=========  ====================  =========  =========  =========  =========  ===============

The trips and codes of the same dies are listed below.

=========  ===========================  ===========================  ==========  ==========  =======  =======
Corner     hot17 trips, mean (sigma)    hot52 trips, mean (sigma)    SLOPE       LEVEL       STEP0    STEP2
           rise, fall                   rise, fall
=========  ===========================  ===========================  ==========  ==========  =======  =======
tt         18.27, 16.24 C (0.25 C)      53.14, 51.23 C (0.38 C)      3 to 11     53 to 80    3        4
ss_cold    18.68, 16.90 C (0.34 C)      53.56, 51.87 C (0.41 C)      4 to 10     55 to 77    2 to 3   4 to 5
ff_hot     18.02, 15.74 C (0.38 C)      52.85, 50.67 C (0.41 C)      6 to 12     52 to 78    4 to 5   2 to 3
=========  ===========================  ===========================  ==========  ==========  =======  =======

The dies that meet each row of the trimmed accuracy are counted below. A
refused die would count as missing every row.

=========================  ================  ============  ============  ============
Row                        Limit             tt            ss_cold       ff_hot
=========================  ================  ============  ============  ============
drift                      12 ppm/C          1000 of 1000  1000 of 1000  1000 of 1000
step                       0.4 mV            1000 of 1000  1000 of 1000  1000 of 1000
vref27                     1.198 to 1.202 V  1000 of 1000  1000 of 1000  1000 of 1000
drift_typical (stretch)    6 ppm/C           1000 of 1000
Refused by the routine                       0             0             0
Trip or member change                        0             0             0
missing or repeated
=========================  ================  ============  ============  ============

Every die meets every row with at least 3.6 ppm/C, 0.16 mV and 1.4 mV to
spare. The drift at ff_hot, 5.7 to 8.4 ppm/C, lies within the 5.1 to
9.1 ppm/C of the sign-off seeds there, where the curvature is largest (design
notes, note 11). The ramp drift equals the drift of the switched forced curves
at tt and ff_hot. At ss_cold it is larger by up to 0.23 ppm/C on 66 dies,
where a whole degree falls between a trip and the member change that follows
it about 0.1 C later.

4 Member debounce with noise
============================

4.1 Noise at the comparator inputs
----------------------------------

The noise that each comparator sees is taken from a .noise run of the macro
with member 1 active, at 17 C and at 52 C and at each corner, on the
default sparse solver. ``make model-debounce`` runs the deck through its own
sign-off configuration. The integrated noise of VTH - VA from 1 Hz to
several upper limits, and of VA and VTH alone, is given below in uV RMS.

=========  ==========  ========  ========  ========  ========  ======  ======
Corner     Comparator  16 kHz    100 kHz   1 MHz     10 MHz    VA      VTH
=========  ==========  ========  ========  ========  ========  ======  ======
tt         17 C        68.8      120.8     147.0     167.8     42.7    179.1
tt         52 C        64.6      114.7     141.6     169.3     47.3    178.2
ss_cold    17 C        73.7      128.0     150.3     170.0     42.5    181.7
ss_cold    52 C        67.7      116.3     140.3     166.5     47.3    175.9
ff_hot     17 C        66.7      120.4     150.8     172.0     42.5    183.3
ff_hot     52 C        62.7      115.6     145.4     174.1     46.6    183.3
=========  ==========  ========  ========  ========  ========  ======  ======

The threshold tap carries most of it, because VREF noise reaches it through
the SENSE string. The integral grows by only 14% from 1 MHz to 10 MHz, so the
bench takes the noise up to 10 MHz, which bounds it whatever the comparator's
bandwidth.

4.2 Bench
---------

The debounce bench drives va_noise in the model with two seeded bands of
Gaussian noise, each through a first-order low-pass: the part below 16 kHz
with a 1 kHz corner, updated every 5 us, and the part above with a 1 MHz
corner, updated every 125 ns. Their RMS is the larger of the two comparators'
at the corner (about 70 and 155 uV, 171 uV in all at tt). The temperature
crosses each trigger in both directions at 0.1 C/ms, from 5 C on one side to
5 C on the other. At every crossing the member must change exactly once, to
the next member, on four agreeing synchronised samples, and never return to a
member it has left. FORCE is then applied 12 times in each controller state
(acquisition, debounce counting, blanking) at random clock phases from a
seeded sequence, each time to a member other than the active one, and must
show within 8 clock edges and hold for 8 more. The bench prints a tally and
fails on any miss, and a run that prints no tally fails.

4.3 Results
-----------

Each run covers the four crossings. The table gives, for each crossing, the
member changes, the returns to a member left and the edges of the comparator,
from the run of commit fa0b87a.

=========  =====  ====  ==============  ==============  ==============  ==============  ==========
Corner     Noise  Seed  hot17 rise      hot52 rise      hot52 fall      hot17 fall      Failures
=========  =====  ====  ==============  ==============  ==============  ==============  ==========
tt         1x     1     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
tt         1x     2     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
ss_cold    1x     1     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
ss_cold    1x     2     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
ff_hot     1x     1     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
ff_hot     1x     2     1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
tt         2.5x   1, 2  1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       1 / 0 / 1       0
tt         3x     1     3 / 2 / 3       5 / 4 / 5       3 / 2 / 3       5 / 4 / 5       0
tt         3x     2     3 / 2 / 3       3 / 2 / 3       5 / 4 / 5       3 / 2 / 3       0
tt         5x     1     13 / 12 / 193   15 / 14 / 241   13 / 12 / 245   19 / 18 / 169   0
tt         5x     2     19 / 18 / 207   17 / 16 / 201   21 / 20 / 245   17 / 16 / 165   0
tt         10x    1     21 / 20 / 8137  11 / 10 / 7635  11 / 10 / 9147  21 / 20 / 7797  0
tt         10x    2     21 / 20 / 8465  13 / 12 / 7841  21 / 20 / 8873  21 / 20 / 7781  0
=========  =====  ====  ==============  ==============  ==============  ==============  ==========

With the noise of the .noise run every crossing changed the member once, on
four agreeing samples, with a single comparator edge, at every corner. The
runs at 1.5x, 2x and 2.5x did the same. Hunting starts at 3x (513 uV RMS at
tt), where the comparator flips back across its 4 mV of hysteresis a few
times in a crossing and each state lasts longer than four samples, so the
debounce follows it. From 5x on the comparator chatters and the member
changes 11 to 21 times a crossing. The model's comparator has no bandwidth of
its own and answers the peaks of the wide-band noise, so the onset at 3x is a
pessimistic figure. FORCE took effect in every one of the
648 trials at every noise level, 3 to 6 edges after it was applied.

5 Limits of the model and open items
====================================

The model dies differ from the nominal die only by the four terms of
section 2. They carry no mismatch of the member and level strings, no
spread of the curvature and no spread of the comparator hysteresis. The STEP
codes therefore spread less than on transistor seeds (STEP0 is 3 on every
model die at tt, against 2 to 5 over 30 seeds in design notes, note 28), and
the step figures leave that spread out.

The following items are open or were met on the way:

* At ss_cold the fit's ``signoff sim`` exited with status 1 after the model
  bench had completed, because the model_agreement row read 0.0090 mV as a
  figure not printed in mV. The sign-off configuration now names agree_mv as
  printed as is. The make target takes a fit only when the bench's log is
  complete.
* The trim bench outputs come from the sign-off run of commit 5cf597d. ``make model-dies`` reads them
  from build/signoff/bgr/spec/trim/ and stops when they are missing.
* The comparator offsets at ss_cold rest on 6 seeds (section 2).
