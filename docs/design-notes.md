# Saltiq design notes: failures met, their causes and fixes

Each entry: what failed, in which run, why, and what changed. Figures are schematic unless said.

## th_boot (bootstrapped track-and-hold)

1. **Pedestal -20 mV at tt** (benches/th_boot.sp, tt). Cause: the switch's channel and overlap
   charge as its boosted gate falls about 1.9 V onto the 0.65 pF hold node. Shrinking the switch
   to 6 um left -13 mV and slowed the track time constant to 124 ps. Fix: a 16 fF MIM from CLKB
   to VH that injects the opposite charge (-1.2 mV at tt after item 2; +2.5 mV at ss, -6 mV at ff,
   the untracked part).
2. **Boost capacitor's bottom plate dips below VSS at the start of track** (-0.27 V, 1.46 V across
   the gate of XMPD). Cause: the node floats between XMBB turning off and XMIN turning on while
   the gate takes charge from the boost capacitor. Partial fix: XMIN 4 -> 8 um, XMCONN 6 -> 3 um:
   -0.17 V and 1.37 V for about 0.1 ns at tt. Still open (over the ~1.3 V device rule); listed.
3. **Gate drive 0.899 VDDA at ss** with a 0.6 pF boost capacitor, after XMIN grew. Fix: boost
   capacitor 0.73 pF (22 um x 22 um): 0.911 VDDA at ss.

## tiq_unit and tiq_bank (TIQ comparators and their trim)

4. **Parallel fine bank gave log-shaped steps** (single-unit sweeps, tt): 3.5 mV first step,
   near zero at the top, a 25 mV range (DR2). Cause: the threshold moves with the log of the added
   NMOS strength. Fix: the TIQ NMOS source reaches VSS through a series string of six rppd
   segments of 2^b x r0, each bridged by its own NMOS switch scaled as 2^-b: the threshold moves
   nearly linearly with the series resistance.
5. **Bit-5 switch lost weight**: the 31 -> 32 carry went the wrong way (-0.25 mV) with a 16 um
   switch, which has the least gate drive at the top of the string (DR1). Fix: 32 um.
6. **Coarse legs at ~0.3 wp gave ~20 mV a range.** Fix: legs scaled with the unit's PMOS
   (0.65 / 1.57 wp for units 1-7, 0.75 / 2.7 wp for units 8-15) at L = 0.25 um.
7. **Unit 1 found no code between H and N at ss** with a 9 mV overlap at tt. Fix: about 16 mV of
   overlap at tt.
8. **A parameter named `ln` stops ngspice** ("Formula() error": ln is a built-in function).
   Renamed `lnn`.

## encoder, outdrv, trim_ctrl and its d_cosim glue

9. **The controller stepped twice a clock in d_cosim.** Cause: the adc_bridge had an unknown band
   (0.4 / 0.6 vddd), so CLK passed 0 -> x -> 1 and Icarus saw two rising edges. Fix: a single
   threshold, in_low = in_high = vddd/2.
10. **Controller outputs 1 ns late**: d_cosim's output delay defaults to 1 ns. Fix: delay = 10 ps.
11. **Icarus's $isunknown on a 123-bit concatenation returned true with every bit known** (the
    installed Icarus 13). The controller bench checks bit by bit instead.

## The whole circuit

12. **Comparators far too slow** (benches/delay.sp at tt, `signoff sim ... delay --corner tt
    --samples 0`): 1 LSB past the untrimmed threshold after a full-scale step, unit 1 resolves in
    1.7 ns (rising) and 4.6 ns (falling), unit 8 in 5.9 and 19.9 ns, unit 15 rising not within
    25 ns, against 1.5 ns at ss. Unit 8 alone on an ideal input (a build-only deck) takes 3.5 ns:
    its TIQ output moves ~0.3 V in 3 ns at 15 mV of overdrive. Cause: low TIQ transconductance:
    the fine string puts ~21 kohm (units 8-15, r0 = 680 ohm, FINE 32) in the NMOS source and the
    PMOS is 0.4 um wide; then in hold every slow unit that flips late pulls the shared hold node
    through its Miller capacitance, which holds the last units back further. Fix: not made yet
    (next issue): more TIQ current with a lower-resistance string, or gain before the TIQ's
    decision node; the delay bench stays as it is (timed from the step's 50% point on VH).
13. **Whole-circuit transient far slower than planned**: about 1,700 PSP devices; a 40 ns window
    took 256 s at reltol 1e-4 with ngspice's trtol cut to 1 for the XSPICE bridges. Cause: device
    evaluation (85% of the time) at ~3.7 Newton iterations a step. Fix, partial: in the
    whole-circuit decks SPICE's default reltol 1e-3, trtol kept at 7 (xtrtol) and chgtol 1 fC:
    about 4x fewer iterations; a ramp run still took over an hour (DR10; item 18).
14. **The delay bench's operating point failed** ("timestep too small; trouble with node trim"):
    the bootstrapped gate and the hold node have no DC path. Fix: rshunt = 1 Gohm in that deck.
15. **The power bench stopped at 1.007 us** ("timestep too small", cause unrecorded) during the
    sine, with the whole-circuit tolerances above. Fix: in the power deck, trapezoidal integration
    and rshunt = 1 Gohm; one run then ended (0.569 mW at tt, 39 minutes), but the same deck with
    the same start-up file, run again through `signoff sim`, stopped at 980 ns. Cause: not found;
    the runs are not repeatable, which points at d_cosim's Icarus thread. Superseded by item 18:
    the power deck now takes the shared settings of benches/whole_tran.inc (gear, reltol 5e-3,
    50 ps step limit) and ran through in the CI run on commit 81f53c8 (0.584 mW at tt, row met).
    In that later work a deck rerun unchanged stopped at the same time point every time, so the
    reading 'not repeatable' above is not borne out.
16. **Steps down at ff** (ramp, ff, both mismatch samples; CI run on commit 0f6982d, stopped
    before its end): the search ends done and not failed, no code is missing, DNL 0.19 and
    0.31 LSB, but one transition each toggles back (codes 7 6 7; 6 5 5 6). The T/H clock lags
    the register clock by 139 to 144 ps there (DR12 margin held). Likely cause: the comparators
    resolve in far more than the half cycle they have (item 12), so a decision near the threshold
    still depends on the previous cycles. Fix: with the comparator rework. In the CI run on commit
    81f53c8 (reltol 5e-3 with a 50 ps step limit, item 18) neither ff sample steps down; whether
    the step-downs came from the comparators or from the integration is not settled
    (signoff/pending, ramp_tolerance).
17. **Search fails at ss** (ramp, ss, no mismatch and both samples): TRIM_FAIL with units 12-15
    frozen on H FINE 0; codes 12-14 narrow (DNL down to -0.44 LSB without mismatch, 0.56 LSB
    worst over the samples). Cause: the upper units' reach above N at 1.14 V and 0 C (PMOS gate
    drive ~0.44 V at a 0.7 V threshold). Fix: open (coarse legs of units 12-15 sized at that
    crossing, DR3).
