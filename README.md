# Saltiq

Saltiq is a 4-bit, 250 MS/s flash ADC for one I/Q baseband channel of a low-power receiver, on
IHP SG13G2 at 1.2 V (1.14 to 1.26 V, 0 to 70 C). Full scale is 0.48 to 0.72 V single-ended
(LSB 15 mV). Its comparators are threshold-inverter quantisers (TIQ): each of the 15 is a
ratio-sized CMOS inverter whose switching threshold is its code level, with a short inverter gain
chain. A start-up search (trim_ctrl) trims every threshold onto its tap of an rppd ladder with
switched PMOS coarse legs (ranges H, N, L) and a 6-bit fine bank: a walk of 4 codes a clock
brackets each unit's code, then a bisection whose probes settle for 4 and 5 clocks decides it.

Status: the whole circuit on transistors (schematic, no layout) with the first cut's comparator
bank and the two-pass search. A reworked comparator (TIQ at L = 0.13 um, switched parallel fine
legs) stands as a candidate in `benches/unit_study/candidate/`: it converted at tt in the whole
circuit (first round), but with it CI would not fit its time (doc/design-notes.md, items 32, 39).
The model, the logic flow and the layout are not built yet. Everything not met or not built
stands in `signoff/pending`, which CI prints.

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
d_cosim). "CI" is `signoff run signoff/saltiq.toml` inside `.ci/run` on a clean clone of commit
2b328c3 with an empty HOME (SIGNOFF OPEN, `check: 763 passed, 0 failed`, 3110 s);
`signoff sim signoff/saltiq.toml BENCH --corner C --samples 0` runs the same deck at one corner.
Whole-circuit decks: gear, reltol 5e-3, 50 ps step limit. Search: the two-pass trim_ctrl.

| row (specification) | limit | figure | corner | run |
|---|---|---|---|---|
| function_typical | 0 errors | 0: search done, not failed; codes 0..15 present; no step down | tt | `ramp`, CI |
| function | 0 errors | 0 at tt, ff, sf, fs (samples 1, 2); **1 at ss** (both samples: TRIM_FAIL, units 12-15 out of reach) | all | `ramp`, CI |
| missing_codes | 0 | 0 in all 11 runs | all | `ramp`, CI |
| dnl | <= 0.6 LSB | tt 0.1875 (samples 0.25, 0.1875); ff 0.3125, 0.125; sf 0.1875, 0.1875; fs 0.4375, 0.375; ss 0.50, **0.625** | all | `ramp`, CI |
| threshold_error | <= 0.25 LSB | worst of 6 samples at 1.14 / 1.20 / 1.26 V (LSB): ss **1.55** / 0.25 / 0.25, ff 0.15 / 0.217 / 0.217, sf 0.217 / 0.217 / 0.25, tt 0.216 / 0.117 / **0.283**, fs 0.117 / 0.15 / 0.183 | all, 3 supplies | `trim`, CI |
| trim_converges | 0 | **24** range-end hits over the 6 samples at ss 1.14 V, **2** at ss 1.20 V; 0 elsewhere | all, 3 supplies | `trim`, CI |
| comparator_delay | <= 1.5 ns | **4.91 ns**, a lower bound (units unresolved in the 5 ns window); kick in hold 14.4 mV | ss | `delay`, CI |
| power | <= 3 mW | 0.655 mW; the controller not simulated (d_cosim draws nothing) | tt | `power`, CI |
| code_errors_speed (project row) | 0 | **6** of 64 samples off by more than 1 code | tt | `power`, CI |
| first_stage_overshoot (project row) | <= 25 % | G1 after a +/-0.3 mV step at its trip, worst of 15 units: ss **25.57** (unit 12 rising), ff **49.57** (unit 12 falling) | ss, ff | `stab`, `signoff sim` |
| dnl_500 (stretch) | <= 0.5 LSB | 0.1875 | tt | `ramp500`, CI |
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

