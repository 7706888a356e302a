# Saltiq design notes: failures met, their causes and fixes

Each entry: what failed, in which run, why, and what changed. Figures are schematic unless said.
Items are numbered in the order they were found, under the block they belong to.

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

19. **Devices over 1.32 V at ff 1.26 V 70 C** (R5; th_boot bench, ff): XMPD 1.41 V (BB at
    -0.15 V at the start of track), XMCT 1.38 V, XMCONN 1.39 V, XMPU 1.39 V, each for 20-35 ps a
    cycle. Cause: BB floats while G takes charge from BT; CLK's rise kicks P, CLKB's fall kicks N1
    and G below VSS. Fix: 0.29 pF MIM from BB to VSS, XMPU gated by N1, 3.5 fF MIM from CLK to
    N1: worst 1.312 V at ff (th_boot.vmax_dev_v). Tried and dropped: XMBB gated by not N1 (fought
    XMIN for ~1 ns at ss); a three-inverter delay from CLK (its own outputs overshot to 1.37 V).
20. **Pedestal moved with the corner** (+3 mV ss, -12 mV ff, 1.3 mV over the input range). Cause:
    XMBB pulled BB down while XMIN still joined it to VIN, so VIN dipped through its 50 ohm at the
    sampling instant. Fix: an NMOS in series with XMBB gated by not N1 (BB released only after G
    has fallen): +3.3 mV ss, -5.1 mV ff, <= 0.46 mV over the range.
