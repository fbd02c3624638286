# BGR1V2

BGR1V2 is a trimmed 1.200 V bandgap reference hard macro in SKY130 for the ADC
and sensor bias of a wearable patch chip. It runs from the chip's 1.62 to 1.98 V
logic supply and drives 20 pF of MIM at its load through a Kelvin sense line.
A first-order Kuijk core is bent into three members whose inflection points lie
near 0, 35 and 70 C. Switched taps on the PTAT resistor ratio set the members,
two comparators hand over between them near 17 and 52 C, and a member string
on VO, ahead of the VTAP filter, holds a gain for each member that removes the
step at each handover. The production trim reads all three forced members at
27 C and 70 C and sets a slope, a level and a step code for each member.

The main run and the full check are two commands, from the repository's root.

| Command     | Action | Time |
|-------------|--------|------|
| `make`      | Builds the controller through the stock OpenROAD flow, draws the core and runs the whole macro at the typical corner | about 6 min (6 min 19 s on a clean clone of commit fcfda6d, 8 cores) |
| `make test` | Unit tests, the controller testbench and `signoff run` on both configurations in signoff/, as `.ci/run` does | about 90 min (92 min 37 s for `.ci/run` on a clean clone of commit dcf1bac, 8 cores, partly shared with a trim run) |

The core's pnp array is 1:24, a departure from the 1:8 that the specification
names. Its 82 mV of delta VBE halves the core amplifier offset's share of the
SLOPE spread, and a 1:8 array would raise the noise and the SLOPE spread
(datasheet section 1, design notes 12 and 28).

```
 VDD ─┬───────────────┬────────────────┬──────────────────┬────────────┐
  bgr_startup     bgr_coreamp      bgr_amp (buffer)    bgr_cmp x2     bgr_ctrl
  bias, kick,      │   ▲ SA ▲ SB     │    ▲ VTAP ▲ VFB    ▲ VA ▲ VTH   (Icarus through
  CORE_OK, BUFEN   ▼   │    │        ▼    │      │        │    │      d_cosim, kit
                  VO ──┴ bgr_core    │    │      │        │    │      buffers at pins)
                   pnp 1:24, R1A R1B R3, PTAT tree (drawn) │    │        │
                  VO ── member string + tree ── 500k ── 5 pF = VTAP      │ PTAT, member
 VREF ◄── buffer ── routing ── 20 pF MIM ── 8 pF sense ──► SENSE        │ selects
                            level string + tree ── VFB, thresholds ─────┘
```

## 1 Results

The table gives the figures of `signoff run signoff/bgr.toml` as run by
`.ci/run` in a clean clone of commit dcf1bac with an empty HOME (spec group
OPEN, 92 min 37 s on 8 cores for the whole of `.ci/run`, of which about 45
minutes shared the cores with a trim run outside CI). bgr_core is its
extracted layout (capacitance only) wherever it appears; the other blocks
are schematics with junction areas and estimated wire loads, and the routed
controller's final netlist runs in Icarus through d_cosim. Mismatch rows
cover 8 fixed seeds at each corner. The model rows compare the real-number
model, fitted at the corner, with that netlist. signoff/bgr_core.toml (DRC,
LVS, the core-alone row and the layout fault) gives SIGNOFF PASS.
doc/datasheet.rst lists every row at every corner, and the design notes give
the figures at the sf and fs corners and at the crossings of the ranges,
which CI does not run.

