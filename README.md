# BGR1V2

BGR1V2 is a trimmed 1.200 V bandgap reference hard macro in SKY130 for the ADC
and sensor bias of a wearable patch chip. It runs from the chip's 1.62 to 1.98 V
logic supply and drives 20 pF of MIM at its load through a Kelvin sense line.
A first-order Kuijk core is bent into three members whose inflection points lie
near 0, 35 and 70 C. Switched taps on the PTAT resistor ratio set the members,
two comparators hand over between them near 17 and 52 C, and a per-member gain
step in the buffer's feedback divider removes the step at each handover. The
production trim reads all three forced members at 27 C and 70 C and sets a
slope, a level and a step code for each member.

```
 VDD ─┬─────────────┬──────────────┬───────────────┬─────────────┐
  bgr_startup   bgr_amp (core)  bgr_amp (buffer) bgr_cmp x2     bgr_ctrl
  bias, kick,     │   ▲ SA ▲ SB    │    ▲ VTAP ▲ VFB   ▲ VA ▲ VTH   (kit cells)
  CORE_OK         ▼   │    │       ▼    │      │       │    │      │
                 VO ──┴ bgr_core ──┼── level tree ─ 500k ─ 3.2 pF  │
                   pnp 1:8, R1A R1B R3, PTAT tree   │      │       │
                                   │                │      │  PTAT, FB selects
 VREF ◄── buffer ── routing ── 20 pF MIM ── 8 pF sense ──► SENSE ─► FB divider
                                                          (member groups, thresholds)
```

## 1 Results

The table gives the figures of `signoff run signoff/bgr.toml` as run by
`.ci/run` in a clean clone of this revision (SIGNOFF OPEN, 33 minutes on 8
cores). Every figure comes from schematics with junction areas and estimated
wire loads; no block is drawn or extracted yet. Mismatch rows cover 8 fixed
seeds at each corner.

| Row                    | Limit            | Worst figure                            | State   |
|------------------------|------------------|-----------------------------------------|---------|
| drift                  | 12 ppm/C         | 14.8 ppm/C (ff_hot), 14.4 ppm/C (tt); seed 7 refused by the trim routine | pending |
| drift_typical          | 6 ppm/C, stretch | 4.0 to 14.4 ppm/C (tt)                  | stretch |
| step                   | 0.4 mV           | 0.92 mV (ff_hot)                        | pending |
| vref27                 | 1.198 to 1.202 V | 1.1997 to 1.2006 V; seed 7 refused      | pending |
| vref27_untrimmed       | reported         | 1.1863 to 1.2262 V                      | stretch |
| psrr_1k                | 45 dB            | 44.6 dB (ss_cold)                       | pending |
| psrr_1m                | 20 dB            | 25.1 dB (ff_hot)                        | met     |
| amp_pm                 | 50 degrees       | 55.3 degrees (ss_cold, core loop)       | met     |
| startup                | 0.1%             | 0.12% (ss_cold); ff_hot bench failed    | pending |
| startup_overshoot      | 1%               | 0.28% (ss_cold); ff_hot bench failed    | pending |
| startup_slow           | 0.1%             | 0.110% (ss_cold)                        | pending |
| supply_current         | 60 uA            | 22.7 uA (tt)                            | met     |
| main_typical           | 1.198 to 1.202 V | 1.2001 V (tt)                           | met     |
| main                   | 1                | 0 (ss_cold); ff_hot bench failed        | pending |
| model_agreement        | 0.3 mV           | no model yet                            | pending |
| ripple                 | reported         | 10 uV (tt)                              | stretch |
| logic_bench, logic_reset, flow_violations, flow_slack | | not built yet            | pending |
| startup_slow_overshoot | 1% (own)         | 9.7% (ss_cold)                          | pending |
| startup_en             | 0.1% (own)       | 0.19% (ss_cold)                         | pending |
| startup_en_overshoot   | 1% (own)         | 0.26% (ff_hot)                          | met     |
| psrr_vref_op           | 1.10 to 1.30 V (own) | 1.132 to 1.275 V                    | met     |

The whole bench also reports the forced handover transient, 13 to 16 mV at
tt and ss_cold, and the time CORE_OK rises, 7.9 to 11.3 us after the start of
the 10 us supply ramp.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which
also names every part not built yet.

## 2 Blocks

The blocks are hand-written SPICE subcircuits in ip/, except bgr_taps, which
ip/gen_taps.py types out.

| Block       | Contents |
|-------------|----------|
| bgr_core    | 3x3 pnp_05v5 array (Q1 centre, Q2 ring), R1A, R1B, R3, VTAP low-pass; instantiates bgr_taps |
| bgr_taps    | Unit res_high_po strings (PTAT section, level string, feedback divider with thresholds) and the three switch trees (generated) |
| bgr_amp     | Two-stage amplifier, nfet_01v8_lvt input pair, cascode Miller compensation; core loop and Kelvin buffer |
| bgr_cmp     | Continuous-time comparator with about 3.6 mV of hysteresis; 17 C and 52 C triggers |
| bgr_startup | Bias generator, kick on VO, CORE_OK latch |
| bgr_ctrl    | Controller in rtl/bgr_ctrl.sv, synthesised to sky130_fd_sc_hd cells at build time |
| bgr_analog  | Every analog block, select buses as ports (parent) |
| bgr_top     | bgr_analog and the controller (parent) |

The production trim routine is the Python package trim/.

## 3 Use

The tools needed are on the machine's PATH: `signoff` (the project's sign-off
command), ngspice, yosys, Icarus Verilog and python3 with numpy and pytest,
and the kit under `$PDK_ROOT`.

| Command     | Action |
|-------------|--------|
| `make`      | Builds the controller netlist and runs the whole macro at the typical corner (trim, 10 us supply ramp, forced handovers); prints VREF, the member check and the supply current |
| `make test` | Unit tests, the controller testbench, then `signoff run signoff/bgr.toml`; fails on SIGNOFF FAIL |

`.ci/run` sets up a Python environment and calls `make test`.

## 4 Documents

- doc/datasheet.rst, the datasheet of the macro
- doc/design_review.rst, the review findings and the runs that cover them
- doc/design_notes.rst, design failures met and their fixes