21. **Hold node re-sized for the faster bank** (th_boot bench, five corners, 0.8 pF MIM standing
    for the bank): switch 10 -> 26 um, hold MIM 0.45 pF (1.31 pF with the bank), boost cap
    1.8 pF, XMOFFC / XMOFF 14 / 5 um (XMOFFC's Vds reached 1.33 V at sf 0 C with 6 / 6 um). Track
    bandwidth 1.06 GHz at ss (the thinnest margin), gate drive >= 0.921 VDDA.
22. **th_boot bench read the switch still turning on.** The kit buffers deliver CLK ~0.25 ns late
    at ss and G settles 0.5 ns later, so the step at 42.81 ns and the droop window caught the
    switch's edges (0.87 mV read as droop). Fix: step and windows later.
56. **Decision window ~1.6 ns at ss** (RC1, RC-A3; power bench at ss, 3 samples off by two
    codes). On a 50 % clock the T/H clock followed CLK_REG through dlygate4sd1_1, so the sampling
    edge came 0.24-0.27 ns after CLK's falling edge at ss, and the register's setup took the
    rest of the 2 ns hold down to ~1.6 ns. Fix: CLK is high for 35 % of the period (the track),
    and the T/H clock is CLK AND CLK through an rppd-MIM delay (rppd 0.5 x 7 um, ~4 kohm; MIM
    4 x 4 um, ~25 fF). Only the track start waits for the delay, so the register edge leads it
    and the sampling edge does not. The register branch starts with a copy of the same and2
    (one input tied high), so both clocks pass the same cells. Clock-path deck
    (`tclsh benches/clock_study/run.tcl CORNER`, the top's clock tree with 19 DFFs, the clock
    gate and th_boot as loads; schematic, one run each; the previous tree in the same deck):

    | corner | lead of CLK_REG over CLK_TH / CLKB_TH (ps) | track at th_boot's pin (ps) | sampling edge to CLK_REG (ps) | setup (ps) | window (ns) |
    |---|---|---|---|---|---|
    | ss | 213 / 215 | 1165 | 2620 | 146 | 2.47 |
    | tt | 161 / 160 | 1225 | 2613 | 101 | 2.51 |
    | ff | 121 / 118 | 1267 | 2612 | 85 | 2.53 |
    | sf | 167 / 167 | 1220 | 2612 | - | - |
    | fs | 152 / 149 | 1232 | 2615 | - | - |
    | ss, previous tree | 236 / 225 | 1990 | 1774 | 146 | 1.63 |
    | tt, previous tree | 170 / 160 | 1991 | 1839 | 101 | 1.74 |
    | ff, previous tree | 128 / 118 | 1992 | 1881 | 85 | 1.80 |

    Setup is the D-to-clock time at which clock-to-Q has grown by 10 % (dfrbpq_1 on the real
    CLK_REG edge); capture fails below ~100 ps at ss. The ramp's record reads 212 ps from
    CLK_REG to CLK_TH at ss and 120 ps at ff (th_clk_lag_ps).
57. **The rppd-MIM lead stretches 1.8x from ff to ss, not the 1.5x of its RC**. The and2 takes
    the RC's slow edge on its series NMOS: from the RC node's midpoint to the and2's output
    123 ps at ff and 250 ps at ss, against 72 and 108 ps for the RC itself. Sized for >= 100 ps
    at ff, the lead is 212 ps at ss, and the track at th_boot's pin is 1.4 ns less that lead.
    Tried: a buf_1 more in the register branch to cancel part of the MOS share (107 ps at ff,
    198 ps at ss, no gain); CLKB_TH driven straight from a nand2_2, one stage less (471 ps from
    the RC node to CLKB_TH at ss, its series NMOS on ~95 fF); buf_2 in place of the and2 copy
    (lead 115 / 197 ps, the register edge 45 ps earlier). With a delay on both T/H edges (the
    delay gate's arrangement) the lead would come out of the window: 2.62 - 0.21 - 0.15 =
    2.26 ns at ss.
58. **Boosted gate too slow for the 35 % track** (th_boot bench, ss: G within 5 % of its swing
    458 ps after CLK at the pin, against a 1.165 ns track there). G first takes charge from BT
    through the 6 um MCONN, then BB (and G with it) follows VIN through MIN while VIN, which must
    charge BB's capacitance through its 50 ohm, dips by 80-140 mV. Fix: MCONN 12 um, MPD 3 um,
    MIN 28 um, and for what they disturb: MOFF 10 um (MCONN is still on at the sampling edge
    until MPU lifts P; with 5 um the pedestal went to -15 mV at ff), MOFFC 18 um (its Vds
    reached 1.324 V at ss against the 10 um MOFF), XCP 3.6 um (BB's deeper dip put 1.32 V
    across MPD at ff), boost MIM 37 um (gate drive 0.899 VDDA at ff with 35 um) and XCC
    6.05 um (pedestal re-centred). Gate rise 328 ps at ss. Tried and dropped: MCONN 12 um alone
    (pedestal -17.5 mV at ff, 1.33 V across MPD); XCBB 20 um (BB's dip down to -0.02 V, but the
    rise 509 ps and tau 171 ps, as VIN must charge it); MIN 28 um alone (435 ps). th_boot bench
    (benches/th_boot.sp at the new timing, sample 0, schematic, one run a corner):

    | figure | tt | ss | ff | sf | fs | limit |
    |---|---|---|---|---|---|---|
    | gate drive (x VDDA) | 0.918 | 0.911 | 0.909 | 0.913 | 0.919 | >= 0.9 |
    | pedestal, worst of 0.48 / 0.60 / 0.72 V (mV) | +1.55 | +5.24 | -6.02 | -1.28 | +3.36 | <= 7.5 |
    | pedestal variation over the input (mV) | 0.70 | 0.54 | 0.87 | 0.82 | 0.60 | <= 1.5 |
    | track bandwidth (GHz) | 1.237 | 1.072 | 1.386 | 1.356 | 1.121 | >= 1 |
    | gate rise, CLK at the pin to G within 5 % (ps) | 250 | 328 | 200 | 235 | 270 | - |
    | full-scale acquisition error (mV) | 0.17 | 0.33 | 0.17 | 0.16 | 0.20 | - |
    | HD3 of held samples (dBc) | -82.2 | -84.9 | -83.5 | -80.6 | -82.4 | <= -40 |
    | largest device voltage (V) | 1.262 | 1.292 | 1.315 | 1.305 | 1.247 | <= 1.32 |

    At ss the track at the pin leaves 1.165 - 0.328 = 0.84 ns (5.6 time constants) after the
    rise; the switch opens ~0.17 ns after CLK_TH falls, which brings it to 6.8. The held value
    after a full-scale step at the start of the track (settle_fs_mv, less the pedestal) is
    0.33 mV at ss. The delay bench at ss with the new cell and clock lines reads
    comparator_delay 1.458 ns and a kick in hold of 10.34 mV (9.94 mV in CI run 1).
59. **The longer window alone does not clear code_errors_speed** (power bench, sample 0,
    schematic, commit 60f7d81 with the 35 um boost MIM; SNDR estimated from the 64 held samples against
    (code + 0.5) LSB + 0.48 V, the ideal codes of the same samples in brackets):

    | run | code_errors | off by one | off by two | SNDR estimate (dB) |
    |---|---|---|---|---|
    | tt, previous clock and th_boot | 0 | 13 | 0 | 22.20 (25.45) |
    | tt, new clock and th_boot | 0 | 18 | 0 | 21.78 (24.47) |
    | tt, new clock, previous th_boot | 0 | 13 | 0 | 22.54 (25.19) |
    | ss, previous clock and th_boot | 3 | 19 | 3 | 18.81 (25.56) |
    | ss, new clock and th_boot | 1 | 19 | 1 | 19.49 (25.61) |
    | ss, new clock, previous th_boot | 0 | 20 | 0 | 19.55 (25.66) |

    The new clock with the previous th_boot gives the same figures within the spread of 64
    samples, so the th_boot change is neutral at speed. Most misses left read one code high
    near the sine's peaks, up to 6.8 mV (tt) and 11.7 mV (ss) below the threshold of a unit
    that tripped in track; at tt units 1-2 also read one code low within 3.7 mV of their
    thresholds after a sample near the top. With 2.47 ns of window at ss these are the units'
    recovery after a full-scale excursion (RC4), not the clock. Ramps (same commit, sample 0):
    ss function_errors 0, missing_codes 0, dnl_max_lsb 0.3125, CLK_REG to CLK_TH 212 ps; ff 0,
    0, 0.375, 120 ps.

82. **th_boot's kick in hold is mostly VH settling onto the units' inputs through the muxes** (RC5,
    kick_in_hold; delay bench at ss, sample 0, units 1, 8 and 15, the landed design: kick_mv
    9.97, kick_switch_mv 6.08 on unit 8 falling, kick_bank_mv 5.73, as CI). The turn-off was
    split with the hold study deck (`tclsh benches/hold_study/run.tcl CORNER`: th_boot with the
    delay bench's clock lines on the th_boot bench's 0.8 pF MIM, a static input, the delay
    bench's reference 50 ps after G falls below VH) and with the delay bench's twin runs saved
    (copies of the deck, unit 8 falling at ss):

    | run, ss | fixed pedestal at 0.48 / 0.60 / 0.72 V (mV) | VH after the reference (mV) |
    |---|---|---|
    | study deck, landed cell | 4.13 / 4.41 / 4.61 | 1.84 / 2.00 / 1.94 |
    | study deck, XCC removed | -19.4 / - / -20.3 | 0.54 / - / 0.74 |
    | delay bench twin, landed cell | +2.0 (VIN 0.584 V) | 6.08 |
    | delay bench twin, XCC removed | - | 6.67 |

    The pedestal is fixed to within 0.5 mV over the input. On the MIM load the part after the
    reference is CLKB's slow tail (1.08 to 1.14 V in the 0.2 ns after it) through the 55 fF
    XCC. On the bank it is three times larger, whatever the compensation, but most of it stays
    on VH: only ~0.5 pF of the 1.31 pF (hold MIM and wire) sits on VH itself, and the bank's
    0.8 pF lies behind the muxes' Ron (Ron x C_in 27-87 ps, item 53). XCC's charge reaches the
    units' inputs while the switch is still closing, then the last of G's fall lands on VH
    alone and VH settles back onto the inputs over ~0.3 ns. From the saved waveforms of two
    twins and one step run at ss, with the deck's reference and window (VH reads 5.98 mV here
    on unit 8's twin, 6.08 mV in the deck's own measure):

    | run | VH (mV) | units' X (mV) |
    |---|---|---|
    | twin of unit 8 falling (VIN 0.584 V) | 5.98 | 0.69 (unit 8), 1.07 (unit 15) |
    | twin of unit 15 rising (VIN 0.719 V) | 4.34 | 2.60 (unit 8), 3.02 (unit 14), 2.94 (unit 15) |
    | unit 15 rising, step run less its twin (the bank's part) | 5.69 | 4.89-5.44 (units 8, 11-15) |

    On unit 8's twin the comparators see a sixth of th_boot's figure, on unit 15's about two
    thirds, and the bank's part reaches them almost whole. The bench reads VH; whether the row means VH or the
    units' inputs is the lead's to decide, and the bench is left as it is.
    Not mended; the bank's part is unchanged (5.73 mV, unit 15 rising).

83. **The pedestal compensation moved to a late-falling driver: the crossing resolves, but the
    cell loses its bandwidth and gate drive at ss** (a candidate, not landed:
    benches/hold_study/cmp_driver.patch on cells/th_boot.sp). XCC (4.35 um, ~28 fF) hangs on
    CMP = NAND(CLK, GU) instead of CLKB, GU being G up (from N1 through a low-trip inverter NX).
    CMP rises with CLK's fall, so the charge lands as the switch opens, and falls only once G
    is up, so it goes back through the closed switch. Hold study deck (`patch -o
    build/hold/th_boot_cmp.sp cells/th_boot.sp benches/hold_study/cmp_driver.patch`, then
    `tclsh benches/hold_study/run.tcl CORNER build/hold/th_boot_cmp.sp`), 35 % track, worst
    of the three levels:

    | corner | dip at track start, landed / candidate (mV) | VH after the reference (mV) | pedestal, candidate (mV) |
    |---|---|---|---|
    | ss | -47.5 / -15.6 | 1.94 / 0.82 | +5.17 |
    | tt | -54.3 / -24.7 | 2.30 / 0.83 | +1.48 |
    | ff | -61.6 / -34.1 | 1.61 / 0.92 | -5.89 |
    | sf | -51.8 / -19.4 | 1.56 / 0.75 | -0.46 |
    | fs | -56.2 / -28.5 | 3.01 / 0.88 | +2.28 |
    | fs 1.14 V 70 C | -50.8 / -24.2 | 2.69 / 0.93 | +2.89 |

    What remains of the dip is XCBB charging from VIN (-15 to -28 mV with XCC removed). Bench
    runs of the candidate (sample 0, schematic):

    | run | figure | landed | candidate |
    |---|---|---|---|
    | delay, fs 1.14 V 70 C | tpd_max_ns; unit 15 falling | 4.90 (window's end) | 0.733; 0.494 |
    | delay, fs 1.14 V 70 C | kick_mv, kick_switch_mv, kick_bank_mv | 7.05, 4.54, 2.80 | 3.76, 3.35, 2.94 |
    | delay twin, ss, unit 8 falling | kick_switch_mv | 6.08 | 6.66 |
    | th_boot, ss | bw_track_ghz; tau_track_ps | 1.072; 149 | **0.908; 175** |
    | th_boot, ss | vgs_min_v (x VDDA) | 0.911 | **0.843** |
    | th_boot, ss | pedestal_mv, pedestal_var_mv | 5.24, 0.54 | 5.67, 0.99 |
    | th_boot, ss | vmax_dev_v | 1.292 | 1.303 (MOFFC) |

    Without XCC's 55 fF on CLKB the turn-off edge is faster, and MOFFC at 18 um saw 1.34 V at
    ss; at 26 um it adds enough on G to slow the gate's rise from 325 to 345 ps, which with
    CLK's extra load (the 12 um pull-up's gate) puts the bench's gate-drive window on the
    rising gate. CMP's return at ss falls 0.45-0.85 ns after G starts to rise, inside the
    bench's bandwidth step. The ss kick of item 82 does not move, and the units' inputs move
    more than with the landed cell (unit 8's X 1.62 mV, unit 15's X 2.01 mV, against 0.69 and
    1.07), because CMP's charge now lands after the switch has opened. Three variants of the
    driver's timing are in item 84.

84. **Attempts on the track-start dip and the turn-off that failed** (hold study deck, 35 %
    track unless said; the delay bench where named; schematic, sample 0):

    | attempt | result | why |
    |---|---|---|
    | XCBB from BB to VIN instead of VSS (MIN then shorts it), with item 83's driver and MOFFC 18 um | dip -8 mV at fs 1.14 V; crossing 0.523 ns and kick_switch_mv 2.54 at fs 1.14 V (delay bench); pedestal -16.8 mV at ff; th_boot bench at ss: vgs_min 1.006 V (0.883 VDDA), vmax_dev 1.337 V | at the sampling edge MOFF pulls G, and BT through MCONN (on until MPU lifts P), so BB falls with G while MIN still joins it to VIN; through XCBB that took VIN 0.15 V down with the switch closed |
    | CMP = NOR(CLKB, NB) and an inverter | pedestal +17 to +20 mV at fs 1.14 V, -19.6 mV at ss; kick 10-20 mV on the MIM | NB sits ~1 V in track at ss (N1 reaches only VDDA - Vt against a 2 um PMOS), so CMP never fell; two gates after CLKB the charge landed after the reference |
    | CMP's pull-up on an inverter of CLKB, CLKB loaded again with a 55 fF MIM (MOFFC 18 um) | VH after the reference 3.3 mV at ss, pedestal -10.7 mV at ff; with a slower inverter 22-26 mV | with CLKB's old edge G falls later than CMP rises, and half the charge goes out through the closed switch again |
    | item 83's driver with MOFFC 18 um and CLKB loaded by a 4.5 or 5.2 um MIM (~30 or ~40 fF) | 1.309 / 1.300 V across MOFFC at ss; pedestal at ff -12.9 / -15.2 mV against -0.2 / -2.8 mV at ss | the slower turn-off lets CMP's charge land before the switch opens at ff |
| BB held at VSS by an NMOS on NX until G is up, XCBB 0 / 7 / 10 um | dip at ss -20 / -22 / -25 mV, pedestal at ff -12.6 / -9.9 / -8.0 mV | the hold device and MIN overlap while G rises |
    | MOFF 8 or 7 um (MOFFC 18 um) | 1.34 V across MOFFC at ss either way | the overstress follows CLKB's edge, not MOFF's strength |
    | CMP's return faster (NX 4 um, GU 4 um, pull-down 4 um) | dip at fs 1.14 V -35 mV | the return then lands together with XCBB's charging |

85. **XCC on a clock-tree nand2 cuts the track-start dip by 40-70 % in the hold study, but
    the th_boot bench at ss loses gate drive and bandwidth** (an attempt, not landed:
    benches/hold_study/clkc_driver.patch, `git apply` on this branch). XCC hangs on a new pin
    CLKC, driven by a kit nand2_2 on VDDD of CKA and CKD, where CKD is CKI through a second
    rppd-MIM delay (rppd 0.5 x L um, MIM W x W um). CLKC rises with CLKB at the sampling edge
    and falls once the delay has passed, so th_boot's CLK gets no load. A 6.05 um dummy MIM
    from CLKB to VSS keeps CLKB's edge, and MOFFC's stress stays at 1.286 V at ss. Hold study
    deck with the patch's clock lines (copies of the deck with the delay, XCC and XCBB as
    parameters, 0.72 V, schematic, sample 0; CLKC's fall is timed from CLK at the pin):

    | delay L / W (um) | XCBB (um) | XCC (um) | CLKC falls, ss / ff (ps) | dip, ss / ff (mV) | pedestal, ss / ff (mV) |
    |---|---|---|---|---|---|
    | landed cell (item 83) | 14 | 6.05 | - | -47.5 / -61.6 | - |
    | 14 / 5 | 14 | 6.05 | 300 / 166 | -30.4 / -47.0 | +8.90 / -2.38 |
    | 17 / 5 | 14 | 6.05 | 401 / 219 | -25.5 / -41.7 | +8.75 / -2.06 |
    | 20 / 5 | 14 | 6.05 | 503 / 275 | -21.7 / -37.4 | +7.79 / -1.93 |
    | 17 / 5 | 14 | 5.8 | 380 / 208 | -25.4 / -41.6 | +5.56 / -5.83 |
    | 17 / 5 | 10 | 5.8 | 383 / 211 | -14.1 / -24.3 | +4.78 / -8.08 |
    | 17 / 5 | 7 | 5.5 | 360 / 199 | -10.4 / -16.5 | +0.30 / -14.2 |

    The RC's slow edge into the nand2 makes CLKC fall over 300-400 ps, which spreads XCC's
    return through the closed switch. What is left is XCBB charging from VIN through the
    50 ohm (VIN 0.52 V at ff), which a smaller XCBB cuts. A smaller XCBB also widens the
    pedestal's spread from ss to ff (11.4 mV at 14 um, 12.9 at 10 um, 14.5 at 7 um), because BB
    follows G down at the sampling edge while MIN still joins it to VIN (item 20). At 10 um
    BB's lowest is -0.089 V at ss and -0.070 V at ff. A nand2_1 in place of the nand2_2 delays
    CLKC's rise past the kick reference (kick 10.4 mV at ss, 8.4 mV at ff) and is dropped.
    th_boot bench (`signoff sim ... th_boot --corner C --samples 0`, sample 0, schematic):

    | figure | 17 / 5, XCBB 10, XCC 5.95 (ss) | 12 / 4, XCBB 14, XCC 5.95 (ss) | 12 / 4, XCBB 14, XCC 5.95 (ff) | limit |
    |---|---|---|---|---|
    | gate drive, worst level (V; x VDDA) | **0.951; 0.834** | **0.875; 0.768** | 1.145; 0.909 | >= 0.9 VDDA |
    | track bandwidth (GHz); tau (ps) | **0.912**; 175 | 1.003; 159 | 1.380; 115 | >= 1 GHz |
    | pedestal, worst (mV); variation (mV) | 7.45; 0.44 | 5.83; 0.51 | -6.87; 1.00 | 7.5; 1.5 |
    | gate rise (ps) | 288 | 324 | 200 | - |
    | vmax_dev_v (V) | 1.286 | 1.290 | 1.316 | 1.32 at ff |
    | HD3 (dBc) | -78.8 | -83.3 | -84.4 | <= -40 |

    Gate drive is short at 0.72 V in both runs at ss, while the hold study deck on the same
    cell reads G - VIN >= 1.058 V from 0.5 ns after CLK (0.72 V, ss). The difference between
    the deck and the bench was not found in the time box. With the later CLKC (17 / 5) its
    return falls inside the bench's bandwidth step at ss, as with item 83's driver. The delay
    bench was not run on either variant. tt, sf and fs were not run on the bench.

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

23. **Comparator rework (R1, R2), a candidate not yet in the product.** The series rppd string of
    items 4-5 divides the TIQ's transconductance (24.9 ns to resolve 1 LSB). The candidate
    (benches/unit_study/candidate/) has the TIQ at L = 0.13 um and fine trim by six switched
    parallel NMOS legs, each a small input device, long NMOS devices that set its strength per
    range, and the bit switch (Ron <= 1/20 of the long devices). Items 24-29 are its study
    failures (study decks, benches/unit_study/run.tcl), item 36 its second round, item 32 why it is
    not the product's yet.
24. **Plain-TIQ threshold fell as one PMOS finger grew past ~10 um** (study deck, tt): outside the
    model's width range. Fix: fingers <= 2.5 um.
25. **A longer TIQ NMOS was not weaker** (0.15/0.5 um carried 5.4 uA against 4.5 uA at 0.15/0.13 um,
    ss): reverse short-channel effect. Fix: 0.15/4 um in units 12-15.
26. **Fine weights broke at the carries** (unit 7, tt: 0.28 LSB at N31 -> N32): width-scaled
    0.15 um legs have narrow-width effects that do not scale. Fix: bit b is 2^b fingers identical
    to bit 0.
27. **First H steps at ss 8 to 22 mV**: legs strong against the weak top-unit NMOS at 0 C. Fix:
    weak legs in H (only the long always-on device), stronger in N and L (a second long device
    gated by C2B): the fine weight is decoded by range with no logic.
28. **Resolve 3-7 ns at ss, and scaling the TIQ up made it slower.** Causes: the mux near cut-off
    (X lagged VH by up to 0.1 V), Y starting from a rail. Fix: a two-sided mux 4-8 / 12-16 um and a
    first stage held near its trip by a ~20 kohm rppd shunt and two NMOS clamps: unit 8 from
    3.4 / 6.9 ns to 0.88 / 0.91 ns (study deck). 5 kohm left the next stage short of its trip;
    10 and 40 kohm were slower.
29. **Units froze in the steep first codes of N at fs** (0.267 LSB, unit 13 at N16). Fix: N placed
    higher against the taps for units 5-15; units 1-4 keep the lower N (with it raised, unit 3
    froze at L16 at ss with mismatch, 0.28 LSB).

36. **Round 2 of the candidate** (the committed one). Top units froze at L16-L30 at ff (0.315 LSB
    with mismatch; L's first steps 3-5 mV): TIQ PMOS of units 12-15 x1.3 to x2.3, so they freeze
    near L40 (0.184 to 0.187 LSB). X of units 11-15 lagged VH by 35 mV at ss behind a 4/12 um mux:
    12/24 um. The kick MIM was ~2 fF against 4-15 fF of Cgd on Y: sized per unit. Unit 1 falling
    took 1.85 ns (G1 ends only ~50 mV past G2's trip): G2 1.8/0.9 um, G1 2/1.5 um: 1.474 ns.
    Units 1-3 were out of reach at sf 1.26 V 0 C (0.717 LSB, 3 hits; a crossing not run before):
    PMOS of units 1-4 x0.6 to x0.9. The delay bench's kick figure is mostly the T/H's turn-off seen
    through the muxes' RC, not a unit flipping: open.

43. **Round 3 of the candidate: units 5-15 drew 109 to 195 uA at tt** (RV3, study deck `power`
    with current probes, each unit at its tt code over the full-scale sine; r2). Cause: the TIQ
    kept conducting far from its threshold, into the fine legs, the 1 um clamps (60-75 uA of
    160-195 uA in units 11 and 15) and G1. Fix (r3, the committed candidate): the TIQ of units
    5-15 scaled by s = 0.4 to 0.7 (long devices / s, fine ratios kept), clamps 0.15/2 um there,
    the PMOS then raised x1.08 to x1.54 (units 8-15) to keep their ff freeze points in L on steps
    <= 2.5 mV (units 8, 9: 3.3, 3.1 mV): 71 to 90 uA at tt, the bank ~1.13 mA against ~1.87;
    delay bench at ss 1.448 ns (unit 1 falling; r2 1.474). Open: the first stage's step
    overshoot at ff rose (units 8, 11, 15: 34, 55, 73 % against 18, 20, 35 %; the MIM to X adds
    to it, unit 15 63 % at 1.5 um, 82 % at 3.2 um). Kick (RV4): the same run with no step, in
    which no unit flips, moves VH by 3.1 to 5.6 mV at ss: the delay bench's kick_mv (r3 5.69
    mV) is mostly th_boot's turn-off; the units' own flip kick is <= 0.42 mV (study estimate,
    before the PMOS raise). Not rerun on r3: sf, fs, mismatch, the trim bench, the whole circuit.

44. **Off fine legs floated** (trim bench at ss 1.14 V, round 3). With the bit switch at the VSS
    end, an off leg's nodes between X's device and the switch floated: the DC reads re-solved them
    at every code (run A 157 s) and in the clocked re-read they settled from where they had
    floated (units 12-15 up to 14 codes off their DC code, 2.72 LSB). First fix, the switch on
    Y's side: run A 63 s, but Y carried the switches' drains and unit 1 fell in 1.91 ns at ss
    (delay bench). Fix: the switch between the input device and the long devices, which hold an
    off leg's large node at VSS: run A 20 to 61 s, DC codes within one code of before, unit 1
    falling 1.52 ns.
45. **The kick MIM made units oscillate in TRIM mode** (trim bench after item 44: units 1-2 lag
    -10/+6 codes at ss; at ff and tt most units NOT-SETTLED, 0.99 and 1.24 LSB, the re-read
    720-920 s). Cause: G1 swings 3 to 4 times as far as Y, so a MIM matched to Y's Cgd is net
    positive feedback onto X, which in TRIM mode sits behind the 0.3 um TRIM mux: unit 1 at ss
    ran at ~8 ns a period near its threshold. Fix: the kit's smallest MIM (1.14 um) in units
    3-15 (half the side stopped it; x0.7 left a late edge); units 1-2 keep 2 um, whose positive
    feedback speeds their falling decision (unit 1 at ss 1.96 ns at 1.14 um, with item 44's first
    fix), with a 2 um TRIM
    mux so that the kick dies before the unit answers it. Step study (each unit one code each
    side of its DC code, 60 ns, ss/tt/ff): last edge within 7 ns of the code change in units 1-2.
    Trim bench after the fix, sample 0: every clocked code within 2 codes of its DC code, one
    re-read at tt and ff, 90 to 130 s a run. With mismatch (CI run 1) units 1-2 still read 4 and
    6 codes late at tt 1.26 V sample 1: open (item 48).
46. **The candidate became the product's bank** (cells/tiq_unit.sp, cells/tiq_bank.sp) with
    items 44 and 45; item 32's trim-bench time is closed by them. Its CI figures are in the
    README; the table below is the study history.

47. **The first stage overshoots more than the project's 25 %** (stab bench, G1 after a +/-0.3 mV
    step at its trip; row first_stage_overshoot): ss 25.6 % (unit 12 rising), ff 49.6 % (unit
    12 falling); units 5-15 at ff 21 to 50 %, units 1-4 at most 13.4 %. Cause not analysed; it
    grew with item 43's scale-down of the TIQ in units 5-15 (study deck at ff, units 8, 11, 15:
    34, 55, 73 % against 18, 20, 35 % at full scale). Y's own overshoot (up to 92 %) is not
    judged: it peaks through the shunt's feed-forward without ringing back. Open
    (signoff/pending).

48. **With mismatch the reworked bank misses dnl, threshold_error and one missing code** (CI run
    1 on commit 77abfdb; sample 0 meets them). Trim bench local thresholds show steps of up to
    7.5 mV at the binary carries (ss 1.14 V sample 6, unit 5, N31->N32) and steps up of ~1 mV
    (unit 2, unit 7); DNL up to 1.0 LSB at ss, sf, fs; code 2 missing at sf sample 1. Cause: each
    fine leg's input device is 2^b fingers of 0.15/0.13 um run near weak inversion. A
    single-device run (tt mismatch models, 40 instances each, Vgs 0.5 V, Vds 0.6 V): one finger
    1.33 uA with sigma 45 %, one 32-finger device sigma 8 % (the 1/sqrt(area) law). At the
    31 -> 32 carry the step is one finger's current with a sigma of ~3.6 fingers (that law over
    the six bits), so the binary weights break at the carries. Also at ss 1.26 V units 1-2
    could not reach down (L63 above their taps in five of six samples; untrimmed +33 to +41 mV):
    ss 1.26 V was not among the crossings the reach was sized at. Fix: open (larger leg input devices against their input load; reach of units 1-2
    at ss 1.26 V), signoff/pending.

Study figures of the candidate (schematic, one run each, outside CI; the project's benches run on
copies of the tree with the candidate in cells/; "r1" the first round, "r2" the committed one):

| figure | corner | candidate | limit | run |
|---|---|---|---|---|
| trim.err_max_lsb, DC search (range-end hits) | tt / ss 1.14 V / ff 1.26 V / sf / fs (r1) | 0.084 / 0.075 / 0.180 / 0.113 / 0.160 (0) | 0.25 (0) | trim (DC search) |
| trim.err_max_lsb, DC search (hits) | ss 1.14 V / sf 1.26 V / fs 1.14 V (r2) | 0.091 / 0.083 / 0.220 (0) | 0.25 (0) | trim (DC search) |
| trim.err_max_lsb, DC search, 2 samples | ff 1.26 V (r1 / r2) | 0.315 / 0.187 | 0.25 | trim (DC search) |
| trim.err_max_lsb, clocked re-read | ss 1.14 V (r1) | 1.758 (lag up to 7 codes, 8.6 mV) | 0.25 | trim (clocked, item 33) |
| delay.tpd_max_ns (unit 1 fall) | ss (r1 / r2) | 1.851 / 1.474 | 1.5 | delay |
| delay.kick_mv (in hold) | ss (r1 / r2) | 6.24 / 6.18 | 1.5 (0.1 LSB) | delay |
| ramp: function_errors / missing_codes / dnl_max_lsb (every unit ends in N; 61 minutes, first cut's deck) | tt (r1) | 0 / 0 / 0.1875 | 0 / 0 / 0.6 | ramp |
| power.total_mw (VDDA 2.31, VDDD 0.46) | tt (r1) | 2.777 | 3.0 | power |
| power.code_errors | tt (r1) | 0 | 0 (project row) | power |
| mean current of units 1 / 8 / 15 over the sine | tt (r1) | 91 / 127 / 151 uA | 100 uA | study deck |
| trim bench's time a run (8 runs on 8 cores) | ss 1.14 V (r1) | 5.4 min (landed bank 0.75 min) | - | trim |

Not run on r2: the trim rows at tt, sf 1.20 V, fs 1.20 V, ss 1.14 V with mismatch and the other
supply ends; the current and input capacitance; the whole circuit.

49. **Three attempts on the fine legs' carries leave dnl and threshold_error open** (item 48).
    Carry study: 24 mismatch copies of unit 5 at ss 1.14 V 0 C (`run.tcl carry ss_mm`, kit
    mismatch library, seed 11), each copy read at both codes of a carry; step = thr(c) -
    thr(c + 1), mean / sd in mV. The kit's mismatch model draws delvto with sigma 3.9 mV /
    sqrt(W L in um2) per instance: 28 mV for one 0.15/0.13 um finger, and in weak inversion the
    input device alone sets a finger's current.

    | fine legs (unit 5) | H31->32 | N15->16 | N31->32 | N47->48 | cost |
    |---|---|---|---|---|---|
    | landed: input 0.15/0.13 um, ld 2.86, ldh 17.1 um | 0.62 / 1.38 | 0.45 / 3.68 | 0.50 / 3.06 | 0.07 / 1.80 | - |
    | 1: input L 0.5 um | 1.07 / 0.68 | 2.22 / 1.74 | 1.26 / 1.58 | (out of window) | legs ~2x stronger: N spans 605-467 mV against 605-530 |
    | 2a: input L 0.5 um, ld 57, ldh 51 um | 0.69 / 0.32 | 1.30 / 0.51 | 1.02 / 0.59 | 0.80 / 0.37 | ranges restored; long devices' channel RC (L^2) |
    | 2b: input L 0.3 um, ld 20, ldh 37.6 um | 0.74 / 0.53 | 1.55 / 1.13 | 1.11 / 1.17 | 0.75 / 0.73 | as 2a, less |
    | 3: two 0.3/0.13 um input devices in series a finger | 0.54 / 0.89 | 1.44 / 1.07 | 0.56 / 1.86 | 0.63 / 0.57 | C_in 47/62 -> 73/102 fF |

    1: a longer input device loses the short channel's high threshold, so the long devices take
    over the leg's current and every range widens (first N steps ~4.7 mV). 2: degenerated legs
    (2b's scaling, ld x7, ldh x2.2, on a copy of the bank, trim bench, sample 0): clocked reads
    lag up to 11 codes at ss 1.14 V (err 0.86 LSB), 6 at tt (units 13-15, ld 42 um; 0.67 LSB),
    8 at fs (unit 12, 0.95 LSB); units 5-15 freeze in L at tt (degenerated legs follow
    temperature and corner unlike the TIQ); at ff 1.26 V unit 12's untrimmed threshold is above
    the 820 mV sweep. A long device's channel time constant goes as L^2 / (mu Vov). 3: stacked
    input devices (a copy of tiq_unit) halve the sigma at the landed strength, but the input
    capacitance slows unit 5 at ss from 1.02 / 1.15 to 1.46 / 1.67 ns (resolve study, N32) and
    doubles its kick. Cause, as far as measured: the input area on X is bounded by the delay
    and the kick, and degeneration by long devices at VDDA by their channel RC; with 63
    minimum fingers the binary carries have sigma ~1.4 to 3.7 mV at ss. Left: long devices on a
    bias line at low overdrive (the same resistance with ~3x shorter devices, RC ~10x lower)
    with the ranges placed again, or unary upper bits decoded by the controller (4 more lines
    a unit). Open (signoff/pending: dnl, threshold_error, missing_codes, function).

50. **The first stage's overshoot row is set by a slow tail, not by G1's loop** (stab bench,
    sample 0, copies of the bank; project row first_stage_overshoot, item 47). Attempts:

    | change (units 5-15 unless said) | stab ss | stab ff | other runs |
    |---|---|---|---|
    | landed (G1 2/1 um) | 25.57 % | 49.57 % | - |
    | G1 1/0.5 um | 12.48 % | 42.10 % | - |
    | G1 1/0.5 um, shunt 25 um in units 12-15 | 10.27 % | 42.16 % | - |
    | G1 0.7/0.35 um | 7.73 % | 35.94 % | delay at ss 2.32 ns (unit 15 falling; landed 0.91); trim ss 1.14 V clocked lag +3 codes, 0.289 LSB (landed 0.117) |
    | G1 0.7/0.35 um, no kick MIM in units 12-15 (study) | - | 34.87 % | - |
    | G1 0.7/0.35 um, 1.14 um MIM across the shunt in units 12-15 | - | 33.76 % | - |

    In units 12-15 at ff, G1 rises to its peak in ~0.7 ns with no ringing, then falls over
    several ns to its final value (unit 12: +3.57 mV at 1.65 ns, +2.80 mV at 4 ns), and Y does
    the same: a pole-zero pair, not a second-order loop. Cause, as far as found: each on fine
    leg's source node rests on its long devices' channel (units 12-15: 6 and 40 um), so the
    leg's input device is undegenerated for the first nanoseconds and degenerated later; the
    fast gain exceeds the DC gain. A smaller G1 trades the row against comparator_delay and the
    clocked trim, so the landed G1 stays. The long devices on a bias line (item 49) would cut
    this time constant too. Open (signoff/pending, first_stage_overshoot).

51. **Units 1-4 could not reach their taps at ss 1.26 V** (trim_converges; CI run 1: L63 above
    the tap in five of six samples, untrimmed +33 to +41 mV). L, the range that reaches lowest,
    is the TIQ PMOS alone; N adds wc1. Fix: wp 0.359 -> 0.25 um in unit 1 and 0.5 -> 0.47 um in
    unit 2, wc1 raised by the same width (N and H move by 0.5 to 1.9 mV): L63 falls 11.0 and
    2.4 mV at ss 1.26 V (codes study, sample 0: 487.8 and 505.8 mV against taps 495 and 510);
    L0 stays above N63 at every corner (the ranges still overlap). Unit 2 at 0.43 um (first
    try) froze on N63 at sf 1.20 V, on N's flat end, and read 12 codes early (0.48 LSB, sample
    0); at 0.47 um it freezes on L27 there, as before. With the ladder's tap MIMs (item 54) the
    mismatch draws change, and unit 3 then ended on L63 at ss 1.26 V in two of six samples (L63
    1.3 and 2.3 mV above its tap; units 1-4 froze at L37-L63 there): units 3 and 4 likewise,
    wp 0.684 -> 0.58 and 0.918 -> 0.8 um (L63 5.9 and 5 mV lower, N within 1.3 mV). Trim bench
    at every corner and supply, six samples each, on the landed bank: no range-end hit.

52. **The trim bench took ~2.2 minutes a run in CI** (budget 40 s, eight at once). Causes: run
    A swept all 192 codes in binary order, so a step switched up to six fine legs and Newton
    fell back to gmin stepping at 43 of 192 points at ss (~77 iterations a point); it also read
    ranges the walk never reaches. Run B's `tran 100p` had no tmax, so ngspice held every step
    to 100 ps. Fix (benches/trim.tcl): each range swept in Gray order (~42 iterations a point,
    reads within 56 uV); ranges in the walk's order, none after every unit has armed (L FINE 63
    read alone for DR5; `trim.dcreads` prints `-` for unread codes; an unread code met by the
    search ends the bench); run B at tmax 250 ps, ending at the last read (reads within 4 mV of
    a 50 ps reference at the read instants). Same trimmed codes and printed figures at tt 1.20,
    ss 1.14, ff 1.26 V (sample 0) and ss 1.14 V samples 1-6. Wall time, old and new side by
    side, two at once:

    | case | before | after |
    |---|---|---|
    | ss 1.14 V, sample 0 | 131 s (A 69, B 41 in 2 runs, C 21) | 79 s (A 29, B 28, C 22) |
    | tt 1.20 V, sample 0 | 65 s | 53 s |
    | ff 1.26 V, sample 0 | 75 s | 72 s |
    | ss 1.14 V, sample 5 (3 re-read runs) | 183 s | 115 s |

    Still over 40 s. Left: the two VH sweeps in ADC connection (~40 % of A and C), C's five
    VOFF sweeps (each restarts from scratch), B's truncation-limited step (reltol 1e-4) and its
    reruns at ss. Dropped: itl2 = 10 (4.5x the iterations), itl2 = 200 (-15 %), reltol 1e-3 or
    3e-4 in B (reads off by 21 or 7.8 mV), breakpoints at the read instants (no change). Not
    tried: a closed-loop re-read deciding each probe in one transient (`stop when`, `alter`,
    `resume`), which would change the bench's run count and its NOT-SETTLED case.

53. **The ADC mux's Ron x C_in exceeds 50 ps in units 4-10 at ss** (DR6; resolve study at ss
    1.14 V 0 C, sample 0, each unit at its trimmed code of the ss 1.14 V trim run, a 1 mV step
    across its threshold from an ideal VH: the lag of X behind VH, Miller included; C_in from a
    240 mV step that does not flip the unit, rising / falling):

    | unit | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
    |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
    | Ron x C_in (ps) | 33 | 41 | 44 | 58 | 72 | 81 | 87 | 85 | 67 | 56 | 39 | 36 | 32 | 29 | 27 |
    | C_in (fF) | 17 / 60 | 19 / 57 | 47 / 56 | 48 / 57 | 47 / 60 | 53 / 62 | 56 / 57 | 67 / 60 | 68 / 59 | 72 / 60 | 97 / 82 | 100 / 90 | 107 / 93 | 116 / 98 | 128 / 104 |

    Cause: near mid-scale at 1.14 V both mux devices run at ~0.55 V of gate drive (8/12 and
    8/16 um), so Ron peaks there. The delay row holds (units 1, 8, 15 in the delay bench), but
    a mid unit's input lags VH by up to ~87 ps. Fix not tried: wider muxes in units 4-10 (more
    load on VH and more kick). Open (signoff/pending, input_capacitance).