| Row                    | Limit            | Worst figure                            | State   |
|------------------------|------------------|-----------------------------------------|---------|
| drift                  | 12 ppm/C         | 5.69 ppm/C (tt); 4.32 ss_cold, 4.88 ff_hot | met  |
| step                   | 0.4 mV           | 0.23 mV (ff_hot)                        | met     |
| vref27                 | 1.198 to 1.202 V | 1.1995 to 1.2005 V                      | met     |
| psrr_1k                | 45 dB            | 67.3 dB (ss_cold)                       | met     |
| psrr_1m                | 20 dB            | 26.6 dB (ff_hot)                        | met     |
| amp_pm                 | 50 degrees       | 54.3 degrees (ff_hot, buffer, no load current) | met |
| startup                | 0.1%             | 0.00046% (ss_cold)                      | met     |
| startup_overshoot      | 1%               | 0.0000013% (ff_hot)                     | met     |
| startup_slow           | 0.1%             | 0.0020% (ff_hot)                        | met     |
| supply_current         | 60 uA            | 26.3 uA (tt)                            | met     |
| main_typical           | 1.198 to 1.202 V | 1.2004 V (tt)                           | met     |
| main                   | 1                | 1 at every corner                       | met     |
| model_agreement        | 0.3 mV           | 0.0093 mV (tt)                          | met     |
| logic_bench            | 0 failures       | 0                                       | met     |
| logic_reset            | 0 unknown outputs | 0                                      | met     |
| flow_violations        | 0                | 0                                       | met     |
| flow_slack             | 0 ns             | 0.116 ns (hold, fast corner)            | met     |
| ripple                 | reported         | 5 uV (tt)                               | stretch |
| drift_typical          | 6 ppm/C          | 5.7 ppm/C (tt seed 4)                   | stretch |
| handover (own)         | 1 mV             | 0.85 mV (tt)                            | met     |
| main_seeded (own)      | 1                | 1 on seeds 1 and 2 at every corner      | met     |
| startup_hunt (own)     | 0 reversals      | 0 at 19 C and 54 C, every corner        | met     |
| ctrl_sequence (own)    | 0 errors         | 0 at every corner                       | met     |
| predict_curve (own)    | 0.15 mV          | 0.54 mV (tt seed 4)                     | pending |
| predict_step (own)     | 0.10 mV          | 0.131 mV (tt seed 4)                    | pending |
| startup_slow_overshoot (own) | 1%         | 1.32% (ff_hot); 0.41% ss_cold, 0.014% tt | pending |
| startup_en (own)       | 0.1%             | 0.045% (ss_cold)                        | met     |
| startup_en_overshoot (own) | 1%           | 0.037% (ss_cold)                        | met     |
| startup_phase (own)    | 0.1%             | 0.00046% (ss_cold), eight clock phases  | met     |
| startup_phase_overshoot (own) | 1%        | 0.0000014% (ff_hot)                     | met     |
| startup_phase_en (own) | 0.1%             | 0.042% (ss_cold), four clock phases     | met     |
| startup_phase_en_overshoot (own) | 1%     | 0.0000016% (ff_hot)                     | met     |
| psrr_vref_op (own)     | 1.10 to 1.30 V   | 1.129 to 1.272 V                        | met     |
| model_trip17 (own)     | 14 to 20 C       | 15.46 to 18.56 C                        | met     |
| model_trip52 (own)     | 49 to 55 C       | 50.46 to 53.43 C                        | met     |
| line_step (own)        | 5 mV             | 8.09 mV (ff_hot); 5.42 tt, 5.97 ss_cold | pending |
| psrr_min_hf (own)      | 20 dB            | 26.9 dB (ff_hot)                        | met     |
| core_ok_once_* (own)   | exactly 1        | 1 in whole, hunt, enstart and slowramp, every corner | met |
| res_noise (own)        | 0.97 to 1.03     | 1.00                                    | met     |

That run ended SIGNOFF FAIL, although its spec group was OPEN and every
planted fault turned its row from pass to fail: the three faults of the
configuration (core amplifier inputs exchanged, comparator threshold taps
exchanged, debounce count one short) were all judged, so the pending row
that had held the threshold-tap fault open at ff_hot matched nothing and
the faults group failed on it. That row is now removed, and a full run
without it has not been made. The layout fault of the core turns its row
from pass to fail in signoff/bgr_core.toml. At ss_cold one operating point
of the psrr bench was found only by ngspice's transient fallback, which the
command reports as a note (design note 39). The forced handovers move VREF
by the steady step between members at the corner temperature and no more
than 0.85 mV beyond it. Four rows stay open with their best figures after
recorded attempts: predict_curve and predict_step (design note 11, one set
of curvature constants for every corner, not fitted again after the
amplifier changes of notes 36 and 37), the slow-ramp overshoot at ff_hot
(note 37) and the line step (note 33). Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

## 2 Blocks

The blocks are hand-written SPICE subcircuits in ip/, except bgr_ptat and
bgr_strings, which ip/gen_taps.py types out. The table below lists them.