Comparator candidate (benches/unit_study/candidate/, outside CI; design notes, item 23): at tt in
the whole circuit 0 function errors, no missing code, DNL 0.19 LSB, power 2.78 mW, 0 code errors
at speed; 1.85 ns at ss on the delay bench; its open figures are in signoff/pending
(comparator_rework).

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`), installed on the
machine image with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. The project writes no check of its own for what `signoff` judges. Only a run whose
last line is `SIGNOFF PASS` is signed off. Every item that fails stands in
`signoff/pending`, so the expected verdict is SIGNOFF OPEN. The CI run on commit 2b328c3 (a clean
clone with ../shared beside it, empty HOME) ended SIGNOFF OPEN: every miss is on the pending
list, including the planted fault (`saltiq:faults`), which can't catch anything while the landed
bank misses comparator_delay without it (the patched delay run took 1.8 minutes).

## Running

- `make check` (the test command; `.ci/run` runs it after installing what it uses): builds the
  controller image and the generated top level, runs the measurement tests and the controller's
  Icarus bench, then `signoff run` on each configuration in `signoff/`, and ends on
  `check: N passed, N failed`.
- `make sim`: the main job, the ramp bench at typical, with its figures.
- `make corners`: the ramp bench at every corner, one run each (outside CI).
- `make steps`: the trim bench's full step table at tt and ff 1.26 V (outside CI).
- `make top`: regenerates `cells/saltiq.sp` from `scripts/gen_saltiq.tcl`.
- `tclsh benches/unit_study/run.tcl ...`: the comparator candidate's study decks (outside CI).

Run times (8-core machine, one thread a run, schematic):

| run | simulated | wall time | conditions |
|---|---|---|---|
| ramp at tt, landed bank, one-code walk | search to ~470 ns, then 307 clocks | ~45 min | eight CI runs and up to four others at once |
| ramp at each corner, landed bank, two-pass search | search to 261 (ss) .. 392 (ff) ns, then 307 clocks | 21 to 23 min | five ramps and two other runs at once |
| trim at tt 1.20 V, landed bank, two-pass search | - | ~85 s (clocked re-read run twice, 49 s) | about eight runs at once |
| power at tt, landed bank | ~750 ns | 20 min | six runs at once |
| trim at ss 1.14 V, landed bank, one-code walk | - | 44 s | six runs at once |
| delay at ss | six 6.5 ns transients | ~3 to 5 min | five to eight runs at once |
| stab at ss, ff | two DC sweeps, one 10 ns transient of 30 units | 76 s, 67 s | two runs at once |
| ramp at tt, comparator candidate (first cut's deck, 2062 ns) | 2062 ns | 61 min | five to eight runs at once |
| trim at ss 1.14 V, comparator candidate | - | 5.4 min | eight runs at once |

CI on commit 2b328c3 (8 cores, empty HOME): 3110 s wall. Core-minutes, from each run folder's
first and last file: ramp 11 runs 310 (longest 44 min), power 50, ramp500 38, trim 90 runs 77
(longest 1.4 min), delay 2, fault 2: ~480 core-minutes, against the 200 of the plan and the
240 that 120 minutes on 2 cores allow (signoff/pending, ci_time; design notes, items 18, 37, 39).
The CI of commit 11cc929 (one-code walk) took 6121 s.

## Files

- `cells/` one block a file: th_boot, ladder, tiq_unit, tiq_bank, encoder, outdrv, the top
  `saltiq.sp` (generated by `scripts/gen_saltiq.tcl`, committed with it) and
  `trim_ctrl_cosim.inc` (the controller's d_cosim glue).
- `rtl/trim_ctrl.sv` the start-up search, `rtl/trim_ctrl.sdc` its constraints;
  `tb/trim_ctrl_tb.sv` its self-checking Icarus bench.
- `benches/` ngspice decks (ramp, ramp500, power, delay, th_boot, encoder), the trim bench
  (`trim.tcl`), the first stage's step bench (`stab.tcl`, with `scripts/step_measure.tcl`), the measurements (`ramp_post.tcl`, `power_post.tcl`, `scripts/adc_measure.tcl`),
  and `unit_study/` (the comparator candidate and its study decks).
- `tests/` the measurements' tests (`test_measure.tcl`, inputs in `tests/cases/`, written by
  `tests/cases/make_cases.tcl` and `make_step_cases.tcl`), the planted fault (`tests/faults/`), and `tests/misses.txt`
  (listed misses, none today).
- `signoff/` the configuration, the locked limits copies and the pending list.
- `doc/` the review table (`design_review.rst`), the design notes (`design-notes.md`, failures
  met, causes and fixes) and the model's description (`model.md`, not built).