54. **Units 1-4 rang at ~600 MHz in TRIM connection at fs, through the ladder** (trim bench, fs
    1.20 V, sample 0: units 1-2 read 4 codes late, 0.25 LSB; the clocked re-read took 4 runs and
    416 s). In the re-read's transient T1..T4 toggle with a period of ~1.65 ns for tens of ns
    after a code change; units 5-15 do not. One unit on a 940 ohm, 16 fF tap from an ideal
    source does not ring at this frequency (study deck `trimosc`); unit 1 there swings X by
    3-15 mV with a ~15 ns period, which a 4 um TRIM mux, the 1.14 um MIM or 150 fF on the tap
    each stop. Cause, as far as found: in TRIM connection each X hangs on its tap, the taps are
    1 to 4 kohm points of one rppd string, and a unit's G1 swing couples through its kick MIM
    into its tap and so into its neighbours'; units 1-4 (1 um clamps, the lowest taps) close
    the loop. Fix: a
    10 x 10 um MIM (~150 fF) from each tap to VSS in cells/ladder.sp. Same run with the fix: no
    lag, 0.182 LSB, the re-read in one run of 19 s.

60. **Units 3 and 4 took 2.0 ns to fall at ss, and the delay bench does not measure them**
    (study deck `dstudy.tcl` on the delay bench's circuit at ss 1.14 V 0 C, sample 0, every
    unit at the code the bench's search gave it, both directions, 1 LSB past the trimmed
    threshold; schematic). The delay bench times units 1, 8 and 15 only, which read 1.48 ns,
    while units 2-6 and 12-13 were slower than 1.1 ns and units 3-4 missed the 1.5 ns of the
    specification. The second row is after item 61 (units 1-6 and 10-14 changed): units 1, 8
    and 15 from the delay bench itself, the falls of units 2-6 and 12-14 from the study deck on
    the landed netlist at codes within one of the bench's, the rest from the study deck at the
    codes of before with the first try of item 61 (G1 4/2 um in units 2-4, now 3.4/1.7 um, so
    their rises may read a little longer today).

    | unit | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
    |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
    | before, rise / fall (ns) | 0.86 / 1.48 | 0.98 / 1.49 | 1.36 / 2.01 | 1.36 / 1.95 | 1.16 / 1.38 | 1.21 / 1.36 | 0.68 / 0.92 | 0.75 / 0.91 | 0.73 / 0.96 | 0.75 / 1.02 | 0.76 / 1.11 | 0.70 / 1.26 | 0.75 / 1.34 | 0.80 / 1.10 | 0.88 / 0.72 |
    | after, rise / fall (ns) | 0.89 / 1.30 | 0.89 / 1.15 | 0.92 / 1.22 | 0.92 / 1.19 | 0.84 / 0.93 | 0.90 / 0.93 | 0.68 / 0.92 | 0.75 / 0.91 | 0.73 / 0.95 | 0.73 / 0.86 | 0.74 / 0.92 | 0.69 / 1.02 | 0.74 / 1.08 | 0.80 / 1.06 | 0.88 / 0.70 |

    The three slowest are now units 1, 3 and 4 (falling); the bench still times 1, 8 and 15.

