# Saltiq

Saltiq is a 4-bit, 250 MS/s flash ADC for one I/Q baseband channel of a low-power receiver, on
IHP SG13G2 at 1.2 V (1.14 to 1.26 V, 0 to 70 C). Full scale is 0.48 to 0.72 V single-ended
(LSB 15 mV). Its comparators are threshold-inverter quantisers (TIQ): each of the 15 is a
ratio-sized CMOS inverter whose switching threshold is its code level, with a short inverter gain
chain. A start-up search (trim_ctrl) trims every threshold onto its tap of an rppd ladder with
switched PMOS coarse legs (ranges H, N, L) and a 6-bit fine bank: a walk of 4 codes a clock
brackets each unit's code, then a bisection whose probes settle for 4 and 5 clocks decides it.

Status: the whole circuit on transistors (schematic, no layout) with the reworked comparator bank
(TIQ at L = 0.13 um, six switched parallel NMOS fine legs decoded by range, a clamped and shunted
first stage; doc/design-notes.md, items 23-46) and the two-pass search, a 150 fF MIM on each
ladder tap (units 1-4 rang through the string in TRIM connection, item 54) and units 1-4 sized
for reach at ss 1.26 V (item 51). The fine legs' binary carries with mismatch keep
threshold_error open after three attempts (item 49). The model, the logic
flow and the layout are not built yet. Everything not met or not built stands in
`signoff/pending`, which CI prints.

## Block diagram

```
 VIN ─50Ω─►┌─────────┐ VH  ┌──────────────── tiq_bank (15 x tiq_unit) ────────────────┐
           │ th_boot │────►│ VH ─┐                                                    │
 CLK ─buf─►│ boot sw │     │     mux ─► TIQ inverter ─► 3 inverters ─► T1..T15         │──► encoder ──► outdrv ──► D[3:0]
           └─────────┘     │ TAPk┘        ▲ C1 C2 (PMOS legs)  FINE[5:0]              │   15 DFF       4 DFF
 VREFP ─►┌────────┐ TAP1..15                │                                         │   bubble fix   buffers
 VREFN ─►│ ladder │────────►└──────────────┼─────────────────────────────────────────┘   thermo->bin
         └────────┘  kit inverters on VDDA ┤ TRIM, C1, C2, FINE per unit     Q1..Q15 │
                                   ┌────────────────────┐                            │
 RST_N ───────────────────────────►│ trim_ctrl (SV)     │◄───────────────────────────┘
                                   │ walk, bisection    │──► TRIM_DONE, TRIM_FAIL
                                   └────────────────────┘
```

One clock: CLK high tracks, CLK falling samples; the encoder's register takes the thermometer
code on the next rising edge, the output register one clock later (latency 1.5 cycles). The T/H
clock follows the register clock through a delay gate. trim_ctrl retimes Q1..Q15 on the falling
edge of its own (gated) clock, so the read needs no delay on the q path (rtl/trim_ctrl.sdc).
D[3:0] read 0 until TRIM_DONE.

## Results

All figures are schematic (transistors and kit cells; trim_ctrl in Icarus through ngspice's
d_cosim). Rows marked "stopped run" come from the first eight ramps of a CI run on commit
d56966c, stopped once dnl was seen to miss (it was not listed); "90 runs before CI run 2" are
`signoff sim ... trim --samples 6` at every corner and supply on the landed bank. Rows
marked CI are of CI run 1 and not yet rerun: "CI" is `signoff run signoff/saltiq.toml` inside `.ci/run` on a clean clone of commit
77abfdb with an empty HOME (CI run 1; the commit after it changes only documents and
`signoff/pending`); `signoff sim signoff/saltiq.toml BENCH --corner C --samples 0` runs the same
deck at one corner. Whole-circuit decks: gear, reltol 5e-3, 50 ps step limit. Search: the
two-pass trim_ctrl. Samples 1-6 carry the kit's mismatch, sample 0 none.

