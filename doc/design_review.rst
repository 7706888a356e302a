Saltiq review table
===================

Every finding of the plan's reviews, by name: the design review of the plan (DR1 to DR12), the
second reading review of the plan (S1 to S3), the review of the first whole-circuit landing (R1 to
R8), the review of the revised comparator plan (RV1 to RV5) and the review of the comparator rework
(RC1 to RC7, RC-A1 to RC-A5). Each row gives the failing case,
its severity, the fix or the reason for none, the test or run that answers it, and its result.
Figures are schematic (no layout exists). "CI" is ``signoff run signoff/saltiq.toml`` inside
``.ci/run`` on a clean clone of commit 77abfdb (CI run 1, the reworked bank; README); "first
cut" is the bank it replaced (CI on commit 2b328c3); "sample 0" runs are single runs without
mismatch (``signoff sim ... --samples 0``) on the same cells.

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
     - bit b is 2^b identical fingers (design notes, item 26); the bit switch between the input
       device and the long devices (item 44)
     - trim bench: step up and largest step near the freeze (``trim.step_up_mv``,
       ``trim.step_max_mv``); full table with ``TRIM_STEP_TABLE=1``
     - sample 0: no step up; largest step near the freeze 2.1 (ss 1.14 V), 2.2 (tt), 3.9 mV (ff
       1.26 V). CI: with mismatch
       steps up of ~1 mV and carries of up to 7.5 mV (item 48). Three attempts on the carries
       (longer, degenerated or stacked input devices; carry study, item 49) each trade against
       comparator_delay, the kick or the search's lag. Open (signoff/pending, threshold_error,
       trim_step_table)
   * - DR2 first-step-too-large
     - FINE 0->1 steps over 0.2 LSB: at tt the first codes of N and L step 4.4 to 8.6 mV in
       units 1-11 and 34 to 41 mV in units 12-15 (``make steps``, item 92)
     - high
     - weak H legs, fine weight decoded by range (item 27); units 12-15 freeze near L40 at ff
       (item 36)
     - threshold_error at ff, 1.14 and 1.26 V
     - CI: ff 0.31 / 0.25 / 0.22 LSB at 1.14 / 1.20 / 1.26 V over six samples; sample 0 at ff
       1.26 V 0.19 LSB. Open at ff 1.14 V (mismatch at the carries, item 48). The 0.2 LSB step
       fails (signoff/pending, trim_step_table)
   * - DR3 L-range-narrow
     - an NMOS coarse leg halves L's span; reach ~140 mV against ~195 mV
     - high
     - coarse legs on the PMOS side only; reach sized per unit at the crossings
     - trim bench at every corner and supply; trim_converges
     - CI run 1: 0 range-end hits except ss 1.26 V (6: units 1-2 on L63, untrimmed +33 to +41
       mV; ss 1.26 V was not a crossing, item 48). Units 1-4 move part of wp into wc1 (item 51):
       trim runs at every corner and supply, six samples, before CI run 2: 0 hits. CI run 3:
       unit 1 on L63 at ss 1.26 V sample 2 (a new draw); units 1-4's ranges placed again on 30
       mismatch copies at the corners (item 73): ss 1.26 V samples 1-3, 0 hits; CI run 4, 90 runs:
       0 hits
   * - DR4 untrimmed-at-range-top
     - bare inverter sized onto L(k): ~80 % of units end in H, ~3 mW
     - medium
     - N FINE 32 near L(k) at tt; power counted in the trimmed state
     - trim bench (untrimmed thresholds); power row
     - sample 0 at tt: units freeze at N13-N44 (every unit in N); power at tt 1.95 mW (CI)
   * - DR5 polarities-and-ports
     - two gain inverters invert OUT; active-high PMOS coarse switch; bubble-corrected bits
     - high
     - three inversions; own active-low coarse drive; Q1..Q15 before correction
     - function_typical; trim bench's check of H FINE 0 and L FINE 63 reads (``trim.dr5_errors``)
     - function_typical: 0 errors (CI); CI run 1: dr5_errors 1 or 2 at ss 1.26 V (DR3); trim
       runs at every corner and supply before CI run 2 (item 51): 0 in all 90
   * - DR6 mux-and-input-load
     - a near-threshold mux and 50 fF inputs make a 0.5 ns pole
     - high
     - two-sided ADC mux 8/12 to 12/24 um per unit; input 40-130 fF (architecture allows 100 fF
       for an outer unit)
     - comparator_delay at ss; the model's mux pole
     - CI: comparator_delay 1.48 ns at ss; 1.551 ns now, with the top's load (RC2). Ron x C_in at
       the threshold, ss, resolve study: 27-44 ps in units 1-3 and 11-15, 56-87 ps in units 4-10
       against 50 ps; C_in 17-128 fF (item 53). Open (signoff/pending, input_capacitance); the model
       is not built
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
     - ramp rows over the mismatch set: CI run 6 (README). TRIM-mode .noise estimate not run
       (signoff/pending, trim_noise_estimate). The supply's ring moved the search's reads up to 14
       mV at ff; 40 pF on VDDA with a 6 ohm damper: whole-circuit thresholds within 0.34 LSB, ramp
       DNL at most 0.25 at ff (item 90; row dnl_ff_mid_search)
   * - DR9 ladder-too-narrow
     - rppd at w = 1 um: 3 sigma tap error 0.8 to 1.2 mV
     - medium
     - segments 3 x 11.3 um (33.9 um2)
     - trim bench over the mismatch set prints the tap error
     - largest tap error over the 90 runs 0.288 mV (CI), against 0.3 mV: met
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
     - no simulation (none needed: the fine and coarse gates swing to VDDA by construction)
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
     - reworked comparator: TIQ at L = 0.13 um, switched parallel fine legs, clamped and shunted
       first stage (design notes, items 23-29, 36, 43-46)
     - comparator_delay at ss, units at their trimmed codes
     - CI: 1.48 ns (unit 1 falling; 0.72 to 0.91 ns in the other five cases); 1.551 ns now, with
       the top's load (RC2). First cut: 4.91 ns, a lower bound
   * - R2 top-units-out-of-reach-at-ss
     - units 12-15 freeze on H FINE 0 at ss 1.14 V 0 C
     - high
     - reach sized at the crossings (0.15/8 um TIQ NMOS in units 12-15, H PMOS legs)
     - trim bench at ss 1.14 V and ff 1.26 V; function, threshold_error, trim_converges
     - CI: 0 range-end hits at ss 1.14 V over six samples, function met at ss (both samples):
       met. New miss at ss 1.26 V for units 1-2 (DR3)
   * - R3 dc-trim-bench-too-kind
     - a DC search misses the lag of a search read once a clock
     - high
     - trim bench re-reads the controller's bisection probes with a transient at its timing
       (rebuilding the path where a clocked decision differs) and takes the code from it
     - threshold_error
     - sample 0 (tt, ss 1.14 V, ff 1.26 V): every clocked code within 2 codes of its DC code
       (after items 44, 45). CI run 1: units 1-2 at tt 1.26 V sample 1 read 4 and 6 codes late.
       The re-read then showed units 1-4 ringing at ~600 MHz in TRIM connection at fs through
       the ladder; a 150 fF MIM on each tap stops it (item 54). Trim runs at every corner and
       supply before CI run 2: clocked codes within 3 codes of DC except at ss 1.26 V (up to 9).
       threshold_error open (item 49)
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
       delay bench in one short run; fine legs that do not float (trim bench ~2 min a run)
     - CI's wall time and core-minutes
     - CI run 1: 4968 s, ~578 core-minutes (README). Open (signoff/pending, ci_time;
       design notes, item 39)
   * - R7 figures-move-with-tolerance
     - DNL 0.19 LSB at reltol 5e-3, 0.375 LSB at 1e-3
     - medium
     - compare the tt ramp's decisions at both tolerances with the reworked bank
     - two tt ramp runs (CI run 1's and one at reltol 1e-3 on a copy)
     - 5 of 288 decisions differ, each one sample (0.06 LSB) at an edge; dnl 0.125 LSB at both;
       TRIM_DONE within 0.03 ns: settled, CI keeps 5e-3 (README)
   * - R8 speed-unchecked-in-whole-circuit
     - the power bench's codes were never compared with its input
     - medium
     - the power bench counts samples off the held input's ideal code by more than 1
       (``power.code_errors``, project row code_errors_speed)
     - code_errors_speed at tt
     - CI: 0 of 64 samples at tt (first cut: 6)
   * - RV1 top-unit-reach-at-ff
     - one binary bank gives ~x18 over three ranges against x40-50 needed
     - high
     - fine legs weak in H, strong in N and L (range-decoded)
     - trim bench at ff 1.26 V and ss 1.14 V
     - CI: 0 range-end hits at both over six samples; threshold_error ff 1.26 V 0.22 LSB: met
   * - RV2 search-lag-unbudgeted
     - a unit read once a clock stops late by its resolve overdrive
     - high
     - trim_ctrl in two passes: a walk of 4 codes a clock that only brackets (4 clocks on each
       range's last code), then a bisection of 5 probes, each decided on two reads after 4 and
       5 clocks of settling (design notes, items 37, 38)
     - threshold_error with the clocked re-read; the controller bench's lagging comparator
       (case D)
     - sample 0: clocked codes within 2 codes of DC (tt, ss 1.14 V, ff 1.26 V); case D passes.
       CI: the lag of units 1-2 at tt 1.26 V sample 1 (R3). Open with threshold_error
   * - RV3 power-over-at-tt
     - 15 x 120 uA plus the rest is 3.1 mW
     - high
     - <= 100 uA a unit over the sine: TIQ of units 5-15 scaled down (item 43)
     - power row
     - CI: 1.95 mW at tt: met. Per-unit mean current 71 to 90 uA at tt in the third round's
       study deck; not re-measured after items 44-45
   * - RV4 kickback-on-hold-node
     - a 100 fF outer unit kicks VH by ~9.5 mV
     - high
     - a MIM from the first stage's output back to X; at the kit's minimum (1.14 um) in units
       3-15, since the matched MIM made units oscillate in TRIM mode (item 45)
     - delay bench's ``delay.kick_mv``
     - CI: 9.94 mV at ss (unit 15 rising) against 1.5 mV. Open (signoff/pending, kick_in_hold)
   * - RV5 ci-budget-over
     - the bench table sums to ~225 core-minutes before faults
     - medium
     - the delay bench runs all six cases in one run (~4 minutes); the fault is one delay run
     - CI core-minutes
     - CI run 1: ~578 core-minutes. Open (ci_time)
   * - RC1 conversion-fails-at-speed-at-ss
     - power bench at ss: 3 of 64 samples off by two codes, SNDR estimate 18.9 dB; the T/H clock
       lagged the register clock through a delay gate, leaving a ~1.6 ns decision window
     - high
     - CLK high for 35 % of the period is the track; the T/H clock is CLK AND CLK through an
       rppd-MIM delay, so only the track start waits (design notes, items 56, 57); faster slow
       units (item 61)
     - code_errors_speed and sndr_speed (project rows) at tt and ss, power bench
     - window 2.47 ns at ss (clock study, item 57). Power bench, sample 0, after the change:
       tt 0 samples off by more than one code, SNDR estimate 22.36 dB; ss 2 and 19.46 dB
       (before: tt 0 and 22.20 dB, ss 3 and 18.81 dB); CI run 4, the bank of item 73: tt 0 and
       22.18 dB, ss 2 and 19.35 dB. The misses left read one code high near
       the sine's peaks: the top units' recovery after a full-scale excursion (RC4, items 59,
       62). th_boot's track-start dip (VH 47-62 mV down at every track start) trips the top
       units in track (items 81, 89); three compensation-driver attempts missed th_boot's
       bandwidth or gate drive at ss (items 83-85). Open (signoff/pending, code_errors_speed,
       sndr_speed, delay_crossing_fs)
   * - RC2 no-margin-for-extraction
     - delay bench at ss 1.48-1.49 ns against the extracted pair's 1.5 ns; units 3 and 4 took
       2.01 and 1.95 ns and the bench did not time them
     - high
     - larger G1 and G2 in units 1-6, larger G2 in units 10-14, within the 100 uA a unit budget
       (items 60, 61); the delay bench times units 1, 3, 4, 8 and 15
     - delay of all 15 units at ss once, outside CI (study deck, item 60); comparator_delay
     - study: worst 1.30 ns (unit 1 falling), units 3, 4 and 2 at 1.22, 1.19 and 1.15 ns, the
       other units <= 1.1 ns. Delay bench at ss, sample 0: tpd_max_ns 1.29 (1.48 before); CI
       run 4, after item 73's ranges: 1.499 ns (unit 1 falling, item 74); with the top's 5 fF on
       T_k 1.551 ns, units 3 and 4 1.385 and 1.354 (item 91). Open: comparator_delay and units
       1-4 over the 1.1 ns budget (signoff/pending)
   * - RC3 fine-carries-break-with-mismatch
     - trim bench at sf 1.26 V, twelve seeds: a 5.4 mV carry step, 0.26 LSB; the project's runs
       reach 0.51 LSB
     - high
     - redundant sub-binary fine legs decided bit by bit; not built yet (the fine legs are still
       binary, design notes item 49)
     - threshold_error and dnl at every corner; completeness margin printed by the trim bench
     - open (signoff/pending, threshold_error and dnl)
   * - RC4 fine-legs-remember
     - a top unit's threshold after a full-scale excursion is not yet its trimmed DC value
     - medium
     - none yet: a low-overdrive bias line for the legs' long devices, then the ranges placed
       again, is needed (item 62)
     - study deck dynth (threshold 2.4 ns after a step to the DC threshold, units 8, 12-15, tt
       and ss); the top units with rfmode = 1
     - units in H at ss move by -25 mV after 0.48 V and up to +16 mV after 0.72 V (tt: -7.7,
       +1.2 mV, unit 15); units 1 and 4 <= 0.1 mV (item 62). rfmode = 1 stops at the unit's first
       time point; a single 0.15/8 um TIQ NMOS still has 23 % of a gate step left at 2.4 ns
       (item 63). Open (signoff/pending, dynamic_threshold)
   * - RC5 kick-in-hold
     - delay bench at ss: VH moves 9.9 mV in hold while the slowest units still decide
     - medium
     - the figure is split into th_boot's turn-off and the bank's part (item 65); an ADC-only
       neutralising MIM behind a gate cut the bank's part at ss to 1.74 mV but slowed unit 1
       and raised first_stage_overshoot at ff, so it was not kept (item 66)
     - delay.kick_switch_mv and delay.kick_bank_mv
     - delay bench at ss, sample 0, CI run 4: 9.71 mV in all, th_boot's turn-off 6.06 mV, the
       bank's part 5.45 mV (unit 15 rising). th_boot's part is mostly VH settling onto the units' inputs
       through the muxes, which see 0.7-3 mV of the 4.3-6 mV on VH (item 82). Open
       (signoff/pending, kick_in_hold)
   * - RC6 ci-needs-eight-cores
     - CI ~578 core-minutes; a 2-core machine would need ~5 hours
     - medium
     - the slow ramps ran the encoder's gates as the kit's Verilog models in the controller's
       d_cosim (item 70); withdrawn, as the shared d_cosim lost an input edge to trim_ctrl
       (item 75): every ramp is on transistors again
     - CI's wall time and core-minutes (README)
     - ramp at tt: 1524 s against 1835 s with the gates in d_cosim (item 70), then a failed
       search at tt sample 1 from a lost input (item 75). CI run 4, all on transistors: 4389
       s on 8 cores, ~483 core-minutes, ramps 26-31 minutes with eight at once (README). Open
       (signoff/pending, ci_time)
   * - RC7 copies-and-histories
     - ramp500.sp was ramp.sp with three lines changed; delay.sp set the codes in two copies of
       one loop; long histories at the heads of tiq_bank.sp and trim_ctrl.sv
     - low
     - one deck body (benches/ramp_body.inc) with the clock period set by each deck; the codes
       set once as parameters (item 65); the histories moved to the design notes (items 37, 64)
     - ``duplicates --change`` on the stop's change
     - no duplicate that the change adds
   * - RC-A1 bottom-legs-not-complete
     - a two-finger leg has zero nominal margin over the legs below it; ~8 % of units end up to
       3.5 fingers short
     - high
     - equal legs at the bottom of a redundant bank; not built yet (with RC3)
     - the trim bench's largest 3 sigma gap in mV
     - open (signoff/pending, threshold_error)
   * - RC-A2 sweep-rules-on-a-sar-bank
     - the settle pass and range rules assume codes monotonic in code order, which a redundant
       bank breaks
     - high
     - rules written for the bits; comes with the redundant bank (RC3)
     - the controller's bench on a redundant bank
     - open: the controller still searches binary codes
   * - RC-A3 window-short-at-ss
     - gate settles ~0.5 ns after CLK at ss; with 6 time constants of track the window is 2.2 ns
     - high
     - wider connecting switch and input device, larger MPD and bottom-plate cap in th_boot
       (item 58); the register edge leads the track through the rppd-MIM delay (item 57)
     - th_boot bench at five corners; clock study's window
     - gate rise at ss 458 -> 328 ps; 0.84 ns (5.6 time constants) between the gate's rise and
       CLK_TH's fall, 6.8 to the switch's opening; window 2.47 ns at ss (2.51 tt, 2.53 ff)
   * - RC-A4 delay-cell-pulse-across-corners
     - a track pulse from kit delay cells changes ~1.8x from ss to ff
     - medium
     - the track is CLK's high time at 35 % (a clock requirement of the datasheet, README);
       only the track start goes through the rppd-MIM delay
     - clock study at five corners
     - register edge's lead over the track start 121 (ff) to 213 ps (ss); track at th_boot's
       pin 1.165 (ss) to 1.267 ns (ff) (item 57)
   * - RC-A5 d_cosim-hides-output-kick
     - output registers behind bridges would hide the outputs' current on VSS, and zero-delay
       cell models would hide the encoder's path in ramp500
     - high
     - only the bubble-correction and thermometer-to-binary gates run in d_cosim, in the slow
       250 MS/s ramps alone; both register ranks, outdrv and the gates' output buffers stay on
       transistors, and ramp500, the sine run and the encoder bench keep every cell
     - the ramp at tt with both views
     - the same codes at all 8,801 record points, the same trim codes at sample 0 (item 70);
       at tt sample 1 an input edge to trim_ctrl was lost in the shared d_cosim (item 75), so
       no bench runs any cell in d_cosim now: only trim_ctrl is there