61. **The falling decisions of units 1-6 were set by G1 and G2, not by the TIQ** (same study
    deck, units 3-4 falling unless said). In unit 4 at ss, G1 settles only ~60 mV either side
    of its trip after a 1 LSB step, and the 0.6/0.3 um G2 then took ~1 ns to cross; about
    0.45 ns of every figure is the T/H's settling and the mux before X passes the threshold,
    and th_boot's turn-off lifts VH by up to 14 mV at ~2.7 ns, which stalls a falling decision
    not made by then. Attempts (ns, unit 4 fall / unit 3 fall / unit 4 rise):

    | change in units 3-6 | result | kept |
    |---|---|---|
    | landed (G1 2/1, G2 0.6/0.3, shunt 40 um) | 1.95 / 2.01 / 1.36 | - |
    | G2 1.8/0.9 um | 1.42 / 1.46 / 1.09 | in part |
    | G2 3.6/1.8 um | 1.44 / 1.47 / 1.12 | no |
    | G2 1.8/0.9 um, shunt 80 um | 1.47 / 1.49 / 1.06 | no |
    | G2 1.8/0.9 um, ADC mux 16/24 um | 1.45 / 1.50 / 1.09 | no |
    | G2 1.8/0.9 um, TIQ and legs x2 (wf 0.3 um, long devices / 2) | 1.90 / 1.86 / 1.22 | no |
    | G1 4/2, G2 1.8/0.9 um | 1.19 / 1.22 / 0.93 | in part |
    | G1 6/3, G2 2.4/1.2 um | 1.17 / 1.21 / 0.91 | no |
    | G1 4/2, G2 2.4/1.2 um | 1.16 / 1.19 / 0.91 | yes |
    | as above, clamps 2/0.13 um | 1.23 / 1.26 / 0.97 (units 5-6 fall 0.99) | no |
    | as above, shunt 28 um | 1.21 / 1.26 / 0.98 (units 5-6 fall 0.90) | units 5-6 only |
    | units 1-4 G1 ratio 1 (4/4, unit 1 4/6) | 1.12 / 1.15 / 0.91, thresholds +7 to +9 mV | no |

    Units 1-2: G1 4/4 and 4/2 um with G2 2.4/1.2 um fell in 1.52 and 1.35 ns with their 80 um
    shunt, 1.24 and 1.12 ns with 40 um (unit 1's threshold +4 mV at ss, which the search takes
    up). G3 2/1 um in units 1-4 was slower (unit 1 1.27 ns), 0.6/0.3 um gained 5 ps. Units
    10-14 got larger G2s alone.

    G1 sits at its trip, so its crowbar current grows with its width. Mean current over the
    full-scale sine at tt (study deck `power`, N FINE 32, sample 0), uA:

    | unit | 1 | 2 | 3 | 4 | 5 | 6 |
    |---|---|---|---|---|---|---|
    | landed before | 92.6 | - | - | 85.7 | - | - |
    | G1 4/2 um (unit 1 4/4), G2 2.4/1.2 um | 115.1 | 102.0 | 100.1 | 100.1 | 86.9 | 88.2 |
    | kept: G1 2/2 um (unit 1), 3.4/1.7 um (units 2-4) | 96.5 | 98.4 | 96.4 | 96.2 | 86.9 | 88.2 |

    Unit 1 with G1 2.6/2.6, 3/3 or 3.4/3.4 um drew 103-107 uA, with 4/4 um and the 80 um
    shunt 109 uA. The RV3 budget therefore costs units 1-4 0.03 to 0.1 ns. Kept
    (cells/tiq_bank.sp): G2 2.4/1.2 um in units 1-6, G1 2/2 um (unit 1), 3.4/1.7 um (2-4),
    4/2 um (5-6), shunt 40 um in units 1-2 and 28 um in units 5-6, G2 1.8/0.9 um in units 10,
    11, 14 and 2.4/1.2 um in 12-13. Checks on the landed netlist (sample 0, schematic): delay
    bench at ss 1.300 ns (before 1.483; unit 1 falling), kick 9.53 mV (9.94); trim at ss 1.14 V
    err_max_lsb 0.1173 (0.1173) and at ff 1.26 V 0.1881 (0.2167), range_end_hits 0 in both;
    power bench at tt 2.05 mW (1.95), code_errors 0. With G1 4/2 um in units 1-4 (the try
    before): trim at ss 1.26 V 0.0883, at tt 1.20 V 0.1154, no range-end hit; stab bench at ss
    17.16 % (25.57), at ff 49.57 % (unchanged, unit 12). Open: units 1, 3 and 4 fall in 1.19-1.30 ns
    at ss, over the 1.1 ns budget; units 1-4 have no current left for a larger G1.

