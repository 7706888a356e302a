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
cells; trim_ctrl in Icarus through ngspice's d_cosim). Unless the row says otherwise they come
from the CI run on commit 81f53c8 (`signoff run signoff/saltiq.toml` inside `.ci/run`, a clean
clone), its run at tt without a mismatch sample; `signoff sim signoff/saltiq.toml BENCH --corner
tt --samples 0` runs the same deck. The whole-circuit decks run gear at reltol 5e-3 with a 50 ps
step limit, and their figures move with that tolerance (at reltol 1e-3 the tt ramp read a DNL of
0.375 LSB at the same code; signoff/pending, ramp_tolerance).

| row (specification) | limit | figure at tt | source | run |
|---|---|---|---|---|
| function_typical | 0 errors | **0**: search done, not failed (every unit in N, FINE 32..35); codes 0..15 all present; no step down | schematic | `ramp` (CI) |
| missing_codes | 0 | 0 | schematic | `ramp` (CI) |
| dnl | <= 0.6 LSB | 0.1875 LSB (code 7) | schematic | `ramp` (CI) |
| threshold_error | <= 0.25 LSB | 0.083 LSB (1.20 V, no mismatch) | schematic | `trim --at vdd=1.2` |
| trim_converges | 0 | 0 (every unit ends in N, FINE 32..34 in the trim bench) | schematic | `trim --at vdd=1.2` |
| untrimmed_sigma (reported) | none | 4.92 mV, the figure signoff reports for the row (unit 8 over the six samples at 1.20 V: 596.5 to 609.5 mV) | schematic | `trim` (CI) |
| comparator_delay | <= 1.5 ns at ss | 24.9 ns at ss, a lower bound (a unit unresolved in the 25 ns window); not met | schematic | `delay` at ss (CI) |
| power | <= 3 mW | 0.584 mW: VDDA 0.166, VDDD 0.415, references 0.004 (VREFP 0.011, VREFN -0.007); the controller not simulated (d_cosim draws nothing) | schematic | `power` (CI) |
| dnl_500 (stretch) | <= 0.5 LSB | 0.4375 LSB | schematic | `ramp500` (CI) |
| sndr | >= 22.8 dB | not built (model) | - | - |
| model_agreement | <= 0.25 LSB | not built (model) | - | - |
| logic_bench, logic_reset | 0 | not built (bench around the model, reset test) | - | - |
| flow_routed, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | not built (flow script) | - | - |

Other corners (ramp bench, schematic, the same CI run; function errors / missing codes / DNL):
tt samples 1 and 2 0 / 0 / 0.25 and 0 / 0 / 0.19; ff samples 1 and 2 0 / 0 / 0.19 and 0 / 0 /
0.31; sf samples 1 and 2 0 / 0 / 0.19 and 0 / 0 / 0.125; fs samples 1 and 2 0 / 0 / 0.19 and 0 / 0 / 0.25; ss samples 1 and
2 1 / 0 / 0.50 and 1 / 0 / 0.56: there the search ends with TRIM_FAIL, units 13 to 15 frozen on
H FINE 0 (and, in sample 1, unit 2 on N FINE 0), so codes 12 to 14 are narrow. Trim bench over
the six mismatch samples at each corner and supply: threshold_error is met everywhere but ss at
1.14 V (1.22 to 1.55 LSB; largest elsewhere 0.217 LSB, ff 1.26 V), trim_converges everywhere but
ss 1.14 V (4 range-end hits a sample) and one ss 1.20 V sample (1 hit).

Block figures at tt (`th_boot`, `encoder` benches; schematic): track time constant 91 ps
(1.75 GHz) with 0.4 pF of bank load, gate drive >= 1.119 V (0.93 VDDA) over 0.48..0.72 V,
pedestal -1.2 mV varying 0.04 mV over the range, droop 0.002 mV over 2 ns, held samples of a
coherent full-scale 119.14 MHz sine HD2 -60.2 dBc and HD3 -85.5 dBc; encoder and outdrv: no wrong
code over 0..15 and bubbles, register to B valid 0.76 ns (1.05 ns at ss). The T/H clock follows
the register clock by 187 ps at tt (255 and 272 ps in the ss samples, 135 and 141 ps in the ff
samples; `ramp`, CI run on commit 81f53c8).

The other corners and the mismatch samples are run by CI (`signoff run`); their figures and the
rows still unmet are in `signoff/pending` with their reasons.

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`), installed on the
machine image with ngspice 45 (d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. The project writes no check of its own for what `signoff` judges. Only a run whose
last line is `SIGNOFF PASS` is signed off; today's verdict is SIGNOFF OPEN: every item that fails
stands in `signoff/pending` (CI run on commit 81f53c8: function_typical, missing_codes, dnl and
power met, the planted fault caught by function_typical, 12 rows open; `check: 737 passed, 0
failed`). In that run the lock was not compared: the clone had no ../shared beside it.

## Running

- `make check` (the test command; `.ci/run` runs it after installing what it uses): builds the
  controller image and the generated top level, runs the measurement tests and the controller's
  Icarus bench, then `signoff run` on each configuration in `signoff/`, and ends on
  `check: N passed, N failed`.
- `make sim`: the main job, the ramp bench at typical, with its figures.
- `make corners`: the ramp bench at every corner, one run each (outside CI).
- `make top`: regenerates `cells/saltiq.sp` from `scripts/gen_saltiq.tcl`.

Run times (8-core machine, one thread a run): one ramp run at tt took 36:44 wall time with a peak
of 230 MB of resident memory (GNU time; ngspice on a copy of the run folder that `signoff sim
signoff/saltiq.toml ramp --corner tt --samples 0` writes, with the committed deck settings, while
five to eight other whole-circuit runs shared the machine); the other corners took 36 to 40
minutes alongside it. CI's wall time: 6294 s (1:44:54, 87 % of CI's 7200 s limit; `.ci/run` on a clean clone of
commit 81f53c8 with an empty HOME, while five of those runs shared the machine for its first 12
minutes): 76 minutes for the specification rows in two waves of runs, then 29 minutes for the
planted fault's ramp, which signoff runs after them. Both are far
over the plan's 8 minutes a ramp run and 30 minutes for CI (design review DR10): the whole
circuit has about 1,900 PSP devices, the ramp row needs 2 us of transient, and CI has 14
whole-circuit runs (design notes, item 18).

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