| row (specification) | limit | figure | corner | run |
|---|---|---|---|---|
| function_typical | 0 errors | 0: search done, not failed; codes 0..15 present; no step down | tt | `ramp`, stopped run |
| function | 0 errors | 0 in the eight ramps that ended before the run was stopped (tt, ss, ff, sf sample 1); CI run 1: 1 at sf sample 1 | all | `ramp`, stopped run (below) |
| missing_codes | 0 | 0 in the same eight ramps | all | `ramp`, stopped run |
| dnl | <= 0.6 LSB | tt 0.0625 (samples 0.125, 0.25); ss 0.5625, **0.625**; ff 0.4375, 0.1875; sf **0.625** (sample 1) | all | `ramp`, stopped run |
| threshold_error | <= 0.25 LSB | worst of 6 samples at 1.14 / 1.20 / 1.26 V (LSB): tt **0.51 / 0.32** / 0.19, ss **0.33 / 0.41** / 0.22, ff **0.35** / 0.250 / **0.251**, sf **0.250** / 0.18 / **0.26**, fs **0.30 / 0.41 / 0.41** | all, 3 supplies | `trim`, 90 runs before CI run 2 |
| trim_converges | 0 | 0 range-end hits in all 90 runs (CI run 1: 6 at ss 1.26 V) | all, 3 supplies | `trim`, 90 runs before CI run 2 |
| comparator_delay | <= 1.5 ns | 1.48 ns (unit 1 falling); kick in hold 9.94 mV | ss | `delay`, CI |
| power | <= 3 mW | 1.95 mW; the controller not simulated (d_cosim draws nothing) | tt | `power`, CI |
| code_errors_speed (project row) | 0 | 0 of 64 samples off by more than 1 code | tt | `power`, CI |
| first_stage_overshoot (project row) | <= 25 % | ss **25.57** (unit 12), ff **49.57** (unit 12) | ss, ff | `stab`, CI |
| dnl_500 (stretch) | <= 0.5 LSB | 0.125 | tt | `ramp500`, CI |
| sndr, model_agreement | >= 22.8 dB, <= 0.25 LSB | not built (model) | - | - |
| logic_bench, logic_reset | 0 | not built (bench around the model, reset test) | - | - |
| flow_routed, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | not built (flow script) | - | - |

Bold figures miss their limit and stand in `signoff/pending`.

Block figures (th_boot bench, re-sized cell, 0.8 pF standing for the bank, one run a corner on a
copy of the tree, outside CI):

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| gate drive (x VDDA) | 0.928 | 0.921 | 0.923 | 0.927 | 0.927 | >= 0.9 |
| pedestal (mV) | +0.23 | +3.32 | -5.13 | -2.36 | +2.53 | <= 7.5 |
| pedestal variation over the input (mV) | 0.10 | 0.10 | 0.46 | 0.11 | 0.13 | <= 1.5 |
| track bandwidth (GHz) | 1.243 | 1.064 | 1.396 | 1.366 | 1.122 | >= 1 |
| HD3 of held samples (dBc) | -81.1 | -88.9 | -85.9 | -80.0 | -82.1 | <= -40 |
| largest device voltage (V) | 1.261 | 1.286 | 1.312 | 1.306 | 1.244 | <= 1.32 |