62. **Thresholds of units in H move by up to 1.7 LSB for nanoseconds after a full-scale
    excursion** (RC4; study deck `dynth.tcl`, one unit on 50 + 100 ohm and 1.2 pF, its
    trimmed code from the delay bench at ss, N FINE 32 at tt; sample 0, schematic, quasi-static
    PSP). The unit sits at 0.48 or 0.72 V, then VIN steps to its DC threshold; at each read time
    the fine legs' nodes A0..A5 are taken from the transient and frozen, and a DC sweep gives the
    threshold in that state. Shift from the DC threshold 2.4 ns after the step (end of the
    decision window when the step comes at the sampling edge), mV:

    | unit, corner (code) | after 0.48 V | after 0.72 V | largest leg-node offset, after 0.48 / 0.72 V (mV) |
    |---|---|---|---|
    | 1, ss (N47) | -0.0 | +0.05 | 0 / 0.1 |
    | 4, ss (N22) | -0.01 | +0.10 | 0 / 0.2 |
    | 8, ss (H51) | -6.1 | +13.5 | 11 / 25 |
    | 12, ss (H23) | -25.3 | +16.2 | 45 / 31 |
    | 13, ss (H18) | -24.4 | +11.3 | 46 / 22 |
    | 14, ss (H15) | -24.1 | +7.1 | 48 / 14 |
    | 15, ss (H13) | -24.1 | +3.6 | 48 / 7 |
    | 15, tt (N32) | -7.7 | +1.2 | 12 / 2 |

    At ss the leg nodes decay with a ~3 ns time constant (unit 13: 46 mV at 2.4 ns, 21 mV at
    5 ns), and -10 mV remains 5 ns after a low excursion. Cause: in H only the always-on long
    devices (0.15/40 um) hold a leg's source, ~0.1 V above VSS at the threshold; their channel
    capacitance on that node and their resistance set the time constant, and a low excursion
    empties it, so the leg is stronger and the threshold lower until it recharges. In N and L
    the shorter devices beside them (ld) keep the node low and fast where ld is 2 um (units 1
    and 4 move <= 0.1 mV at ss); unit 15 in N at tt, with ld 6 um, still moves 7.7 mV. Every
    unit that freezes in H (units 7-15 at ss) carries the memory, which also slowed the falling
    decisions of units 12-13 (item 60). Not fixed: the long devices
    on a low-overdrive bias line (item 49: ~3x shorter for the same resistance, RC ~10x lower)
    needs a bias generator and the ranges placed again at every corner, which did not fit in
    this round. Open (RC4).

63. **The kit's NQS PSP does not start in the unit's transient** (rfmode = 1 on a copy of
    tiq_unit, on every device or on the long ones only, ss: "Timestep too small; initial
    timepoint"). It runs with `uic` on single devices (ss 1.14 V 0 C, a plain deck outside the
    tree, step 10 ns after the start; share of the current step not yet reached):

    | device, step | 0.2 ns | 1.0 ns | 2.4 ns |
    |---|---|---|---|
    | 0.15/8 um TIQ NMOS, gate 0.72 -> 0.70 V, quasi-static | 0 % | 0 % | 0 % |
    | the same, NQS | 79 % | 51 % | 23 % |
    | 0.15/40 um leg device, drain 0.03 -> 0.13 V, NQS | 13 % | 19 % | 19 % |

    The 8 um TIQ NMOS of units 12-15 lags by itself over the whole window, on top of item 62;
    the 40 um device's channel (L^2 / (mu Vov), tens of ns) has not settled 10 ns after the start
    either, so its row is not a clean figure. Open with item 62.

