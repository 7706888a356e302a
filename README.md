# Saltiq

Saltiq is a 4-bit, 250 MS/s flash ADC for one I/Q baseband channel of a low-power receiver, on
IHP SG13G2 at 1.2 V (1.14 to 1.26 V, 0 to 70 C). Full scale is 0.48 to 0.72 V single-ended
(LSB 15 mV). Its comparators are threshold-inverter quantisers (TIQ): each of the 15 is a
ratio-sized CMOS inverter whose switching threshold is its code level, with a short inverter gain
chain. A start-up search (trim_ctrl) trims every threshold onto its tap of an rppd ladder with
switched PMOS coarse legs (ranges H, N, L) and a 6-bit fine bank: a walk of 4 codes a clock
brackets each unit's code, then a bisection whose probes settle for 4 and 5 clocks decides it.

Status: the whole circuit on transistors (schematic, no layout). The comparators get a 2.47 ns
decision window at ss: CLK's high time (35 % of the period) is the track, and the T/H clock is
CLK AND CLK through an rppd-MIM delay, so the register edge leads the track by 121-213 ps and the
sampling edge waits for nothing (doc/design-notes.md, items 56-58). Units 1-6 have larger first
and second stages (comparator_delay 1.48 -> 1.29 ns at ss, items 60, 61). Units 1-4's coarse
ranges are placed on 30 mismatch copies at the corners (item 73), which slowed unit 1's fall at
ss (item 74). comparator_delay fails at ss on the schematic: with the top's load on T1, unit 1
falls in 1.551 ns (item 91); the extracted pairs are not drawn. VDDA carries 40 pF of MIM and a
damper, so that the start-up search does not read the units on the supply's ring (item 90). Every
bench runs the whole circuit on transistors with trim_ctrl alone in d_cosim: with the encoder's
gates in the same d_cosim an input edge to trim_ctrl was lost, which failed CI run 3's search at
tt sample 1 (item 75). Open: the top units' threshold after a full-scale excursion (items 59,
62), which keeps the conversion at speed at ss short of 22.8 dB; the fine legs' binary carries
with mismatch (threshold_error; item 49); the kick on the hold node (item 65); the fine sweep's
first steps, which exceed 0.2 LSB (item 92); comparator_delay; CI's core-minutes. The model, the
logic flow and the layout are not built yet. Everything not met or not built stands in
`signoff/pending`, which CI prints.

## Block diagram

```
 VIN ─50Ω─►┌─────────┐ VH  ┌──────────────── tiq_bank (15 x tiq_unit) ────────────────┐
           │ th_boot │────►│ VH ─┐                                                    │
 CLK ─buf─►│ boot sw │     │     mux ─► TIQ inverter ─► 3 inverters ─► T1..T15         │──► encoder ──► outdrv ──► D[3:0]
     │     └─────────┘     │ TAPk┘        ▲ C1 C2 (PMOS legs)  FINE[5:0]              │   15 DFF       4 DFF
     └ AND(CLK, RC(CLK)) ──┘              │                                          │   bubble fix   buffers
 VREFP ─►┌────────┐ TAP1..15              │                                          │   thermo->bin
 VREFN ─►│ ladder │────────►──────────────┼──────────────────────────────────────────┘
         └────────┘  kit inverters on VDDA ┤ TRIM, C1, C2, FINE per unit     Q1..Q15 │
                                   ┌────────────────────┐                            │
 RST_N ───────────────────────────►│ trim_ctrl (SV)     │◄───────────────────────────┘
                                   │ walk, bisection    │──► TRIM_DONE, TRIM_FAIL
                                   └────────────────────┘
```

## Clock and reset

| signal | requirement |
|---|---|
| CLK | 250 MHz (500 MHz in the stretch mode), high for 35 % of the period: the T/H tracks while CLK is high and samples on its falling edge |
| CLK jitter | <= 10 ps rms |
| RST_N | held low until VDDA and VDDD have settled; the start-up search runs from its release |
| VIN during the search | held steady from RST_N's release until TRIM_DONE rises: an input that moves during the search shifts the trimmed thresholds |
| after a change of VDDA or temperature | a new search (RST_N low, then high): the thresholds follow VDDA, by different amounts across the bank (the top units most) |

The encoder's register takes the thermometer code on CLK's rising edge, the output register one
clock later (latency 1.5 cycles). The T/H clock's rising edge follows the register clock through
an rppd-MIM delay (>= 100 ps at every corner), so the track-start kick on VH reaches no register
that still holds. trim_ctrl retimes Q1..Q15 on the falling edge of its own (gated) clock
(rtl/trim_ctrl.sdc). D[3:0] read 0 until TRIM_DONE.

## Results

