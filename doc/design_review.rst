Saltiq review table
===================

Every finding of the plan's reviews, by name: the design review of the plan (DR1 to DR12), the
second reading review of the plan (S1 to S3), the review of the first whole-circuit landing (R1 to
R8) and the review of the revised comparator plan (RV1 to RV5). Each row gives the failing case,
its severity, the fix or the reason for none, the test or run that answers it, and its result.
Figures are schematic (no layout exists). "CI" is ``signoff run signoff/saltiq.toml`` inside
``.ci/run`` on a clean clone of the commit named in the README's results; "candidate" is the
comparator rework in ``benches/unit_study/candidate/``, run on a copy of the tree outside CI
(``doc/design-notes.md``, items 23-36), not yet the product's bank.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 22 16 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - DR1 fine-legs-lose-weight
     - binary fine legs behind one minimum switch lose weight at the carries; a range spans ~30 mV
     - high
     - landed bank: series string, segment and switch scaled together; candidate: bit b is 2^b
       identical fingers (design notes, item 26)
     - trim bench: step up and largest step near the freeze (``trim.step_up_mv``,
       ``trim.step_max_mv``); full table with ``TRIM_STEP_TABLE=1`` at tt
     - landed bank, tt: no step up, largest step 2.9 mV (unit 14, N62->N63, full table). CI on
       commit 874a167: ``trim.step_up_mv`` up to 12.3 mV (sf 1.14 V, sample 6, unit 12 frozen on
       H63, so the +/-2-code window reaches N0: whether that is the range boundary is not settled).
       Open (DR2)
   * - DR2 first-step-too-large
     - FINE 0->1 steps 3.3 to 5 mV at ff: threshold_error fails there
     - high
     - candidate: weak H legs, fine weight decoded by range (item 27)
     - threshold_error at ff, 1.14 and 1.26 V
     - landed bank: 3.6 mV step at ff 1.26 V (unit 8, N62->N63), 0.317 LSB with the clocked read;
       candidate ff 1.26 V 2 samples 0.315 LSB (first round), 0.187 LSB (second round; DC search).
       Open for the landed bank, signoff/pending
   * - DR3 L-range-narrow
     - an NMOS coarse leg halves L's span; reach ~140 mV against ~195 mV
     - high
     - coarse legs on the PMOS side only; reach sized per unit at the crossings (candidate)
     - trim bench at the crossings; trim_converges
     - landed bank: 5 range-end hits at ss 1.14 V (units 12-15); candidate: 0 hits at tt, ss 1.14
       V, ff 1.26 V, sf, fs, and ss/ff with 2 samples (DC search). Open (landed bank)
   * - DR4 untrimmed-at-range-top
     - bare inverter sized onto L(k): ~80 % of units end in H, ~3 mW
     - medium
     - N FINE 32 on L(k) at tt; power counted in the trimmed state
     - trim bench (untrimmed thresholds); power row
     - landed bank: untrimmed within +/-1.2 mV of L(k) at tt; power 0.657 mW at tt (power bench,
       one run on commit 874a167's tree). Candidate:
       -10 to +30 mV at tt, 2.78 mW at tt (power bench)
   * - DR5 polarities-and-ports
     - two gain inverters invert OUT; active-high PMOS coarse switch; bubble-corrected bits
     - high
     - three inversions; own active-low coarse drive; Q1..Q15 before correction
     - function_typical; trim bench's check of H FINE 0 and L FINE 63 reads (``trim.dr5_errors``)
     - function_typical: 0 errors (CI run on commit 874a167); dr5_errors 0 at tt and ff, 4 at ss 1.14 V (units 12-15 read
       1 at H FINE 0: out of reach, R2)
   * - DR6 mux-and-input-load
     - a near-threshold mux and 50 fF inputs make a 0.5 ns pole
     - high
     - candidate: two-sided mux 4-8 / 12-16 um; input 40-130 fF (architecture now allows 100 fF
       for an outer unit)
     - comparator_delay at ss; the model's mux pole
     - landed bank: CI (README), not met; candidate 1.474 ns at ss (delay bench, second round). Ron
       x C_in not measured; the model is not built
   * - DR7 delay-bench-too-kind
     - a source holding the overdrive refills the hold node's kickback
     - medium
     - delay bench: th_boot + whole bank + ladder + DFF loads, each unit at its trimmed code,
       timed from the step's 50 % point on VH
     - comparator_delay
     - bench reworked (benches/delay.sp, ~3 minutes a run); results: CI (README)
   * - DR8 trim-noise-and-load-step
     - one read a code moves the freeze point ~1 mV; the supply load step after trim
     - medium
     - two-read freeze; supplies through R and L in every whole-circuit deck; RST_N released
       after the supplies settle
     - ramp rows at every corner; .noise estimate
     - ramp rows over the mismatch set: CI run on commit 874a167 (README). TRIM-mode .noise estimate not run (signoff/pending,
       trim_noise_estimate)
   * - DR9 ladder-too-narrow
     - rppd at w = 1 um: 3 sigma tap error 0.8 to 1.2 mV
     - medium
     - segments 3 x 11.3 um (33.9 um2)
     - trim bench over the mismatch set prints the tap error
     - largest tap error over the 90 runs 0.288 mV (CI run on commit 874a167), against 0.3 mV: met
   * - DR10 ci-time
     - four faults and a slow search push CI past its time
     - high
     - one step a clock; faults aimed at single runs; run times recorded
     - CI's wall time (README)
     - CI: see README; over the 30-minute aim (signoff/pending, ci_time)
   * - DR11 pair-configuration-lock
     - a kind analog configuration cannot include the kind models limits file
     - low
     - the lock's pair limits files (kind analog) copied into signoff/
     - signoff on the pairs' configurations
     - not run: the pairs are not drawn (signoff/pending, tiq_pair_lo, tiq_pair_hi)
   * - DR12 register-race-at-track-start
     - the track-start kick on VH reaches a register still holding
     - medium
     - the T/H clock follows the register clock through a delay gate (>= 100 ps)
     - the ramp bench's ``ramp.th_clk_lag_ps`` at ff
     - ``ramp.th_clk_lag_ps`` 136.5 and 143.3 ps in the ff samples, 187.5 ps at tt (CI run on
       commit 874a167): >= 100 ps held
   * - S1 delay bench timed from the sampling edge
     - a step before the edge hides part of the resolve time
     - medium
     - timed from the step's 50 % point on VH to T_k at the DFF's D pin
     - comparator_delay
     - kept in the reworked bench (DR7)
   * - S2 fine-trim gates driven from VDDD
     - a VDDD move after trim moves the thresholds
     - medium
     - one kit inverter per trim line on VDDA next to the bank (the controller's output stage),
       in place of the first cut's buffers
     - none run: the gates' high level is VDDA by construction
     - no simulation (none needed for the landed bank, whose gates swing to VDDA)
   * - S3 linear sampler in the SNDR model
     - the model's hold node makes no harmonics
     - low
     - th_boot bench prints the held samples' HD2 and HD3; the model takes them (doc/model.md)
     - th_boot bench at the five corners
     - HD3 -80.0 to -88.9 dBc (re-sized th_boot, five corners, outside CI); the model is not
       built (signoff/pending, model)
   * - R1 comparator-too-slow
     - 24.9 ns or more to resolve 1 LSB at tt and ss
     - high
     - candidate comparator (items 23-29)
     - comparator_delay at ss, units at their trimmed codes
     - landed bank: CI (README), not met; candidate 1.474 ns (unit 1 fall; second round), 0.72 to
       1.31 ns for the other five cases: met on the schematic, not yet the product's bank
   * - R2 top-units-out-of-reach-at-ss
     - units 12-15 freeze on H FINE 0 at ss 1.14 V 0 C
     - high
     - candidate: reach sized at the crossings (0.15/4 um TIQ NMOS, H PMOS ~8 wp)
     - trim bench at ss 1.14 V and ff 1.26 V; function, threshold_error, trim_converges
     - landed bank: open (5 hits at ss 1.14 V); candidate: 0 hits, 0.075 LSB at ss 1.14 V (DC
       search), 1.758 LSB with the clocked read (R3)
   * - R3 dc-trim-bench-too-kind
     - a DC search misses the lag of a search read once a clock
     - high
     - trim bench re-reads the controller's bisection probes with a transient at its timing
       (rebuilding the path where a clocked decision differs) and takes the code from it
     - threshold_error
     - threshold_error over six samples (CI, commit 2b328c3): met everywhere but ss 1.14 V
       (R2) and tt 1.26 V (0.283 LSB, a one-code lag on 3.7 mV steps); the one-code walk missed
       at 11 of 15 corner-supplies
   * - R4 ideal-delay-hides-controller-race
     - the Q bridges' ideal 200 ps delay kept q from being read one code early
     - medium
     - q retimed in trim_ctrl on the falling edge of its clock; bridges and d_cosim at 1 ps;
       constraint in rtl/trim_ctrl.sdc
     - function_typical with the bridges at 1 ps; the flow's hold slack
     - function_typical: 0 errors with the bridges at 1 ps (CI run on commit 874a167). The flow is
       not built (signoff/pending, flow)
   * - R5 th-boot-overstress
     - XMPD 1.40 V, XMCT -1.37 V, XMCONN 1.38 V, XMPU 1.39 V at ff 1.26 V 70 C
     - medium
     - 0.29 pF MIM BB to VSS, XMPU gated by N1, 3.5 fF MIM CLK to N1 (design notes, item 19)
     - th_boot bench's ``th_boot.vmax_dev_v``
     - 1.312 V at ff, 1.261 to 1.306 V at the other corners (th_boot bench, five corners,
       outside CI)
   * - R6 ci-cost
     - CI took 6294 s of 7200 s on 8 cores
     - high
     - ramp starts on TRIM_DONE and stops at its end; trim-line inverters in place of buffers;
       delay bench in one short run
     - CI's wall time and core-minutes
     - CI on commit 2b328c3: 3110 s, ~480 core-minutes (README; the two-pass search shortened
       every whole-circuit run). Open: a whole-circuit run still takes ~21-44 minutes
       (signoff/pending, ci_time; design notes, item 39)
   * - R7 figures-move-with-tolerance
     - DNL 0.19 LSB at reltol 5e-3, 0.375 LSB at 1e-3
     - medium
     - compare the tt ramp's decisions at both tolerances after the comparator is fast
     - two tt ramp runs
     - not run: the fast comparator is not the product's yet (signoff/pending, ramp_tolerance)
   * - R8 speed-unchecked-in-whole-circuit
     - the power bench's codes were never compared with its input
     - medium
     - the power bench counts samples off the held input's ideal code by more than 1
       (``power.code_errors``, project row code_errors_speed)
     - code_errors_speed at tt
     - landed bank: 6 of 64 samples at tt (power bench, one run; pending); candidate 0 at tt
   * - RV1 top-unit-reach-at-ff
     - one binary bank gives ~x18 over three ranges against x40-50 needed
     - high
     - candidate: fine legs weak in H, strong in N and L (range-decoded)
     - trim bench at ff 1.26 V and ss 1.14 V
     - candidate: 0 range-end hits at both; ff 1.26 V with 2 samples 0.315 LSB (first round, steps
       3-5 mV in L16-L32), 0.187 LSB (second round, units 12-15 freeze near L40)
   * - RV2 search-lag-unbudgeted
     - a unit read once a clock stops late by its resolve overdrive
     - high
     - trim_ctrl in two passes: a walk of 4 codes a clock that only brackets (4 clocks on each
       range's last code), then a bisection of 5 probes, each decided on two reads after 4 and
       5 clocks of settling (design notes, items 37, 38)
     - threshold_error with the clocked re-read; the controller bench's lagging comparator
       (case D)
     - landed bank, sample 0: clocked codes within 1 to 2 codes of DC, err_max_lsb tt 0.05, ff
       1.26 V 0.15, sf 1.14 V 0.183, fs 1.26 V 0.183 (ss: R2); case D passes (the one-code walk
       ends 4 codes late there). Six samples (CI): README. Candidate not rerun
   * - RV3 power-over-at-tt
     - 15 x 120 uA plus the rest is 3.1 mW
     - high
     - <= 100 uA a unit over the sine
     - power row
     - landed bank: CI (README); candidate r1 2.78 mW at tt; r3 every unit 71 to 90 uA at tt
       (study deck; design notes, item 43)
   * - RV4 kickback-on-hold-node
     - a 100 fF outer unit kicks VH by ~9.5 mV
     - high
     - candidate: a MIM from the first stage's output back to X
     - delay bench's ``delay.kick_mv``
     - candidate r3 5.69 mV at ss against 1.5 mV; with no unit flipping the T/H's turn-off alone
       gives 3.1 to 5.6 mV (th_boot's); the units' own kick <= 0.42 mV (design notes, item 43).
       Open (th_boot's turn-off)
   * - RV5 ci-budget-over
     - the bench table sums to ~225 core-minutes before faults
     - medium
     - the delay bench runs all six cases in one run (~3 minutes)
     - CI core-minutes
     - CI: see README. Open (ci_time)