64. **Sizing history of tiq_bank**, moved from the cell's head (RC7); today's reasons stay
    beside the sizes in cells/tiq_bank.sp.
    - Every unit had G1 2/1 um with its rppd shunt (0.5 x 40 um, ~20 kohm; 80 um in units 1-2,
      whose TIQ runs least current at ss: 40 and 120 um were slower there with G1 2/2 um; 80 um
      in unit 11 saved 4 uA at tt and cost 0.1 ns at ss) and two NMOS clamps: 1/0.13 um in
      units 1-4 (unit 1 falling at ss 1.30 -> 1.49 ns with 0.15/2 um), 0.15/2 um (off in
      effect) in units 5-15, where the 1 um clamps carried the far-state current between the
      TIQ and G1 (60-75 uA of 160-195 uA at tt, units 11 and 15) and made no decision faster.
    - Mean current (RV3): the TIQ of units 5-15 is scaled from its ratio sizing by s = 0.7 (5,
      6, 8), 0.65 (7), 0.55 (9), 0.45 (10), 0.4 (11), 0.5 (12-15): wp, wc1, wc2, wn x s
      (wn >= 0.15 um; lnm 4 -> 8 um in units 12-15), ld, ldh / s. Units 5-15 went from
      109-195 to 71-85 uA at tt; the smaller input capacitance also sped the mux (unit 11
      rising at ss 1.00 -> 0.68 ns, unit 15 1.22 -> 0.88 ns). Then wp alone x1.08, 1.14, 1.3,
      1.54 (units 8-11) and x1.3 (12-15) lifted L at ff (the scale had frozen them 3-16 codes
      earlier in L on larger steps, units 12-15 at L32-L34, 3.1 mV): at ff they froze at L22,
      L27, L35, L49 and L42-L44 (12-15, steps <= 2.5 mV). The first stage's step overshoot at
      ff rose with the scale (units 8, 11, 15: 34, 55, 73 % against 18, 20, 35 %).
    - Kick MIM: the one matched to the Cgd on Y (side 1.6 um in unit 5 to 2.5 um in unit 15)
      over-compensated (item 45); the kit's minimum side, 1.14 um, is 0.46 (unit 15) to 0.71
      (unit 5) of the matched side. Units 1-2 keep 2 um (unit 1 falling at ss 1.96 ns with
      1.14 um against 1.45 ns with 2 um) with a 2 um TRIM mux; they settle within 7 ns of a
      code change at ss, tt and ff.
    - G2 1.8/0.9 um in units 1-2 (unit 1 falling 1.73 -> 1.57 ns) and 1.2/0.6 um in units
      14-15. Unit 1's G1 2/2 um: 1.57 -> 1.48 ns at 2/1.5 um with the first-cut legs; with the
      legs of item 44 1.52 ns at 2/1.5 and 1.48 ns at 2/2 um (MIM 2.4 um, G2 2.4/1.2 um and a
      1 um TRIM mux each gave 1.51-1.52 ns). Item 61 replaced these first and second stages.
    - Units 1-11: PMOS in L, N, H = 1, 3, 4 x wp (wc1 = 2 wp, wc2 = wp), for units 1-4 1, 2,
      4 x wp (with N higher they froze in L's steep first codes at ss); units 1-4 then moved
      0.109, 0.03, 0.104 and 0.118 um of wp into wc1 (item 51). Long devices 2 um (N, L; 1.2 um
      in unit 1, for reach at sf) and 12 um (H) in units 1-4, 2 um / s and 12 um / s in units
      5-11.
    - Units 12-15: TIQ NMOS 0.15/8 um (the PMOS, near weak inversion at ss, stays <= 22 um in
      H); wp raised x2.3, 1.8, 1.5, 1.3 (units 12-15) over the first cut, then x1.3 after the
      current scale, so that at ff they freeze near L40 (L steps <= 2.5 mV) instead of L16-L34
      (3-5 mV). Long devices 6 and 40 um.
    - N placed so that at fs units 5-15 freeze past N's first ~20 codes; units 1-4 freeze at
      N08-N11 there. ADC mux 8/12 um in units 1-5, 8/16 in 6-10, 12/24 in 11-15 (X of units
      11-15 lagged VH by up to 35 mV at 0.48 V at ss behind 4/12 um).

73. **Units 1-4's ranges were placed on sample 0 only** (trim_converges; CI run 3, ss 1.26 V
    sample 2: unit 1 on L63, 1.5 mV above its tap; item 72). Study: each unit alone, 30 copies
    with the kit's mismatch at each corner (`TAG=new tclsh benches/unit_study/ranges.tcl CORNER
    30 1 2 3 4`, schematic, outside CI). Margins in mV, mean - 3 sigma, before -> after:

    | corner | margin | unit 1 | unit 2 | unit 3 | unit 4 |
    |---|---|---|---|---|---|
    | tt 1.20 V | N0 - H63 | 5.4 -> 21.3 | - | 4.0 -> 26.8 | 5.2 -> 29.8 |
    | tt 1.20 V | N4 - H63 | -6.7 -> 10.1 | - | -8.1 -> 14.6 | -8.0 -> 16.4 |
    | ff 1.26 V | N0 - H63 | -3.9 -> 21.0 | -7.8 -> 19.7 | -8.7 -> 27.0 | -8.9 -> 28.0 |
    | ff 1.26 V | N4 - H63 | -22.6 -> 4.1 | -23.1 -> 4.3 | -25.1 -> 9.7 | -26.1 -> 9.7 |
    | ss 1.26 V | tap - L63 | -4.5 -> 7.7 | -3.8 -> 8.6 | 2.8 -> 3.4 | 5.4 -> 6.4 |
    | ss 1.26 V | L4 - N63 | -0.3 -> 8.2 | - | - | - |
    | ss 1.26 V | N4 - H63 | -6.3 -> 5.1 | -7.7 -> 5.2 | -6.4 -> 7.1 | -5.0 -> 10.2 |
    | fs 1.14 V | H0 - tap | -2.0 -> 6.4 | 0.1 -> 8.3 | 12.2 (same) | 22.3 (same) |
    | fs 1.14 V | N4 - H63 | -5.2 -> 12.4 | -7.2 -> 11.1 | -7.7 -> 16.8 | -7.9 -> 18.0 |
    | ss 1.14 V | N0 - H63 | 0.4 -> 8.9 | -3.6 -> 5.5 | -0.1 -> 6.6 | 2.9 -> 11.1 |
    | ss 1.14 V | L4 - N63 | -1.8 -> 5.9 | -0.3 -> 7.7 | 0.3 -> 0.6 | 6.2 -> 6.6 |
    | sf 1.26 V | N4 - H63 | -10.0 -> 7.4 | -10.7 -> 8.0 | -10.8 -> 11.3 | - |

    A dash is a figure not printed in the study's summary. Fix (cells/tiq_bank.sp): units 1-2
    H legs 0.72 -> 0.95 um and 1 -> 1.3 um, fine devices 0.15 -> 0.3 um; the H long devices
    12 -> 4 um (units 1-2) and 5 um (units 3-4). sf 1.26 V tap - L63 after: 16.2, 12.8, 10.2,
    10.1 mV. Trim bench at ss 1.26 V, samples 1-3 (`signoff sim signoff/saltiq.toml trim
    --corner ss --samples 3 --at vdd=1.26`): no range-end hit; sample 2's unit 1 ends on L41,
    494.79 mV against its tap 495.01 mV (L63, 496.51 mV before); err_max_lsb 0.098-0.148.
    Trim bench at every corner and supply, six samples (`signoff sim signoff/saltiq.toml trim
    --samples 6`, 90 runs, commit b4f6b43): no range-end hit. threshold_error's worst moved
    from 0.436 to 0.581 LSB: tt 1.26 V sample 5, unit 3 on N32 under an 8.6 mV gap at the
    N31->N32 carry (<= 0.381 LSB in that case before). Unit 3's always-on long devices are
    now 5 um, so they weigh more in each fine leg; that this raises the carry's mismatch is
    the likely reading, not separated by a run. ff got better (worst 0.316 -> 0.288 LSB).
    The carries stay open (item 49; the redundant bank, RC3).

74. **Item 73's ranges slowed units 1, 3 and 4 at ss** (comparator_delay; CI run 4, `.ci/run`
    on a clean clone of commit b9c9375: 1.499 ns against 1.5, unit 1 falling; 1.29 ns in CI run
    3). The delay bench at ss 1.14 V 0 C, sample 0, on copies of this bank with one of item
    73's changes undone (`signoff sim signoff/saltiq.toml delay --corner ss`, schematic,
    outside CI); tpd in ns, falling:

    | bank | unit 1 (its code) | unit 3 | unit 4 |
    |---|---|---|---|
    | before item 73 | 1.291 (N48) | 1.226 | 1.194 |
    | units 1-2's wider H legs and fine devices only (ldh 12 um) | 1.458 (N31) | 1.238 | 1.204 |
    | shorter H long devices only (units 1-2 wc2, wf as before) | 1.325 (N48) | 1.319 | 1.295 |
    | item 73 (this bank) | 1.499 (N31) | 1.333 | 1.307 |

    Causes: unit 1's 0.3 um fine devices (+0.17 ns; they double the fine input devices' width
    on X and Y, the TIQ's input and output, and move its code N48 -> N31; which weighs more was
    not separated); the 4-5 um H long devices (+0.04 ns in unit 1, +0.09-0.11 ns in units 3-4).
    The rising edges and units 8 and 15 moved by <= 0.12 ns and stay <= 0.99 ns. Not mended
    here: the two changes bought the ranges' reach and overlap that trim_converges needs (item
    73). The speed with margin is RC2's (unit_delay_budget); a narrower fine device with
    a coarse leg of its own for unit 1's reach is the next attempt.

91. **comparator_delay misses at ss with the top's load on T_k** (delay bench at ss 1.14 V 0 C,
    sample 0, schematic). The bench loaded T1..T15 with the encoder's D pins alone; the top
    also puts its 5 fF wire estimate (CWQ1..CWQ15) on each. With it unit 1 falls in 1.551 ns
    (1.499 ns without), units 3 and 4 in 1.385 and 1.354 ns, the others within 0.95 ns. The
    extracted pairs that the row names are not drawn, and the schematic already misses. Fix in
    the bench only: it loads T_k as the top does. The row stands in signoff/pending, and so does
    the planted fault mux_pmos_gate, which can catch nothing while the row fails without it.
    The delay itself is not mended (unit_delay_budget, RC2).

92. **The fine sweep's first steps exceed the specification's 0.2 LSB (3 mV)** (trim bench's full
    step table, `make steps` at tt 1.20 V, sample 0, DC in TRIM connection, schematic; the ff
    1.26 V table was not run to its end). Thresholds step most at the first codes of a range:

    | units | H, FINE 0->1 (mV) | N, FINE 0->1 (mV) | L, FINE 0->1 (mV) | codes a range over 3 mV (N, L) |
    |---|---|---|---|---|
    | 1-11 | 1.0 to 2.2 | 4.4 to 6.8 | 4.5 to 8.6 | 6 to 17 |
    | 12-15 | 8.1 to 9.3 | 34.1 to 38.0 | 37.2 to 40.6 | 17 to 21 |

    Largest 40.6 mV (unit 15, L FINE 0->1). Cause: a unit's threshold moves with the log of the
    strength that the fine legs add beside MN, so the first codes of a range step most
    (cells/tiq_unit.sp, head); units 12-15 step several LSB. The search
    freezes well inside a range (the trim bench's local steps are at most 2.2 mV at tt),
    so threshold_error does not see these steps. Not mended: the ranges' overlap and reach
    (items 27, 36, 73) rest on these legs, and no attempt is recorded yet. Open
    (signoff/pending, trim_step_table).

## encoder, outdrv, trim_ctrl and its d_cosim glue

9. **The controller stepped twice a clock in d_cosim.** Cause: the adc_bridge had an unknown band
   (0.4 / 0.6 vddd), so CLK passed 0 -> x -> 1 and Icarus saw two rising edges. Fix: a single
   threshold, in_low = in_high = vddd/2.
10. **Controller outputs 1 ns late**: d_cosim's output delay defaults to 1 ns. Fix: delay = 10 ps.
11. **Icarus's $isunknown on a 123-bit concatenation returned true with every bit known** (the
    installed Icarus 13). The controller bench checks bit by bit instead.
30. **Q read through an ideal 200 ps bridge delay** (R4). The controller's clock (through the clock
    gate) lags the encoder's register clock, and the bridge delay, not the design, kept q from
    being read one code early. Fix: q retimed inside trim_ctrl on the falling edge of its clock
    (half a cycle of setup and hold margin; rtl/trim_ctrl.sdc); bridges and d_cosim at 1 ps.
31. **Search stuck at H FINE 0..7 with the trim lines driven straight from the bridges** (ramp,
    tt, 49 minutes; whole-circuit cut of 250 ns). Cause: the dac_bridges are referenced to the
    bench's ground, so the gate charge of 90 fine lines switching in 30 ps returned through the
    VSS bond wire: VSS bounced +/-0.65 V at every carry into bit 3, RST_B dipped to 0.55 V and the
    controller reset every 8 codes. Fix: one kit inverter per line on VDDA next to the bank (the
    controller's output stage; d_cosim gives the complements): VSS within +/-0.2 V, counting
    through (the 120 buf_1 of the first cut had done this at twice the device count).

37. **The search's lag (RV2): a walk of one code a clock decides on reads that have had one
    clock to settle** (item 33). Fix: rtl/trim_ctrl.sv in two passes. The walk steps 4 codes a
    clock and only brackets: a unit arms on two consecutive walk reads of 1 within one range.
    Then every unit bisects its window (31 codes below the arming code, not below its range's
    first code) in 5 probes of 6 clocks, each decided on two reads taken after 4 and 5 clocks.
    The trim bench re-reads the probes with the controller's timing and rebuilds a path where a
    clocked decision differs. Search: ~80 clocks at tt (TRIM_DONE at 309 ns against 469 ns for
    the one-code walk), at most 88 (one-code walk: up to 194). Controller bench: a comparator that needs 3 clocks
    under 4 mV of overdrive ends every unit on its code; the one-code walk ends 4 codes late
    there (case D). Sample 0, landed bank, schematic:

    | run | tt | ss | ff | sf | fs |
    |---|---|---|---|---|---|
    | trim: clocked err_max_lsb | 0.05 | 1.417 (R2) | 0.15 at 1.26 V | 0.183 at 1.14 V | 0.15; 0.183 at 1.26 V |
    | ramp: function errors, DNL (LSB) | 0, 0.1875 | 1 (R2), 0.4375 | 0, 0.25 | 0, 0.125 | 0, 0.5 |
    | ramp: TRIM_DONE (ns from the start) | 309 | 261 | 392 | 333 | 297 |

    At ff unit 8 ends on N62 (the one-code walk ended it on N63, item 33). Clocked and DC codes
    are within 1 to 2 codes, on either side: a unit that read 1 at the probe above may still
    read 1 a code lower after 5 clocks. In the whole circuit the fs ramp's codes match the trim
    bench's (units 7, 8: H60, N08 against H60, N07), yet code 7 reads +0.5 LSB against the
    +0.15 LSB the trim bench's thresholds give: the rest is the landed bank's dynamic error
    (R1).
    CI on commit 2b328c3, six samples: threshold_error met at every corner and supply but ss
    1.14 V (R2) and tt 1.26 V (0.283 LSB: units 14, 15 one code past their DC code on 3.7 mV
    steps high in N); CI's wall time 3110 s against 6121 s with the one-code walk.
38. **The 4-code walk skipped a range's last codes** (delay bench at ss, first cut of item 37):
    unit 1 ended on N FINE 0 (a fail) where the one-code walk froze it on H62: a pair of walk
    reads spans 4 codes, and the next range starts above the tap. Fix: the walk stays 4 clocks
    on each range's last code (63, 127, 191); unit 1 ends on H62 again.
41. **A lagging read paired across a range's end** (ramp, first cut of item 37, no dwell, sample
    0): ff DNL 0.75 LSB (unit 7 on L03, unit 8 on L19; the trim bench puts them on N58 and N62),
    sf 0.625 LSB (units 2-4 on L03). A unit whose read of N63 lagged by a clock read 1 on the next
    walk code, L03, where the threshold had stepped back up above its tap; that pair armed it
    with L03 as the window's top, which the bisection never re-reads. Fix: pairs only within a
    range, and the dwell of item 38.
42. **Probes approached from the window's floor lag** (trim bench, sample 0, a study): one clock
    on the floor before each probe, so that a stale output can only read 0, put the landed
    bank's clocked codes 3 to 5 codes late (tt 0.283, ff 1.26 V 0.417 LSB): its units need more
    than 4 clocks to resolve a small overdrive from a far 0. Not kept; the probes follow each
    other (item 37).

55. **Half the whole circuit's devices are the kit-cell encoder and outdrv** (ci_time; item 39).
    950 of 1,965 MOS are kit cells: 19 sg13g2_dfrbpq_1 of 32 MOS and 50 logic cells. A
    hand-written encoder and outdrv with the same ports and function (TSPC registers of 11 MOS,
    13 with outdrv's reset; mirror majority gates; transmission-gate muxes in the same binary
    search; 435 MOS) was built and measured on a branch, sample 0, against commit 824c81a run at
    the same time:

    | figure | kit cells | hand-written |
    |---|---|---|
    | MOS: encoder / outdrv / whole circuit | 806 / 144 / 1,965 | 367 / 68 / 1,450 |
    | encoder.errors at tt, ss, ff, sf, fs | 0 at each | 0 at each |
    | encoder.tcq_b_ns at tt, ss, ff, sf, fs | 0.76, 1.05, 0.56, 0.72, 0.79 | 0.62, 0.89, 0.44, 0.61, 0.62 |
    | delay at ss: tpd_max_ns, kick_mv | 1.48, 9.94 | 1.4837, 9.94 |
    | ramp tt: function_errors, missing_codes, dnl_max_lsb | 0, 0, 0.125 | 0, 0, 0.1875 |
    | ramp ss: the same | 0, 0, 0.375 | 0, 0, 0.3125 |
    | ramp wall time at tt / ss (the two run together) | 32.4 / 32.8 min | 22.8 / 23.8 min |

    Register hold time under 13 ps (ss) and 28 ps (ff) against >= 85 ps before the T/H clock
    moves VH. The registers are dynamic and need CLK_REG running (it is never gated); the
    lowest clock rate and the power were not measured. Not landed: the architecture's encoder
    row names kit cells only, so the change waits for the architecture's owner. Open
    (signoff/pending, ci_time).

70. **The slow ramp spent a sixth of its time in the encoder's gates** (ci_time, RC6). The ramp
    bench now runs the top as saltiq_logicsim: the 15 registers, outdrv and everything analog
    on transistors, the 55 bubble-correction and thermometer-to-binary gates as the kit's
    Verilog cell models (cells/encoder_cosim.inc and the Verilog, both from
    scripts/gen_encoder_cosim.tcl). ngspice runs one Icarus image a process (a second
    ivlng instance stops with "This VVP simulation has already run"), so the gates share the
    controller's d_cosim (logic_cosim). Each register output carries the gates' input pins as
    3 fF a pin; the gates' outputs reach outdrv through kit buf_1 cells. ramp500, the sine run
    and the encoder bench keep every cell on transistors (the kit models have zero delay).
    Ramp at tt, sample 0, the two runs side by side with five other runs on the machine:

    | figure | kit cells | gates in d_cosim |
    |---|---|---|
    | function_errors, missing_codes, dnl_max_lsb | 0, 0, 0.0625 | 0, 0, 0.0625 |
    | TRIM_DONE, trim codes of the 15 units | 312.54 ns | the same |
    | codes on D0..D3, 8,801 record points | - | none differs |
    | wall time | 1835 s | 1524 s |

    The Icarus bench tb/encoder_logic_tb.sv drives the generated view with all 16 thermometer
    codes and every lone bubble (256 cases, each within 1 LSB); a swapped mux input in the
    view fails 24 of them.
    Withdrawn in item 75: the shared d_cosim lost an input edge to trim_ctrl.

75. **tt sample 1's failed search was a lost d_cosim input, not the bank** (function,
    missing_codes, dnl; CI run 3 and the ranges branch, ramp at tt sample 1). The run, copied
    and cut at 420 ns with unit 3's nodes, Q1-Q4 and CLK_CTL saved, and trim_ctrl's state
    written to a file by a debug copy of the Icarus image (schematic):

    | time (ns) | unit 3's code | T3, Q3 | q[2] inside trim_ctrl |
    |---|---|---|---|
    | 157-193 | walk N23, N27, N31; armed at N27 | 1, 1 | 1 |
    | 196.4 | first probe N13 | T3 falls to 0 | - |
    | 200.56 | N13 | Q3 falls to 0 on CLK_REG | stays 1 |
    | 204-313 | probes N6, N3, N1, N0 | 0, 0 | 1 at every read |

    Q1-Q15 all fall at that edge; in trim_ctrl only q[2] stays 1, so every probe reads 1 and
    unit 3 ends on N FINE 0 (TRIM_FAIL). Cause: the encoder's gates shared trim_ctrl's d_cosim
    (item 70), so the first Q edge of a clock changes that instance's outputs; d_cosim then
    shortens SPICE's step and drops the input events queued behind it as "an alternate future"
    (ngspice's d_cosim code model), and this one did not come back. The same folder with the
    all-transistor top (trim_ctrl alone in d_cosim) ends unit 3 on N20 and every other unit on
    the same code, at the same time (316.69 ns). item 72's reading (an H-N gap in this draw) was
    wrong: unit 3 read 0 through H and 1 from N23. Fix: the ramp bench runs the saltiq top
    (encoder on transistors, trim_ctrl alone in d_cosim, whose outputs change only on its clock,
    >= 150 ps from any Q edge); saltiq_logicsim, its generator and Icarus bench are removed. The
    ramp pays the 20 % of item 70 back (ci_time). Ramps on commit b4f6b43 (bank of item 73,
    `signoff sim signoff/saltiq.toml ramp --corner C --samples 2`, schematic, six runs at once):

    | corner | function_errors | missing_codes | dnl_max_lsb | wall time a run |
    |---|---|---|---|---|
    | tt, samples 0 / 1 / 2 | 0 / 0 / 0 | 0 / 0 / 0 | 0.125 / 0.125 / 0.25 | 1843-1847 s |
    | sf, samples 0 / 1 / 2 | 0 / 0 / 0 | 0 / 0 / 0 | 0.125 / 0.1875 / 0.1875 | 1945-1953 s |

    sf sample 1's step down (item 89) did not come back on this design; the encoder on
    transistors and units 1-4 changed together, so which one moved it was not separated.

## The whole circuit

12. **Comparators far too slow** (benches/delay.sp at tt, `signoff sim ... delay --corner tt
    --samples 0`): 1 LSB past the untrimmed threshold after a full-scale step, unit 1 resolves in
    1.7 ns (rising) and 4.6 ns (falling), unit 8 in 5.9 and 19.9 ns, unit 15 rising not within
    25 ns, against 1.5 ns at ss. Unit 8 alone on an ideal input (a build-only deck) takes 3.5 ns:
    its TIQ output moves ~0.3 V in 3 ns at 15 mV of overdrive. Cause: low TIQ transconductance:
    the fine string puts ~21 kohm (units 8-15, r0 = 680 ohm, FINE 32) in the NMOS source and the
    PMOS is 0.4 um wide; then in hold every slow unit that flips late pulls the shared hold node
    through its Miller capacitance, which holds the last units back further. Fix: the comparator
    rework (items 23-29); the delay bench keeps its timing (from the step's 50% point on VH).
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
32. **The comparator candidate (item 23) does not fit CI's time, so it is not the product's yet.**
    With it, the trim bench takes 5.4 minutes a run at ss 1.14 V (eight runs on 8 cores; 0.75
    minutes with the landed bank) and CI runs the trim bench 90 times; a whole-circuit run
    simulates ~30 ns a minute (power deck at tt: 830 ns in 27 minutes), so a ramp run takes
    ~60 minutes at tt and ~70 at ff, and CI has 13 of them. Estimate ~1,000 core-minutes,
    over CI's 120 minutes on 8 cores. Causes: in the trim bench, each fine leg's inner nodes
    float (leakage only) while its bit switch is off, and every code change re-solves them
    (~185 Newton iterations a code against ~4 for a step of the input; 142 s of the 163 s of run
    A at ss); in the whole circuit, the device count (item 39). Tried for the trim bench's DC
    sweep: without `noopiter`, and with itl2 = 400 (with and without gminsteps = 3): 5.0 to 5.5
    minutes each, no gain; rshunt = 1e9: 17 s, but 36 of 2,880 reads move (units up to 4 codes
    apart: 1 nA on a floating node is as large as a top unit's current at ss), 1e11 and 1e12 as
    slow as none; smooth code lines: 77 s. A locator (the shunted sweep) plus exact reads in a
    window of codes around each unit gave the same figures at ss in 41 s for run A (a study on a
    copy, for the one-code walk; not landed: the search changed, item 37). Fix for the trim
    bench: the leg's switch between its input device and long devices (item 44) and the MIM
    (item 45): 90 to 130 s a run at sample 0, ~2.2 minutes on average in CI run 1. The
    whole circuit's cost stays open (signoff/pending, ci_time).
33. **The clocked trim read misses threshold_error** (trim bench with the clocked re-read, R3).
    Read once a clock at the register edge, as the controller reads, units freeze 1 to 7 codes
    after their DC freeze code: landed bank at ff 1.26 V 0.317 LSB (unit 8 on N63, a 3.6 mV
    step), candidate at ss 1.14 V 1.758 LSB (unit 7 not frozen in the re-read's window). Cause:
    the search's lag (RV2) plus fine steps over 2.5 mV. Fix: the controller's two passes
    (item 37).
34. **The fixed 900 ns wait before the ramp cost ~430 ns a run at tt.** Fix: the ramp and the
    power sine start on TRIM_DONE (a bench timer gated by it), `stop when` ends the ramp run three
    clocks after its last sample, and the post finds the sample instants in the record.
35. **Breakpoints in place of the 50 ps step limit were slower** (a copy of the ramp run, 600 ns at
    tt): breakpoints 100 to 400 ps after each clock edge and no limit took over 16 minutes against
    15:20 with the limit; each breakpoint restarts the step small at first order.
39. **A whole-circuit run can't reach the 10-minute budget by simulator settings** (R6, RV5).
    Cuts of the ramp run to 600 ns at tt, five runs at once (`build/`, not committed):

    | bank | step limit | result | time |
    |---|---|---|---|
    | landed | 50 ps (CI) | ran | 558 s |
    | landed | 75 ps | ran | 581 s |
    | landed | 100 ps | ran | 515 s |
    | candidate | 50 ps | ran | 755 s |
    | candidate | 75 ps | ran | not timed (machine shared) |
    | candidate | 100 ps | stopped at 516 ns, timestep too small | - |
    | candidate | none | stopped at 189 ns, timestep too small | - |
    | candidate | 200 ps, reltol 1e-3 | stopped, timestep too small | - |

    Cause: the per-step cost. 1,665 MOS devices (encoder 806 of kit cells, trim-line inverters
    242, landed bank 390; the candidate's bank 690), ~3.3 Newton iterations a step, ~40 ps a step,
    device evaluation ~90 % of the time: ~0.9 s a simulated ns with five runs at once, and a ramp
    run simulates the search plus 304 clocks. With items 18, 34 and 35 these are the attempts on
    record. What is left is the simulated length: the search (item 37: ~75 clocks at tt in place
    of 117, at most 88 in place of 192) and the ramp's 304 clocks. Open (signoff/pending, ci_time).

65. **The delay bench's kick was one figure, and its codes were set in two copies of one loop**
    (RC5, RC7). The deck now sets the trimmed codes once, as parameters that outlive its
    resets, and times the units of one list. Each step run has a twin run with VIN at the
    step's final level throughout: the twin's kick is th_boot's turn-off (kick_switch_mv), the
    step run less its twin is the bank's part (kick_bank_mv). A first cut that changed VIN with
    `alter @vin[pwl]` and dropped the `.ic` on VH read unit 15 falling at 4.93 ns at ss: rshunt
    on the bank's many nodes pulls VH 75 to 80 mV below VIN through RVHD at DC, so the units
    started on the wrong side of the step. The `.ic` stays. The landed bank, sample 0, units 1,
    8 and 15:

    | figure | ss | tt |
    |---|---|---|
    | tpd_max_ns | 1.483 (unit 1 falling, as CI run 1) | 0.958 (unit 1 falling) |
    | kick_mv | 9.94 (unit 15 rising) | 9.67 (unit 15 rising) |
    | kick_switch_mv | 5.29 (unit 8 falling) | 3.71 |
    | kick_bank_mv | 6.82 (unit 15 rising); <= 0.91 on the other five steps | 6.14 (unit 15 rising) |

    The bank's kick comes from rising steps to the top of full scale: units 11-14 are still
    flipping when the switch opens. The twins are six more 6.5 ns transients: the deck took
    ~6 minutes at ss and at tt here (six to eight runs on the machine), against 4.0 minutes in
    CI run 1 and the 5 minutes of the bench table.

66. **The neutralising MIM at full value slowed unit 1, and a switch in series with it moved
    the kick to other steps** (RC5, RV4; delay bench at ss, sample 0). Attempts, each on the
    whole bank:

    | kick MIM | tpd_max_ns | kick_mv | kick_switch_mv | kick_bank_mv (worst step) |
    |---|---|---|---|---|
    | landed: XCN G1 to X, 2 um in units 1-2, 1.14 um elsewhere | 1.483 | 9.94 | 5.29 | 6.82 (15 rising) |
    | A: XCN behind a 1 um transmission gate on X, parked on VSS in TRIM; side matched to Y's Cgd (1.65-2.5 um), 2 um in units 1-2 | 1.568 | 7.22 | 5.88 | 2.34 (15 rising) |
    | B: as A, 2.5 um in units 1-2, 1.14 um in 3-10, 2-3 um in 11-15 | 1.607 | 8.60 | 5.81 | 3.15 (8 rising) |
    | D: as B with 1.14 um in units 1-2 and 2.2-3.2 um in 11-15, gate on G1's side | 1.589 | 7.28 | 5.37 | 2.73 (8 rising) |
    | E1: XCN direct as landed, plus XCS behind a 1 um gate (1.14 um in units 1-10, 1.6-2.6 um in 11-15) | 1.506 | 6.39 | 5.62 | 1.72 (15 rising) |
    | E2: as E1 with a 0.3 um gate in units 1-10 and XCS 1.6-3 um in 11-15 | 1.486 | 7.19 | 5.64 | 2.12 (8 falling) |
    | F: as E1 with a 0.3 um gate in units 1-2 | 1.497 | 6.43 | 5.62 | 1.74 (15 rising) |

    A gate in series with the whole MIM costs unit 1's falling decision ~0.1 ns, whichever side
    it is on, and a weak gate delays the returned charge so that the steps to mid-scale kick
    more (E2). F meets comparator_delay but is 14 ps slower than the landed bank at ss (tt:
    0.914 against 0.958 ns), and the bank's kick is still over 1.5 mV: 1.74 mV at ss and
    4.52 mV at tt (unit 15 rising; landed 6.14; the cause at tt is not analysed). Open
    (signoff/pending, kick_in_hold). The turn-off of th_boot (up to 5.6 mV) is now the larger
    part and belongs to th_boot. In TRIM connection F sees XCN as landed and XCS parked: the
    trim bench, sample 0, reads the same figures on F and on the landed bank (ss 1.14 V
    err_max_lsb 0.1173, ff 1.26 V 0.2167, no range-end hit, clocked lag at most 1 code).
    The stab bench runs in ADC connection, and there F makes first_stage_overshoot worse: ff
    58.47 % (unit 12 falling; units 12-15 52-59 %) against 49.57 % on the landed bank. With
    comparator_delay 14 ps slower, ss's SNDR estimate lower (item 67) and this row worse, F is
    a trade, not a fix, and the bank keeps the landed MIM.

67. **The function at speed, as an SNDR estimate** (RC1, R8). The power bench's post now prints
    sndr_est_db: the 64 held samples' power about their mean over the mean square of
    (code + 0.5) LSB + VREFN - held, and the same on ideal codes for reference. Project row
    sndr_speed (>= 22.8 dB) and code_errors_speed both run at tt and ss. Power bench, sample 0:

    | figure | tt, landed | ss, landed | tt, F | ss, F |
    |---|---|---|---|---|
    | code_errors (off by more than 1) | 0 | 3 (held 644.6 mV read 12, ideal 10) | 0 | 5 |
    | sndr_est_db | 22.20 | 18.81 | 23.73 | 18.48 |
    | the same held samples on ideal codes (dB) | 25.44 | 25.56 | 24.73 | 25.17 |
    | total_mw | 1.951 | 1.041 | 1.955 | 1.053 |

    With F, tt meets both rows and ss misses both: the ADC-only MIMs load G1 of units 11-15,
    whose rising decisions at ss take 0.96 ns against 0.88 ns, and ss is limited by the
    decision window (RC1) more than by the kick. Open (code_errors_speed, sndr_speed at ss).

72. **CI run 3 missed function, missing_codes and trim_converges, met in CI run 2** (`.ci/run`
    on a clean clone of commit 83f8cc1). Three runs of the 101:

    | run | figure | cause |
    |---|---|---|
    | ramp, tt sample 1 | TRIM_FAIL, codes 1 and 8 missing, DNL 1.00 LSB | unit 3 froze on N FINE 0 (the cause is item 75: a lost d_cosim input, not an H-N gap) |
    | ramp, sf sample 1 | one step down (a single sample reads 12 between readings of 13) | unit 13 decides from th_boot's track-start dip every cycle (item 89); not seen on the design of item 75 |
    | trim, ss 1.26 V sample 2 | unit 1 on L63, 1.5 mV above its tap | unit 1's first stage of item 61 (shunt 80 -> 40 um, larger G2) lifts its L range; item 51 left 11 mV of margin at sample 0 only |

    The 35 % clock's and2 and rppd-MIM stand ahead of the bank in the netlist, so with the same
    seed every ramp sample is a new mismatch draw. Ramps cut to 16 samples after the search, tt
    samples 1 and 2: the bank of commit 4b2428c with the new clock fails sample 1 the same way
    (unit 3 on N FINE 0), and this stop's bank with the old clock passes it (unit 3 on N25).
    The H-N overlap of units 1-4 was sized on sample 0 (item 51), so it is the bank's margin
    that this draw finds, not the clock. None is mended in this stop; the three rows stand in
    signoff/pending with these figures. Later runs: tt sample 1 is a lost d_cosim input (item
    75), which the clock's timing exposes; trim_converges is item 73.

89. **The step down of the sf ramp is unit 13 deciding from the track-start dip** (function, CI
    run 3, sf sample 1, reproduced on commit cafb910: a copy of the run folder with VH, VSS and
    unit 13's nodes saved, run to 1380 ns, schematic). Unit 13 is trimmed on N FINE 50:

    | sampling edge (ns) | VH - VSS 0.3 ns into hold (mV) | T13 at the register edge (V) | register |
    |---|---|---|---|
    | 1325.66 to 1333.66 | 663.89, 664.85, 665.82 | 0.00 to 0.08 | 0 |
    | 1337.66 | 666.77 | 1.01 | 1 |
    | 1341.66 | 666.15 | 0.77, still rising | 0 |
    | 1345.66 | 668.76 | 1.20 | 1 |
    | 1349.66 to 1369.66 | 669.50 to 674.25 | 1.20 | 1 |

    T13 falls to 0 V in every track: the dip of item 81 takes VH ~50 mV down at
    each track start, so near its threshold the unit decides from far below it every cycle,
    and under ~1 mV of overdrive it does not come back within the window. The sample after the
    first 1 sits 1.6 mV below the ramp's trend (0.96 mV a sample), and it is missed. In that
    track unit 13 falls from 1 for the first time and Q13 rises; which of the two moves the
    sample was not separated. VSS moves by +-14 mV in each track and by 0.3-0.6 mV between
    sampling instants (cause not analysed). Not mended: the track-start dip (items 81, 83-85).
    On the design of item 75 (bank of item 73, the encoder on transistors) the sf ramps,
    samples 0-2, read no step down; the dip is unchanged, so the margin is not known.

90. **After the search at ff the thresholds stood up to 14 mV above their taps: every TRIM-mode
    read was taken on a rippling VDDA** (dnl; ff, input held at 0.6 V through the search, one
    draw read DNL -0.63 LSB with unit 7 11.7 mV above its tap). Copies of the ramp deck at ff
    on the board of benches/adc_env.inc, called directly in `build/exp` (not committed): the
    search, then CLK held high and VIN ramped at 0.4 mV/ns, each unit's DC threshold where T_k
    crosses mid-rail, and the DNL those thresholds give (schematic):

    | case | seeds (reltol) | threshold - L(k), units 1-15 (mV) | largest (LSB) | DNL (LSB) |
    |---|---|---|---|---|
    | 10 pF on VDDA, input 0.6 V in the search | 1-6 (1e-3), 7-12 (5e-3) | -2.1 to +14.2; unit 7 +7.2 to +12.1 in every draw | 0.69-0.95 | 0.22-0.61 |
    | the old board (20 ns supply ramp, reset at 61 ns, 50 ps edges), input 0.45 V | 1 (5e-3) | the same codes | 0.89 | 0.47 |
    | the same, supplies without the 1 nH and 0.5 ohm | 1 (1e-3) | -2.8 to -0.6 | 0.19 | 0.10 |
    | 40 pF on VDDA, 40 pF behind 6 ohm | 1, 12 (1e-3) | -5.1 to +0.8 | 0.34, 0.32 | 0.29, 0.19 |

    Cause: VDDA - VSS carried ~30 mV peak to peak all through the clocked search, mostly the
    clock's 2nd and 3rd harmonics (4.7 and 5.6 mV at 500 and 750 MHz; 0.6 and 1.4 mV with VSS's
    wire removed; 2.1 and 3.3 mV with th_boot's clock stopped, so the T/H and the return of its
    charge through VSS drive about half). In TRIM connection each unit sits at its trip point
    with X behind the 0.3 um TRIM mux, and its threshold follows VDDA - VSS: near the freeze T7
    toggled twice a clock and X swung by up to 10 mV, so the register read the ripple's phase.
    With the clock stopped, TRIM and ADC connection give the same thresholds within 0.5 mV; with
    the clock running in ADC connection the spread stays, under an offset of 7 to 12 mV, so the
    search's error went into DNL. The input's level in the search changed no code. The reported
    draw is not this netlist's seed 1 (the mismatch draws follow the instance order); the ramp's
    own samples 1 and 2 read 0.3125-0.375 LSB at ff in CI run 4, and seed 12 reproduces the case
    (0.61 LSB at code 7 at reltol 5e-3, unit 7 +10.5 mV, unit 8 +1.6 mV; 0.49 LSB at 1e-3).
    Fix: 40 pF of MIM on VDDA and a 40 pF damper behind ~6 ohm (R ~ sqrt(2 nH / 40 pF)),
    cells/saltiq.sp: 2.1 and 1.7 mV at 500 and 750 MHz, still over the architecture's 1.5 mV at
    500 MHz. Not kept: a 2 or 4 um TRIM mux in units 3-15 (X held harder in TRIM connection)
    moved units 5-10 3.5 to 9 mV nearer their taps, unit 11 3.9 mV further and units 12-15 not
    at all (DNL 0.25, largest error 0.84 LSB, seed 1), and the delay bench read 1.516 ns at ss
    (2 um). The ramp bench now runs on this board with the input at 0.6 V through the search, and
    the project row dnl_ff_mid_search holds its ff runs to 0.6 LSB; its samples 1 and 2 are not the
    draw that reproduced the case (seed 12) and were not run on this board before the fix, so the
    row guards the fix and has not shown the fault. Runs on this design (`signoff sim
    signoff/saltiq.toml ramp --corner ff --samples 2`, `power --corner tt,ss`, `make sim`;
    schematic, 16 samples per LSB): ramp DNL at ff 0.125, 0.1875 and 0.125 LSB on samples 0-2 (CI
    run 4, old board: 0.3125 to 0.375), tt 0.125; power at tt 2.09 mW with sndr_est 22.83 dB and no
    code error, at ss sndr_est 18.94 dB (19.35 in CI run 4) and 2 code errors.

93. **CI did not finish within its 120 minutes** (`.ci/run` on commit ff5dd71, on the CI machine).
    Cause: the machine, not the change. Cuts of the tt ramp run to 600 ns, four at once, `rusage`
    (schematic):

    | deck | accepted steps | Newton iterations | time |
    |---|---|---|---|
    | before issue 20's board (commit 2a193e7) | 14,239 | 51,726 | 1131 s |
    | issue 20's board and decoupling | 14,286 | 50,566 | 1160 s |
    | the same, 10 pF decoupling as before | 14,266 | 52,104 | 1177 s |
    | the same, 50 ps clock edges | 14,292 | 50,363 | 1156 s |

    A whole tt ramp run took 47 to 50 minutes on either commit (CI run 4: 28 minutes), 22 ms a
    Newton iteration with one run alone or seven at once; PSP's evaluation is ~75 % of the time
    (`perf`). Not kept: a 100 or 200 ps step limit (the run stops on 'timestep too small' at 261 and
    130 ns), and 200 ps after TRIM_DONE with a lone 4.5 GHz source holding the search's steps near
    50 ps (stops at 450 ns at tt, 513 ns at ss sample 1). Fix: the ramp bench takes 8 samples per
    LSB in place of 16 (144 counted samples, 8 lead), which reads each code's width to 1/8 LSB in
    place of 1/16: the tt run in 1607 s (three runs at once), DNL 0.125 LSB (0.125 at 16 samples per
    LSB), the same trim codes. ramp500 keeps 16 samples per LSB (one run; dnl_500's limit is 0.5).
    CI run 6 (commit ee7c4db): 6802 s, ~699 core-minutes, every ramp row met (DNL at most 0.375 LSB,
    ss sample 1); the planted fault's delay run (14 minutes) starts only after every row's run.

## Crossings (outside CI, once each)

40. **Each block's shortest bench at the crossings** (landed design, sample 0, `signoff sim ...
    --corner C --at vdd=V --at vddd=V`; passives crossed on copies of the run folder with the
    header's res/cap libraries swapped, ngspice run directly; folders under `build/`, not
    committed). th_boot limits from its block budget, trim and delay from the specification.

    | bench | ss 1.14 V 0 C | ff 1.14 V 70 C | fs 1.14 V 70 C | ss, bcs res/cap | ff 1.26 V, wcs res/cap |
    |---|---|---|---|---|---|
    | th_boot: gate drive (x VDDA), bandwidth (GHz), vmax_dev (V) | 0.921, 1.064, 1.286 | 0.921, 1.323, 1.194 | 0.923, 1.084, 1.185 | 0.918, 1.277, 1.286 | 0.933, 1.162, 1.306 |
    | th_boot: pedestal, its variation (mV) | +3.32, 0.10 | -3.60, 0.27 | +2.74, 0.11 | -1.52, 0.05 | +1.21, 0.19 |
    | encoder: errors, tcq_b_ns | 0, 1.05 | 0, 0.67 | 0, 0.88 | 0, 1.05 | 0, 0.56 |
    | trim, one-code walk: err_max_lsb, range-end hits | **1.417, 5** | 0.250, 0 | 0.183, 0 | **1.717, 6** | **2.117, 0** |
    | delay: tpd_max_ns, kick_mv | 4.91 (CI) | **4.913**, **11.8** | - | - | - |

    Misses: trim at ss, and worse with bcs passives (lower rppd: every untrimmed threshold ~4 mV
    lower, unit 11 joins units 12-15 on H FINE 0): R2, the landed bank's reach, fixed by the
    candidate. Trim at ff with wcs passives: unit 8's DC freeze moved to N62 and, read once a
    clock, it ran off N into L05 (+2.117 LSB): RV2; with item 37 the same crossing reads 0.217
    LSB, unit 8 on N62 (run on a copy of that folder). Delay: R1, the landed bank, fixed by the
    candidate. th_boot at ss: the first
    track after the supply ramp has -0.44 V of gate drive (the boost capacitor starts empty),
    1.038 V from the second; no row covers it. The other crossings were not rerun with item 37.

71. **The crossings on this stop's design** (bank of items 61 and 65, clock and th_boot of items
    56-58; sample 0; a copy of signoff/saltiq.toml with four more corners, `signoff sim` on
    it, not committed). Passives follow the corner named.

    | bench | ss 1.14 V 0 C, bcs | ff 1.26 V 70 C, wcs | ff 1.14 V 70 C | fs 1.14 V 70 C |
    |---|---|---|---|---|
    | th_boot: gate drive (x VDDA), bandwidth (GHz), vmax_dev (V) | 0.910, 1.278, 1.286 | 0.922, 1.157, 1.307 | 0.907, 1.315, 1.194 | 0.917, 1.086, 1.190 |
    | th_boot: pedestal, its variation (mV); gate rise (ps) | 0.67, 0.51; 313 | 1.04, 0.94; 212 | 3.30, 0.75; 232 | 3.90, 0.54; 295 |
    | trim: err_max_lsb, range-end hits, largest local step (mV) | 0.089, 0, 2.17 | 0.187, 0, 3.97 | 0.156, 0, 4.31 | 0.196, 0, 5.98 |
    | delay: tpd_max_ns; kick, switch, bank (mV) | 1.34; 9.83, 6.80, 5.33 | 0.73; 10.22, 3.54, 6.85 | 0.73; 9.54, 3.72, 5.99 | **unresolved**; 7.05, 4.54, 2.80 |

    Miss: at fs 1.14 V 70 C unit 15's falling step (0.72 V to 1 LSB under its threshold, trimmed
    on N FINE 9) leaves its output high to the end of the 5 ns window; every other step there
    takes <= 0.73 ns. Commit 4b2428c resolved the same crossing in 0.87 ns (units 1, 8, 15), and
    this stop's bank with the delay bench's earlier clock lines (commit 147f8ee, unit 15 alone)
    in 0.58 ns. With the new clock lines (the T/H branch as CLK AND its rppd-MIM delay) it stays
    unresolved with either th_boot (this stop's or 147f8ee's), so the cause sits in the clock
    path's timing against this unit at that crossing; it is not analysed further. Not mended
    in this stop; listed (signoff/pending, delay_crossing_fs). The encoder's crossings of
    item 40 stand (the cell is unchanged). The first track after the supply ramp still has
    0.76 V of gate drive at ss with bcs passives (the boost capacitor starts empty).

81. **The fs 1.14 V 70 C delay miss is th_boot's dip at the start of track, which the new clock
    lines moved toward the step** (item 71; delay bench on a copy of signoff/saltiq.toml with
    an fs_low corner: fs, 1.14 V, 70 C, res bcs, cap wcs; `signoff sim ... delay --corner
    fs_low --samples 0`, sample 0, schematic; unit 15 falling alone, copies of the deck saving
    the clock lines, G, BB, VH and unit 15's X, Y, G1, G2 and T15). Unit 15 (trimmed threshold
    702.3 mV, N FINE 9) starts 18 mV below the input at 0.72 V. At every track start VH falls
    by ~48 mV: XCC's CLKB edge pulls VH to 0.679 V before G has risen (switch still open), and
    then VIN dips to 0.56 V as BB and XCBB charge from it through the 50 ohm. The unit trips
    in track and must come back before the step at 1.5 ns:

    | clock lines | CLK_TH rises (ns) | VH lowest (V, at ns) | VH below 702.3 mV (ns) | T15 falls (ns) | T15 at the step | tpd |
    |---|---|---|---|---|---|---|
    | earlier (buffers only) | 0.556 | 0.6726 at 0.788 | 0.52-0.95 | 0.948 | rising, 0.09 V | 0.579 ns (from a unit still recovering) |
    | landed (and2 with the rppd-MIM delay) | 0.796 | 0.6724 at 1.027 | 0.76-1.19 | 1.187 | low, 0 V | none in the window: 4.90 ns reported |

    With the landed lines the track starts 0.24 ns later, the unit falls 0.31 ns before the
    step and has not risen again when the step takes VH down, so T15 stays low from 1.19 ns
    to the end and the bench, which times the crossing after the step, finds none. The held
    decision is right; the figure is a lower bound from a crossing before the bench's window.
    The cause is the design's track-start disturbance (47-62 mV over the corners, item 83),
    which trips the top units in every track near full scale, so the mend belongs in th_boot,
    not in the bench. A compensation driver that falls only once G is up resolves the crossing
    (0.494 ns, tpd_max_ns 0.733) but costs th_boot's bandwidth and gate drive at ss (item 83);
    not landed, delay_crossing_fs stays in signoff/pending.