| Block       | Contents |
|-------------|----------|
| bgr_core    | Drawn (layout/bgr_core.py). 7x7 pnp_05v5 array (Q1 centre, Q2 ring of 24, 24 dummies), R1A, R1B, R3 and the lifts in 2.85 um res_high_po, the PTAT section with its 32-leaf tree and the dummy path (bgr_ptat) |
| bgr_strings | Member string on VO with its 32-leaf tree and select low-pass, 500 kOhm and 5 pF VTAP filter with its start-up clamp, level string on SENSE with its 128-leaf tree and the two threshold taps |
| bgr_coreamp | Two-stage core amplifier, 32/8 nfet_01v8_lvt input pair (0.44 mV offset sigma), 16/8 load mirror, 3 pF compensation returned into an input cascode |
| bgr_amp     | Two-stage Kelvin buffer, nfet input cascodes, compensation returned into an input cascode, 300 kOhm and 1 pF from the output gate to VDD |
| bgr_cmp     | Continuous-time comparator with about 4 mV (2 C) of hysteresis; 17 C and 52 C triggers |
| bgr_startup | Bias generator, kick on VO, VDD and VO detectors, CORE_OK latch, buffer enable BUFEN about 10 us after both detectors, reference delay from BUFEN to CORE_OK |
| bgr_ctrl    | Controller in rtl/bgr_ctrl.sv, placed and routed in sky130_fd_sc_hd by the stock OpenROAD flow (flow/bgr_ctrl, 52 x 52 um), its final netlist run in Icarus through ngspice d_cosim, behind kit buffer cells on every pin (ip/bgr_ctrl.spice) |
| bgr_analog  | Every analog block, select buses as ports (parent) |
| bgr_top     | bgr_analog and the controller (parent) |

The production trim routine is the Python package trim/. rtl/bgr_model.sv is
the real-number model of the macro, with the macro's pins, the member curves,
string ratios and comparator levels as parameters that the model bench fits
at each corner, and the controller RTL inside.

## 3 Use

The tools needed are on the machine's PATH: `signoff` (the project's sign-off
command, whose last line SIGNOFF PASS alone means signed off), ngspice with
its d_cosim code model, yosys, Icarus Verilog, OpenROAD with OpenSTA,
KLayout and its Python module and python3 with numpy and pytest, the kit
under `$PDK_ROOT` and the stock OpenROAD flow under `$FLOW_HOME`. The make
targets are listed below.

| Command            | Action |
|--------------------|--------|
| `make`             | Builds the controller and runs the whole macro at the typical corner |
| `make layout`      | Draws bgr_core into build/layout/bgr_core.gds |
| `make logic`       | Controller bench and reset test around the real-number model, on the RTL and the gate netlist |
| `make flow`        | Runs the controller through the stock OpenROAD flow into build/flow (about 1.5 minutes on 2 threads) |
| `make test`        | Unit tests, the controller testbench, then `signoff run` on signoff/bgr_core.toml and signoff/bgr.toml; fails on SIGNOFF FAIL |
| `make crossings`   | Short benches and trim at the four crossings of the ranges (outside CI) |
| `make skew`        | Short benches and trim of 8 seeds at the sf and fs corners (outside CI) |
| `make spread`      | Trim codes of 30 mismatch seeds at each of the five process corners (outside CI) |
| `make noise-trade` | Output noise against the core current and the core amplifier's pair area, on schematic copies (outside CI) |
| `make times`       | Table of wall and CPU time per bench from the last sign-off run |
| `make review-runs` | The design-review runs of doc/design_review.rst (outside CI) |
| `make model-fits`  | Fits the real-number model at each corner with the model bench (outside CI) |
| `make model-dies`  | Trim and full-range sweeps of 1000 model dies a corner, after a sign-off run (outside CI) |
| `make model-debounce` | Member debounce and FORCE in the model, with noise on VA from a .noise run (outside CI) |
| `make datasheet COMMIT=...` | Plots and row table of doc/datasheet.rst from the last sign-off run (needs matplotlib, requirements-doc.txt) |

`.ci/run` installs what it uses, sets up a Python environment and calls
`make test`.

## 4 Documents

- doc/datasheet.rst, the datasheet of the macro
- doc/design_review.rst, the review findings and the runs that cover them
- doc/design_notes.rst, design failures met and their fixes
- doc/model.rst, the runs that the real-number model carries