Tolerance (R7; tt ramp, sample 0, one run at reltol 1e-3 on a copy of commit 77abfdb against
CI run 1's at 5e-3):

| figure | reltol 5e-3 (CI) | reltol 1e-3 |
|---|---|---|
| decisions differing, of 288 | - | 5, each one sample early at an edge (codes 1-2, 2-3, 3-4, 9-10, 11-12) |
| dnl_max_lsb | 0.125 | 0.125 |
| TRIM_DONE | 312.59 ns | 312.56 ns |
| wall time (nine runs at once) | 31.6 min | 35.6 min |

One sample of the ramp is 0.06 LSB.

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`), installed on the
machine image with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. The project writes no check of its own for what `signoff` judges. Only a run whose
last line is `SIGNOFF PASS` is signed off. Every item that fails stands in
`signoff/pending`, so the expected verdict is SIGNOFF OPEN. CI run 1 (commit 77abfdb, a clean
clone with ../shared beside it, empty HOME) ended SIGNOFF FAIL, on the pending list alone: comparator_delay, code_errors_speed and the planted fault (caught: the patched delay run misses comparator_delay) were met but still listed, and missing_codes (sf sample 1) was not listed. The commit after it changes `signoff/pending` and the documents only. A CI run on commit d56966c was stopped after its first
eight ramps, since dnl missed (0.625 LSB) without being listed; CI run 2 is on commit 11b24fc,
which lists it again (its result: design notes and the next stop's README).

## Running

- `make check` (the test command; `.ci/run` runs it after installing what it uses): builds the
  controller image and the generated top level, runs the measurement tests and the controller's
  Icarus bench, then `signoff run` on each configuration in `signoff/`, and ends on
  `check: N passed, N failed`.
- `make sim`: the main job, the ramp bench at typical, with its figures.
- `make corners`: the ramp bench at every corner, one run each (outside CI).
- `make steps`: the trim bench's full step table at tt and ff 1.26 V (outside CI).
- `make top`: regenerates `cells/saltiq.sp` from `scripts/gen_saltiq.tcl`.
- `tclsh benches/unit_study/run.tcl ...`: the comparator's study decks (outside CI).

Run times (8-core machine, one thread a run, schematic; CI run 1 unless named):

| run | simulated | wall time | conditions |
|---|---|---|---|
| ramp at each corner and sample | search to 297 (fs) .. 388 (ff) ns, then 307 clocks | 26.5 to 35.2 min | eight ramps and one other run at once |
| ramp at tt, reltol 1e-3 (R7, outside CI) | as CI's | 35.6 min | alongside CI run 1 |
| ramp500 at tt | search, then the 500-point ramp | 18.4 min | with the second ramps and trim runs |
| power at tt | search, then the sine | 12.8 min | alone, at the end of CI |
| trim, 90 runs | - | ~2.2 min a run, longest 8.2 min | eight at once |
| trim, 90 runs on the landed bank (items 52, 54; before CI run 2) | - | ~1 to 2 min a run | six at once |
| trim at sample 0 (design notes, item 52; outside CI) | - | ss 1.14 V 79 s (131 s before), tt 1.20 V 53 s (65 s), ff 1.26 V 72 s (75 s) | old and new bench side by side, two at once |
| delay at ss | six 6.5 ns transients | 4.0 min | with trim runs |
| stab at ss, ff | two DC sweeps, one 10 ns transient of 30 units | 1.3, 1.4 min | with trim runs |

CI run 1 (8 cores, empty HOME): 4968 s wall. Core-minutes, from each run folder's first and last
file: ramp 11 runs 343 (longest 35.2 min), power 13, ramp500 18, trim 90 runs 194, delay
4, stab 3, fault 3: ~578 core-minutes, against the 200 of the plan and the 240 that 120
minutes on 2 cores allow (signoff/pending, ci_time; design notes, items 18, 37, 39). CI on commit
2b328c3 (the first cut's bank) took 3110 s and ~480 core-minutes.

## Files

- `cells/` one block a file: th_boot, ladder, tiq_unit, tiq_bank, encoder, outdrv, the top
  `saltiq.sp` (generated by `scripts/gen_saltiq.tcl`, committed with it) and
  `trim_ctrl_cosim.inc` (the controller's d_cosim glue).
- `rtl/trim_ctrl.sv` the start-up search, `rtl/trim_ctrl.sdc` its constraints;
  `tb/trim_ctrl_tb.sv` its self-checking Icarus bench.
- `benches/` ngspice decks (ramp, ramp500, power, delay, th_boot, encoder), the trim bench
  (`trim.tcl`), the first stage's step bench (`stab.tcl`), the measurements (`ramp_post.tcl`,
  `power_post.tcl`, `scripts/adc_measure.tcl`, `scripts/step_measure.tcl`), the command
  benches' deck writer (`scripts/ngspice_run.tcl`), and `unit_study/` (the comparator's study
  decks).
- `tests/` the measurements' tests (`test_measure.tcl`, inputs in `tests/cases/`, written by
  `tests/cases/make_cases.tcl` and `make_step_cases.tcl`), the planted fault (`tests/faults/`),
  and `tests/misses.txt` (listed misses, none today).
- `signoff/` the configuration, the locked limits copies and the pending list.
- `doc/` the review table (`design_review.rst`), the design notes (`design-notes.md`, failures
  met, causes and fixes) and the model's description (`model.md`, not built).