18. **Whole-circuit runs too slow for CI, and faster settings stopped on 'timestep too small'**
    (DR10). The last CI run on record was ended at its 7200 s limit inside `signoff run`: a
    ramp run took 74 minutes at tt with gear integration at reltol 1e-3, and CI has 14
    whole-circuit runs on 8 cores. Looser tolerances cut the time (200 ns cuts at tt, eight at
    once: 5.5 min at gear 1e-3, 3.1 min at trap 2e-3, 2.1 min at trap 5e-3), but every full run
    then stopped with 'Timestep too small; ... timestep = 3.125e-22: cause unrecorded' (delmin
    / 8: Newton failed at every step size down to delmin): trap with KLU at 70.5 ns (ss at
    reltol 3e-3, tt at 5e-3) and 768 ns (ff, 3e-3); gear at reltol 3e-3 or 5e-3 between 299 ns
    and 1.42 us at every corner. These were runs of the ramp deck in copies of its run folder,
    ngspice called directly (`build/exp`, not committed). A stop repeats to the time point when
    the deck is run again, so single changes could be tried against one: at tt, gear 3e-3, the
    stop at 451.208 ns stays with SPARSE in place of KLU, with gmin 1e-10 and with an unknown band
    on the Q bridges; lifting XSPICE's limit on code-model inputs (convstep, convabsstep) passes
    it, yet with the dampers below the same decks stop at the very time points they stop at
    without it (ss 330.466 ns; tt at 5e-3, 450.418 ns), as they do with itl4 = 40; the default
    chgtol (1e-14) stops too. Any change to the bench moves the stop rather than
    removing it (a 30 ohm resistor across each bond wire: 18 ns; 0.3 nH wires: 80 ns). In the
    stops saved with every node, the last accepted step spans a whole clock-tree edge (124 ps
    across the T/H clock's fall at tt, 5e-3) or a comparator's output crossing mid-rail. Cause,
    as far as found: steps far longer than the circuit's 30 to 50 ps edges, which the truncation
    test at these tolerances allows between the edges it sees, land on states from which Newton
    does not return. Fix: a 50 ps step limit in the whole-circuit decks (tran's tmax), with gear at
    reltol 5e-3 (benches/whole_tran.inc). At ss, 5e-3, the first 320 ns took the same 5.4
    minutes with the limit as without it (fewer Newton iterations a point); with it the tt stop
    at 446 ns (3e-3) was passed, and the power deck ran its 1.16 us at tt in 20 minutes with
    nine runs at once on the 8 cores (0.584 mW). Full ramp runs with it at tt, ss, ff and fs
    ended, in 36 to 38 minutes each, six to eight at once. Open: the figures move with the
    tolerance. At tt the ramp's DNL reads 0.19 LSB at reltol 5e-3 and 0.375 LSB at 1e-3 (both at
    code 7; the search ends on N FINE 32..35 and 32..36): code edges move by up to three samples
    of the 16 an LSB, about 3 mV. A run at a tolerance tight enough that the figures stop moving
    is not done yet (signoff/pending, ramp_tolerance).
    The same cuts showed the step held near 100 ps between clock edges by the supply tanks
    (the on-chip decaps and 1 nH on each of VDDA, VDDD and VSS: ~160 ohm and ~310 ohm peaks, Q
    ~14, at 1.0 and 2.0 GHz, excited by the clock's harmonics; with the inductors at 1 pH the
    steps reach the 250 ps limit and 250 ns take 2.5 instead of 4.4 minutes). That ring is a
    design fault too: it moves VDDA, which the TIQ thresholds follow, against the 1.5 mV ripple
    budget of the architecture's dynamic budgets. Fix: a series R-C damper on each supply in
    cells/saltiq.sp (10 pF behind 25 ohm on VDDA, 5 pF behind 25 ohm on VDDD; the impedance peaks
    fall to ~24 and ~26 ohm in an AC run of the supply network with ideal parts), about 11 %
    fewer time points; the bench's inductance stays 1 nH.
