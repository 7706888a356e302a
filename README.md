# Saltiq

Saltiq is a 4-bit, 250 MS/s flash ADC for one I/Q baseband channel of a low-power receiver, on
IHP SG13G2 at 1.2 V (1.14 to 1.26 V, 0 to 70 C). Full scale is 0.48 to 0.72 V single-ended
(LSB 15 mV). Its comparators are threshold-inverter quantisers (TIQ): each of the 15 is a
ratio-sized CMOS inverter whose switching threshold is its code level, with a short inverter gain
chain. A start-up search (trim_ctrl) trims every threshold onto its tap of an rppd ladder with
switched PMOS coarse legs (ranges H, N, L) and a 6-bit switched NMOS source-degeneration bank.

Status: first cut of the whole circuit on transistors (schematic, no layout), issue 2. The model,
the logic flow and the layout are not built yet; everything not met or not built stands in
`signoff/pending`, which CI prints.

## Block diagram

```
 VIN ─50Ω─►┌─────────┐ VH  ┌──────────────── tiq_bank (15 x tiq_unit) ────────────────┐
           │ th_boot │────►│ VH ─┐                                                    │
 CLK ─buf─►│ boot sw │     │     mux ─► TIQ inverter ─► 3 inverters ─► T1..T15         │──► encoder ──► outdrv ──► D[3:0]
           └─────────┘     │ TAPk┘        ▲ C1 C2 (PMOS legs)  FINE[5:0] (NMOS source) │   15 DFF       4 DFF
 VREFP ─►┌────────┐ TAP1..15                │                                         │   bubble fix   buffers
 VREFN ─►│ ladder │────────►└──────────────┼─────────────────────────────────────────┘   thermo->bin
         └────────┘   kit buffers on VDDA ─┤ TRIM, C1, C2, FINE per unit     Q1..Q15 │
                                   ┌────────────────────┐                            │
 RST_N ───────────────────────────►│ trim_ctrl (SV)     │◄───────────────────────────┘
                                   │ H→N→L, FINE 0..63  │──► TRIM_DONE, TRIM_FAIL
                                   └────────────────────┘
```

One clock: CLK high tracks, CLK falling samples; the encoder's register takes the thermometer
code on the next rising edge, the output register one clock later (latency 1.5 cycles). The T/H
clock follows the register clock through a delay gate. D[3:0] read 0 until TRIM_DONE.

## Results

