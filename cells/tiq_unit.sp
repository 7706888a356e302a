* tiq_unit - one threshold-inverter (TIQ) comparator with its ADC/TRIM mux and trim bank
*
* X is the TIQ input. Mux: TRIM=1 connects TAP, TRIM=0 connects VH (the hold node).
* TIQ: MP/MN, a ratio-sized inverter whose switching threshold is the unit's code level.
* Coarse (PMOS side only): two input-gated PMOS legs, each behind its own PMOS switch driven
*   active-low by the unit's own inverters on VDDA. H: C1=C2=1, N: C1=1, L: none.
* Fine: switched NMOS source degeneration. The TIQ NMOS source S reaches VSS through a series
*   string of six rppd segments of 2^b x r0 (bit 5 at S, bit 0 at VSS), each bridged by its own
*   NMOS switch whose on-resistance is scaled with it (switch W/L ~ 2^-b: Ron_b <= 0.1 x R_b), so
*   every bit keeps its binary weight. F_b = 1 shorts segment b: less degeneration, stronger NMOS,
*   lower threshold. The threshold moves nearly linearly with the series resistance, so the steps
*   stay even (a parallel bank moves it with the log of the added width: DR2). No fine device is
*   gated by the input, so the input load does not grow with the bank.
* Gain chain: three inverters, so OUT = 1 above the threshold.
* Defaults are unit 5 of tiq_bank. Parameter lnn is the TIQ NMOS length (ln is a reserved
* function name in ngspice expressions).
.subckt tiq_unit VH TAP TRIM TRIMB C1 C2 F0 F1 F2 F3 F4 F5 OUT VDDA VSS
+ wn=1u lnn=0.5u wp=0.685u lp=0.5u wc1=0.445u wc2=1.075u lc=0.25u r0=250 ws0=32u
* --- mux: ADC side sized for Ron x C(X) <= 50 ps at 0.60 V, ss, 1.14 V, 0 C
XMA1 VH TRIMB X VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMA2 VH TRIM  X VDDA sg13_lv_pmos w=4u l=0.13u ng=2
* --- mux: TRIM side only settles DC operating points, minimum devices
XMT1 TAP TRIM  X VSS sg13_lv_nmos w=0.3u l=0.13u
XMT2 TAP TRIMB X VDDA sg13_lv_pmos w=0.3u l=0.13u
* --- TIQ inverter; L = 0.5 um for gain and matching (sigma(Vt) 3.9 mV n / 2.2 mV p at 1 um2)
XMP Y X VDDA VDDA sg13_lv_pmos w={wp} l={lp}
XMN Y X S    VSS  sg13_lv_nmos w={wn} l={lnn}
* --- coarse PMOS legs: input-gated leg + series switch (switch 2x the leg at minimum L, so the leg
*     sets the step). Leg L = 0.25 um: a ~60 mV step needs the PMOS ~1.9x (N) and ~2x again (H)
*     stronger; short legs get there with a quarter of the gate area of 0.5 um legs (input load).
XMC1 Y  X  P1 VDDA sg13_lv_pmos w={wc1} l={lc}
XSC1 P1 C1B VDDA VDDA sg13_lv_pmos w={2*wc1} l=0.13u
XMC2 Y  X  P2 VDDA sg13_lv_pmos w={wc2} l={lc}
XSC2 P2 C2B VDDA VDDA sg13_lv_pmos w={2*wc2} l=0.13u
* --- own active-low coarse drive on VDDA
XIC1P C1B C1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIC1N C1B C1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XIC2P C2B C2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIC2N C2B C2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
* --- fine string: rppd w = 1 um, R ~ 70 ohm (heads) + 257 ohm/um x l at typ; l set per bit
*     so that R_b = 2^b x r0. Bit 5 sits at S, bit 0 at VSS.
XRF5 S  N4 VSS rppd w=1e-6 l={(32*r0-70)/2.57e8} b=0 m=1
XRF4 N4 N3 VSS rppd w=1e-6 l={(16*r0-70)/2.57e8} b=0 m=1
XRF3 N3 N2 VSS rppd w=1e-6 l={(8*r0-70)/2.57e8}  b=0 m=1
XRF2 N2 N1 VSS rppd w=1e-6 l={(4*r0-70)/2.57e8}  b=0 m=1
XRF1 N1 N0 VSS rppd w=1e-6 l={(2*r0-70)/2.57e8}  b=0 m=1
XRF0 N0 VSS VSS rppd w=1e-6 l={(r0-70)/2.57e8}   b=0 m=1
* --- bit switches, W scaled 2^-b with the segment: Ron_b / R_b the same for every bit
XSF5 S  F5 N4 VSS sg13_lv_nmos w={ws0/32} l=0.13u
XSF4 N4 F4 N3 VSS sg13_lv_nmos w={ws0/16} l=0.13u
XSF3 N3 F3 N2 VSS sg13_lv_nmos w={ws0/8}  l=0.13u
XSF2 N2 F2 N1 VSS sg13_lv_nmos w={ws0/4}  l=0.13u ng=2
XSF1 N1 F1 N0 VSS sg13_lv_nmos w={ws0/2}  l=0.13u ng=4
XSF0 N0 F0 VSS VSS sg13_lv_nmos w={ws0}   l=0.13u ng=8
* (ws0 = 32 um: Ron_0 ~ 20 ohm <= 0.1 r0; with 16 um the bit-5 switch, highest in the string and
*  body-biased, lost weight and the 31->32 carry stepped the wrong way, -0.25 mV)
* --- gain chain: first stage ratio-matched to the TIQ so its trip point sits near the TIQ's
XG1P G1 Y VDDA VDDA sg13_lv_pmos w=0.5u l=0.26u
XG1N G1 Y VSS  VSS  sg13_lv_nmos w=0.3u l=0.26u
XG2P G2 G1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XG2N G2 G1 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XG3P OUT G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XG3N OUT G2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
.ends tiq_unit
