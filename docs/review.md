# Saltiq review table

The findings of the plan's design review ("Saltiq design review of the plan", DR1 to DR12), each
with the test or run that answers it and its result. Figures are schematic (no layout exists
yet). "Not run yet" says why. Runs named `signoff sim ... --corner C` were single runs outside
CI, with no mismatch (`--samples 0`), on the commit that carries this table.

| finding | test or run that answers it | result |
|---|---|---|
| DR1 fine-legs-lose-weight | trim bench (benches/trim.tcl); single-unit threshold sweeps per code while sizing (build only, not a bench) | Fine bank is a series rppd string, each bit's segment and its bridging switch scaled together (2^b, 2^-b). Sweeps at tt: unit 1 N range 64.8 mV span, steps 1.03 mV mean, largest 1.50 mV; no step up after the bit-5 switch went to 32 um (it was -0.25 mV at 16 um). The trim bench does not yet print every unit's threshold at every code at tt and ff: open, on signoff/pending. |
| DR2 first-step-too-large | threshold_error at ff, 1.14 and 1.26 V (trim bench in CI); sizing sweeps | Largest step now sits at the top of the fine range, not at FINE 0->1: 3.0 mV at tt (unit 15, FINE 62->63) and 3.25 mV at ff (unit 1, H range), over the 2.5 mV budget. threshold_error at tt 1.2 V: 0.083 LSB, 0 range-end hits (`trim --at vdd=1.2`, tt). Open, on signoff/pending. |
| DR3 L-range-narrow | trim bench at the crossings; trim_converges | Coarse legs on the PMOS side only. At ss 1.14 V 0 C units 12-15 can't reach their taps (H FINE 0 at 683.75 mV for unit 15 against a 705 mV tap; 4 range-end hits): the upward reach shrinks from ~79 to ~57 mV. Open, on signoff/pending. |
| DR4 untrimmed-at-range-top | trim bench (untrimmed N, FINE 32 thresholds); power row | At tt every unit's N FINE 32 threshold lies within +/-1.2 mV of L(k) and the search ends on N32..N36 for all 15 units (trim bench N32..N34; ramp at tt N32..N36). Power at tt: 0.569 mW in the trimmed state with the full-scale sine (VDDA 0.159 mW for th_boot, the bank and the trim buffers), the controller not simulated. |
| DR5 polarities-and-ports | function_typical (ramp at tt); controller bench | Three gain inverters (OUT = 1 above threshold), active-low coarse drive made in the unit, encoder exports Q1..Q15 before correction. function_typical: met at tt, 0 errors, search done without fail, 16 codes, no step down (`ramp --corner tt`). The trim-bench check that every unit reads 0 at H FINE 0 and 1 at L FINE 63 is printed per unit (read at H FINE 0); the L FINE 63 read is not printed yet. |
| DR6 mux-and-input-load | comparator_delay at ss; the model's mux pole | comparator_delay: 24.9 ns at ss, a lower bound (CI run on commit 81f53c8; four of the six transitions unresolved in the 25 ns window), and 24.9 ns at tt (`delay --corner tt`), against 1.5 ns at ss: not met, on signoff/pending. Input capacitance and Ron x C_in at ss not measured yet; the model does not exist. |
| DR7 delay-bench-too-kind | comparator_delay (benches/delay.sp) | The bench is th_boot + the whole bank + the encoder's DFFs, with VIN stepped during track; it times from the step's 50% point on VH (second review, case 1). At tt: unit 1 1.7 / 4.6 ns, unit 8 5.9 / 19.9 ns (rising / falling), unit 15 rising unresolved in 25 ns; unit 8 alone on an ideal source 3.5 ns, so the bank on the shared node is much slower than the unit alone, as DR7 foresaw, and the unit alone is already too slow (design notes, item 12). |
| DR8 trim-noise-and-load-step | ramp rows at every corner (supplies through 0.5 ohm and 1 nH); .noise estimate | Two-read freeze in trim_ctrl (controller bench: 687 checks pass, one noisy read). Supplies and references through R and L in every whole-circuit deck; RST_N released at 61 ns after a 20 ns ramp. The TRIM-mode .noise estimate is not run yet. |
| DR9 ladder-too-narrow | trim bench over the mismatch set prints the tap error | Segments w = 3 um, l = 11.3 um (33.9 um2). Tap error at tt without mismatch 0.000 mV; over the mismatch set: in CI (threshold_error samples). |
| DR10 ci-time | CI's wall time, recorded in the README | A ramp run at tt takes 36:44 (230 MB) with gear at reltol 5e-3 and a 50 ps step limit, five to eight runs at once (it took 74 minutes at reltol 1e-3, and looser settings without the step limit stopped on 'timestep too small'; design notes, item 18). CI, with 14 whole-circuit runs on 8 cores: 6294 s, 87 % of its 7200 s limit (`.ci/run` on a clean clone of commit 81f53c8; SIGNOFF OPEN, check: 737 passed, 0 failed). Far over the 8-minute and 30-minute plan; ci_time stays on signoff/pending. |
| DR11 pair-configuration-lock | signoff on the pairs' kind analog configuration | Not run yet: the pairs are not drawn (layout issue); tiq_pair_lo and tiq_pair_hi stand on signoff/pending. |
| DR12 register-race-at-track-start | the ramp bench's hold margin at ff | The T/H clock follows the register clock through a delay gate; the ramp bench prints ramp.th_clk_lag_ps: 187 ps at tt, 255 and 272 ps in the ss samples, 135 and 141 ps in the ff samples (CI run on commit 81f53c8): >= 100 ps held. Both ff samples now run the ramp with no step down (they stepped down once each in the stopped CI run on commit 0f6982d, at reltol 1e-3; design notes, item 16). |