Figures at the typical corner (tt, 1.20 V, 27 C), all from the schematic (transistors and kit
cells; trim_ctrl in Icarus through ngspice's d_cosim), with no mismatch sample. Each names the run
that made it; `signoff sim signoff/saltiq.toml BENCH --corner tt --samples 0`.

| row (specification) | limit | figure at tt | source | run |
|---|---|---|---|---|
| function_typical | 0 errors | **0**: search done, not failed; codes 0..15 all present; no step down | schematic | `ramp` |
| missing_codes | 0 | 0 | schematic | `ramp` |
| dnl | <= 0.6 LSB | 0.375 LSB (code 7) | schematic | `ramp` |
| threshold_error | <= 0.25 LSB | 0.083 LSB (1.20 V) | schematic | `trim --at vdd=1.2` |
| trim_converges | 0 | 0 (every unit ends in N, FINE 32..36) | schematic | `trim --at vdd=1.2`, `ramp` |
| untrimmed_sigma (reported) | none | unit 8 untrimmed 599.5 mV; the sigma needs the mismatch set (CI) | schematic | `trim --at vdd=1.2` |
| comparator_delay | <= 1.5 ns at ss | 24.9 ns, a lower bound (unit 15 rising unresolved in 25 ns); not met | schematic | `delay --corner tt` |
| power | <= 3 mW | 0.569 mW: VDDA 0.159, VDDD 0.406, references 0.004; the controller not simulated (d_cosim draws nothing). One of two runs of this deck; the other stopped on 'timestep too small' at 980 ns (pending) | schematic | `power` (its deck run by ngspice in a copy of the run folder) |
| dnl_500 (stretch) | <= 0.5 LSB | not run outside CI | - | - |
| sndr | >= 22.8 dB | not built (model) | - | - |
| model_agreement | <= 0.25 LSB | not built (model) | - | - |
| logic_bench, logic_reset | 0 | not built (bench around the model, reset test) | - | - |
| flow_routed, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | not built (flow script) | - | - |

Other corners (ramp bench, schematic): a CI run on commit 0f6982d was stopped before its end, after
its first eight ramp runs. Function errors / missing codes / DNL: tt 0 / 0 / 0.375 LSB, tt sample
1 0 / 0 / 0.31, sf sample 1 0 / 0 / 0.25, ss samples 1 and 2 1 / 0 / 0.56 and 1 / 0 / 0.50 (the
search ends with TRIM_FAIL: units 12 to 15 can't reach their taps), ff samples 1 and 2 1 / 0 / 0.19
and 1 / 0 / 0.31 (one step down each). sf sample 2, fs, ramp500 and the trim rows over the
mismatch set were not reached.

Block figures at tt (`th_boot`, `encoder` benches; schematic): track time constant 91 ps
(1.75 GHz) with 0.4 pF of bank load, gate drive >= 1.119 V (0.93 VDDA) over 0.48..0.72 V,
pedestal -1.2 mV varying 0.04 mV over the range, droop 0.002 mV over 2 ns, held samples of a
coherent full-scale 119.14 MHz sine HD2 -60.2 dBc and HD3 -85.5 dBc; encoder and outdrv: no wrong
code over 0..15 and bubbles, register to B valid 0.76 ns (1.05 ns at ss). The T/H clock follows
the register clock by 191 ps at tt (271 ps at ss; `ramp`).

The other corners and the mismatch samples are run by CI (`signoff run`); their figures and the
rows still unmet are in `signoff/pending` with their reasons.

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`), installed on the
machine image with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. The project writes no check of its own for what `signoff` judges. Only a run whose
last line is `SIGNOFF PASS` is signed off; today's verdict is SIGNOFF OPEN: every item that fails
stands in `signoff/pending`.

## Running

- `make check` (the test command; `.ci/run` runs it after installing what it uses): builds the
  controller image and the generated top level, runs the measurement tests and the controller's
  Icarus bench, then `signoff run` on each configuration in `signoff/`, and ends on
  `check: N passed, N failed`.
- `make sim`: the main job, the ramp bench at typical, with its figures.
- `make corners`: the ramp bench at every corner, one run each (outside CI).
- `make top`: regenerates `cells/saltiq.sp` from `scripts/gen_saltiq.tcl`.

Run times (8-core machine, one thread a run): one ramp run at tt took 74 minutes (1:14:17) wall time with a
peak of 219 MB of resident memory (GNU time, `signoff sim ... ramp --corner tt --samples 0`). CI's wall time is
not recorded yet: with 13 whole-circuit runs of about 75 to 90 minutes each on 8 cores it is
about 3 hours, and no run of it has reached its end yet. Both are far over the plan's 8 minutes a ramp run and 30 minutes for CI (design
review DR10): the whole circuit has about 1,700 PSP devices and the ramp row needs 2 us of
transient.

## Files

- `cells/` one block a file: th_boot, ladder, tiq_unit, tiq_bank, encoder, outdrv, the top
  `saltiq.sp` (generated by `scripts/gen_saltiq.tcl`, committed with it) and
  `trim_ctrl_cosim.inc` (the controller's d_cosim glue).
- `rtl/trim_ctrl.sv` the start-up search; `tb/trim_ctrl_tb.sv` its self-checking Icarus bench.
- `benches/` ngspice decks (ramp, ramp500, power, delay, th_boot, encoder), the trim bench
  (`trim.tcl`) and the ramp's measurement (`ramp_post.tcl`, `scripts/adc_measure.tcl`).
- `tests/` the measurement's tests (`test_measure.tcl`, inputs in `tests/cases/`), the planted
  fault (`tests/faults/`), and `tests/misses.txt` (listed misses, none today).
- `signoff/` the configuration, the locked limits copy and the pending list.
- `docs/review.md` the review table (DR1 to DR12); `docs/design-notes.md` failures met, causes
  and fixes; `docs/model.md` the model's description (not built); `doc/design_review.rst` the
  cases of the second review that held for the plan.