Figures are schematic (transistors and kit cells; trim_ctrl in Icarus through ngspice's d_cosim).
Samples 1-6 carry the kit's mismatch; rows without samples run without it.

"CI run 6" is `.ci/run` on a clean clone of commit ee7c4db with an empty HOME (`signoff run
signoff/saltiq.toml` inside `make check`): SIGNOFF OPEN, every miss on `signoff/pending`,
`check: 807 passed, 0 failed`, 6802 s. "CI run 4" is the same on commit b9c9375, before the
VDDA decoupling of item 90 and the 8-sample ramp of item 93; the trim bench has not changed
since, and gave the same figures in both. The commits after CI run 6 change documents.

| row (specification) | limit | figure | corner | run |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | tt | `ramp`, CI run 6 |
| function | 0 errors | 0 in all 11 runs | all, 2 samples | `ramp`, CI run 6 |
| missing_codes | 0 | 0 in all 11 runs | all, 2 samples | `ramp`, CI run 6 |
| dnl | <= 0.6 LSB | 0.375 (ss sample 1, code 9); tt 0.125-0.25, ss 0.25-0.375, ff 0.125-0.25, sf and fs 0.125; read to 1/8 LSB (8 samples per LSB, item 93) | all, 2 samples | `ramp`, CI run 6 |
| dnl_ff_mid_search (project row) | <= 0.6 LSB | 0.25, 0.125 (input at 0.6 V through the search; item 90) | ff, 2 samples | `ramp`, CI run 6 |
| threshold_error | <= 0.25 LSB | worst of 6 samples at 1.14 / 1.20 / 1.26 V: tt **0.375 / 0.344 / 0.581**, ss **0.328 / 0.407 / 0.277**, ff 0.249 / **0.288** / 0.250, sf 0.250 / 0.162 / **0.259**, fs **0.328** / 0.210 / **0.436** | all, 3 supplies | `trim`, 90 runs, CI runs 4 and 6 |
| trim_converges | 0 | 0 in 90 runs | all, 3 supplies | `trim`, CI run 6 |
| untrimmed sigma of unit 8 (reported) | - | 2.89 to 4.65 mV over the 15 corner-supply points | all | `trim`, CI run 6 |
| comparator_delay | <= 1.5 ns | **1.551 ns** (unit 1 falling, with the top's load on T1, item 91); the extracted pairs are not drawn; the planted fault is pending, since the row fails without it | ss | `delay`, CI run 6 |
| fine step of the search (specification, trim) | <= 0.2 LSB (3 mV) | **first codes of N and L: 4.4-8.6 mV in units 1-11, 34.1-40.6 mV in units 12-15; H of units 12-15: 8.1-9.3 mV** (item 92) | tt 1.20 V, sample 0 | `make steps` (trim bench's full table) |
| power | <= 3 mW | 2.091 mW; the controller not simulated (d_cosim draws nothing) | tt | `power`, CI run 6 |
| code_errors_speed (project row) | 0 | tt 0, ss **2** of 64 | tt, ss | `power`, CI run 6 |
| sndr_speed (project row) | >= 22.8 dB | tt 22.83, ss **18.94** (the same samples on ideal codes 25.61 and 25.98) | tt, ss | `power`, CI run 6 |
| first_stage_overshoot (project row) | <= 25 % | ss 17.16, ff **49.57** (unit 12) | ss, ff | `stab`, CI run 6 |
| dnl_500 (stretch) | <= 0.5 LSB | 0.1875 (16 samples per LSB) | tt | `ramp500`, CI run 6 |
| sndr, model_agreement | >= 22.8 dB, <= 0.25 LSB | not built (model) | - | - |
| logic_bench, logic_reset | 0 | not built (bench around the model, reset test) | - | - |
| flow_routed, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | not built (flow script) | - | - |

Bold figures miss their limit and stand in `signoff/pending`.

Block figures (th_boot bench at the 35 % clock, sample 0, one run a corner; design notes, item 58):

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| gate drive (x VDDA) | 0.918 | 0.911 | 0.909 | 0.913 | 0.919 | >= 0.9 |
| pedestal, worst (mV) | +1.55 | +5.24 | -6.02 | -1.28 | +3.36 | <= 7.5 |
| pedestal variation over the input (mV) | 0.70 | 0.54 | 0.87 | 0.82 | 0.60 | <= 1.5 |
| track bandwidth (GHz) | 1.237 | 1.072 | 1.386 | 1.356 | 1.121 | >= 1 |
| boosted gate's rise (ps) | 250 | 328 | 200 | 235 | 270 | - |
| HD3 of held samples (dBc) | -82.2 | -84.9 | -83.5 | -80.6 | -82.4 | <= -40 |
| largest device voltage (V) | 1.262 | 1.292 | 1.315 | 1.305 | 1.247 | <= 1.32 |

Clock path (benches/clock_study, the top's clock tree with its loads, item 57):

| corner | register edge's lead over the track (ps) | track at th_boot (ns) | decision window (ns) |
|---|---|---|---|
| ss | 213 | 1.165 | 2.47 |
| tt | 161 | 1.225 | 2.51 |
| ff | 121 | 1.267 | 2.53 |

Delay of every unit at ss 1.14 V 0 C (study deck on the delay bench's circuit, item 60, on the
bank before item 73): units 1, 3, 4 and 2 fall in 1.30, 1.22, 1.19 and 1.15 ns, the others within
1.1 ns. On this bank, with the top's load on T_k, the delay bench reads units 1, 3 and 4 at
1.551, 1.385 and 1.354 ns (`signoff sim signoff/saltiq.toml delay --corner ss`, items 74 and
91; unit_delay_budget).

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`), installed on the
machine image with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. The project writes no check of its own for what `signoff` judges. Only a run whose
last line is `SIGNOFF PASS` is signed off. Every item that fails stands in `signoff/pending`, so
the expected verdict is SIGNOFF OPEN.

## Running

- `make check` (the test command; `.ci/run` runs it after installing what it uses): builds the
  controller's d_cosim image and the generated files, runs the measurement tests and the
  controller's Icarus bench, then `signoff run` on each configuration in `signoff/`, and
  ends on `check: N passed, N failed`.
- `make sim`: the main job, the ramp bench at typical, with its figures.
- `make corners`: the ramp bench at every corner, one run each (outside CI).
- `make steps`: the trim bench's full step table at tt and ff 1.26 V (outside CI).
- `make top`: regenerates `cells/saltiq.sp`.
- `make rtl-test`: the controller's self-checking Icarus bench.
- `tclsh benches/unit_study/run.tcl ...`: the comparator's study decks; `tclsh
  benches/clock_study/run.tcl CORNER`: the clock tree's lead, track and window (outside CI).

Run times (8-core machine, one thread a run, schematic; CI run 6, nothing else running):

| run | simulated | wall time a run | core-minutes |
|---|---|---|---|
| ramp, 11 runs (whole top on transistors) | search to ~270-380 ns, then 155 clocks | 30 to 36 min, eight at once | 356 |
| ramp500 at tt | search, then the 16-sample ramp at 500 MS/s | 39 min | 39 |
| power at tt, ss | search, then the sine | 21 min | 42 |
| trim, 90 runs | - | 1.2 to 3.8 min | 229 |
| delay at ss (five units, twin runs) | 20 transients of 6.5 ns | 13.5 min | 14 |
| stab at ss, ff | two DC sweeps, one 10 ns transient | 2.2-2.4 min | 5 |
| planted fault (delay at ss), after every row | as delay | 14 min | 14 |

CI run 6: 6802 s wall on 8 cores, ~699 core-minutes (from each run folder's command file to its
last file), against the 200 of the plan and the 240 that 120 minutes on 2 cores allow
(signoff/pending, ci_time). The machine ran a Newton iteration ~1.7 times slower than for CI
run 4 (4389 s, ~483 core-minutes with the 16-sample ramp); on commit ff5dd71, still at 16 samples
per LSB, CI did not end within its 120 minutes (item 93).

## Files

- `cells/` one block a file: th_boot, ladder, tiq_unit, tiq_bank, encoder, outdrv, the top
  `saltiq.sp` (generated by `scripts/gen_saltiq.tcl`, committed with it) and
  `trim_ctrl_cosim.inc` (the controller's d_cosim glue).
- `rtl/trim_ctrl.sv` the start-up search, `rtl/trim_ctrl.sdc` its constraints;
  `tb/trim_ctrl_tb.sv` its self-checking Icarus bench.
- `benches/` ngspice decks (ramp and ramp500 on `ramp_body.inc`, power, delay, th_boot,
  encoder), the trim bench (`trim.tcl`), the first stage's step bench (`stab.tcl`), the
  measurements (`ramp_post.tcl`, `power_post.tcl`, `scripts/adc_measure.tcl`,
  `scripts/step_measure.tcl`), the command benches' deck writer (`scripts/ngspice_run.tcl`),
  `unit_study/` (the comparator's study decks), `clock_study/` (the clock tree) and
  `hold_study/` (th_boot's dip and kick on a MIM load), the last two on `study_corner.tcl`.
- `tests/` the measurements' tests (`test_measure.tcl`, inputs in `tests/cases/`, written by
  `tests/cases/make_cases.tcl` and `make_step_cases.tcl`), the planted fault (`tests/faults/`),
  and `tests/misses.txt` (listed misses, none today).
- `signoff/` the configuration, the locked limits copies and the pending list.
- `doc/` the review table (`design_review.rst`), the design notes (`design-notes.md`, failures
  met, causes and fixes) and the model's description (`model.md`, not built).
