* tiq_unit - one threshold-inverter (TIQ) comparator with its ADC/TRIM mux and trim bank
*
* X is the TIQ input. Mux: TRIM=1 connects TAP, TRIM=0 connects VH (the hold node).
* TIQ: MP at L = 0.13 um, MN at 0.13 um (long in the top units: lnm), ratio-sized per unit;
*   nothing in series with either device.
* Coarse (PMOS side only): two input-gated PMOS legs in parallel with MP, each behind its own
*   PMOS switch driven active-low by the unit's own inverters on VDDA. H: C1=C2=1, N: C1=1, L: none.
* Fine: six switched NMOS legs in parallel with MN, binary weighted (2^b equal fingers). Each leg
*   is a minimum-length input device from Y (gate on X: small input load), the bit switch (gate
*   F_b from the controller's line; its Ron is 1/20 or less of the long devices', so the
*   threshold does not follow the F gate level), then long NMOS devices to VSS held on by VDDA /
*   C2B (they set the leg's strength, per range). F_b = 1 adds the leg: stronger pull-down,
*   lower threshold. The switch sits between the input device and the long devices: an off
*   leg's long devices then rest at VSS instead of floating (with the switch at the VSS end the
*   DC reads re-solved them at every code, and the clocked reads lagged up to 14 codes at ss
*   while their channel charge settled), and Y carries only the input devices' drains (with
*   the switch on Y's side unit 1 fell 0.4 ns slower at ss). The threshold moves with the log
*   of the added strength, so the first codes of a range step largest; the ranges overlap so
*   that, where the slope is steep (fs, ff), units freeze past those codes (see tiq_bank).
* Gain chain: G1 near VDD/2 with an rppd shunt (~20 kohm) and two NMOS clamps from its output to
*   its input: Y stays within a few tenths of a volt of G1's trip after a full-scale step, instead
*   of starting from a rail (the TIQ's slow point). Then G2, G3: OUT = 1 above the threshold.
* Parameters (um): wp, wn, lnm TIQ; wc1, wc2 coarse legs; wf fine-leg input device (bit 0); ld,
*   ldh lengths of the long devices (on in N and L / always on; bit 0 width 0.15 um); wma, wmb
*   ADC-side mux NMOS and PMOS; wmt TRIM-side mux devices; wg1p, wg1n, ngg1 first stage; wk, lk clamps;
*   lrf shunt length; wcn kick-compensation MIM side; wl finger width of the legs' long devices
*   (0.15 um; the bit switches are 2 wl a finger); wg2p/wg2n, wg3p/wg3n second and third stage;
*   ng* fingers (<= 2.5 um a finger). Defaults are unit 8 of the first cut.
.subckt tiq_unit VH TAP TRIM TRIMB C1 C2 F0 F1 F2 F3 F4 F5 OUT VDDA VSS
+ wp=2.3u wn=0.6u lnm=0.13u wc1=4.6u wc2=2.3u wf=0.15u ld=2u ldh=12u ngp=1 ngc1=2 ngc2=1
+ wg1p=2u wg1n=1u ngg1=1 wk=1u lk=0.13u wma=8u nga=4 wmb=16u ngb=7 wcn=1.2u lrf=40u wl=0.15u
+ wmt=0.3u wg2p=0.6u wg2n=0.3u wg3p=1u wg3n=0.5u
* --- mux: ADC side, sized per unit (wider device on the side that conducts at the unit's level;
*     both conduct somewhere in the full scale, which the input crosses before a decision)
XMA1 VH TRIMB X VSS sg13_lv_nmos w={wma} l=0.13u ng={nga}
XMA2 VH TRIM  X VDDA sg13_lv_pmos w={wmb} l=0.13u ng={ngb}
* --- mux: TRIM side only settles DC operating points, minimum devices (wmt = 0.3 um) except in
*     units 1-2, whose larger kick MIM needs X held harder in TRIM mode (tiq_bank)
XMT1 TAP TRIM  X VSS sg13_lv_nmos w={wmt} l=0.13u
XMT2 TAP TRIMB X VDDA sg13_lv_pmos w={wmt} l=0.13u
* --- TIQ inverter: PMOS at L = 0.13 um for transconductance per input capacitance
XMP Y X VDDA VDDA sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMN Y X VSS  VSS  sg13_lv_nmos w={wn} l={lnm}
* --- coarse PMOS legs (input-gated) and their switches (2x the leg: Ron small against the leg)
XMC1 Y  X   P1 VDDA sg13_lv_pmos w={wc1} l=0.13u ng={ngc1}
XSC1 P1 C1B VDDA VDDA sg13_lv_pmos w={2*wc1} l=0.13u ng={2*ngc1}
XMC2 Y  X   P2 VDDA sg13_lv_pmos w={wc2} l=0.13u ng={ngc2}
XSC2 P2 C2B VDDA VDDA sg13_lv_pmos w={2*wc2} l=0.13u ng={2*ngc2}
* --- own active-low coarse drive on VDDA
XIC1P C1B C1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIC1N C1B C1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XIC2P C2B C2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIC2N C2B C2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
* --- fine legs: the input device (Y-X-S), the bit switch (S-F-A), two long devices in parallel
*     (A-VSS): XHF on VDDA (length ldh, always on) and XDF on C2B (length ld, on in N and L only).
*     So the legs are weak in H (small first steps where the top units freeze at ss) and strong
*     in N and L (reach at ff): the fine weights are decoded by range with no logic. Bit b is
*     2^b fingers each equal to bit 0's devices, so the weights stay binary (narrow-width effects
*     of 0.15 um devices do not scale with width)
XMF0 Y  X    S0 VSS sg13_lv_nmos w={wf} l=0.13u
XSF0 S0 F0   A0 VSS sg13_lv_nmos w={2*wl} l=0.13u
XHF0 A0 VDDA VSS VSS sg13_lv_nmos w={1*wl} l={ldh}
XDF0 A0 C2B  VSS VSS sg13_lv_nmos w={1*wl} l={ld}
XMF1 Y  X    S1 VSS sg13_lv_nmos w={2*wf} l=0.13u ng=2
XSF1 S1 F1   A1 VSS sg13_lv_nmos w={4*wl} l=0.13u ng=2
XHF1 A1 VDDA VSS VSS sg13_lv_nmos w={2*wl} l={ldh} ng=2
XDF1 A1 C2B  VSS VSS sg13_lv_nmos w={2*wl} l={ld} ng=2
XMF2 Y  X    S2 VSS sg13_lv_nmos w={4*wf} l=0.13u ng=4
XSF2 S2 F2   A2 VSS sg13_lv_nmos w={8*wl} l=0.13u ng=4
XHF2 A2 VDDA VSS VSS sg13_lv_nmos w={4*wl} l={ldh} ng=4
XDF2 A2 C2B  VSS VSS sg13_lv_nmos w={4*wl} l={ld} ng=4
XMF3 Y  X    S3 VSS sg13_lv_nmos w={8*wf} l=0.13u ng=8
XSF3 S3 F3   A3 VSS sg13_lv_nmos w={16*wl} l=0.13u ng=8
XHF3 A3 VDDA VSS VSS sg13_lv_nmos w={8*wl} l={ldh} ng=8
XDF3 A3 C2B  VSS VSS sg13_lv_nmos w={8*wl} l={ld} ng=8
XMF4 Y  X    S4 VSS sg13_lv_nmos w={16*wf} l=0.13u ng=16
XSF4 S4 F4   A4 VSS sg13_lv_nmos w={32*wl} l=0.13u ng=16
XHF4 A4 VDDA VSS VSS sg13_lv_nmos w={16*wl} l={ldh} ng=16
XDF4 A4 C2B  VSS VSS sg13_lv_nmos w={16*wl} l={ld} ng=16
XMF5 Y  X    S5 VSS sg13_lv_nmos w={32*wf} l=0.13u ng=32
XSF5 S5 F5   A5 VSS sg13_lv_nmos w={64*wl} l=0.13u ng=32
XHF5 A5 VDDA VSS VSS sg13_lv_nmos w={32*wl} l={ldh} ng=32
XDF5 A5 C2B  VSS VSS sg13_lv_nmos w={32*wl} l={ld} ng=32
* --- first stage G1 (2/1 um, larger where the falling decision at ss was slowest: it must carry
*     much of the TIQ's current far from the threshold through the shunt and clamps), trip near
*     VDD/2. Shunt rppd 0.5 x 40 um (~20 kohm at typ): X-to-G1 gain ~7 at the trip (0.3 mV in,
*     2 mV out, unit 8 at ss), enough for G2; 5 kohm left G2 short of its trip (threshold
*     +31 mV), 10 and 40 kohm were slower in unit 8. Clamps XK1/XK2 (diodes, off near the trip) take over when
*     the TIQ current is large: 1/0.13 um where the falling decision needs XK1's pull-up (units
*     1-4); far from the threshold they carry the TIQ's current against G1 (its mean current),
*     so 0.15/2 um (off in effect) elsewhere. Loop: small-step response in benches/unit_study/stab.tcl.
XG1P G1 Y VDDA VDDA sg13_lv_pmos w={wg1p} l=0.13u ng={ngg1}
XG1N G1 Y VSS  VSS  sg13_lv_nmos w={wg1n} l=0.13u ng={ngg1}
XK1  G1 G1 Y  VSS sg13_lv_nmos w={wk} l={lk}
XK2  Y  Y  G1 VSS sg13_lv_nmos w={wk} l={lk}
XRK  Y  G1 VSS rppd w=0.5e-6 l={lrf} b=0 m=1
* --- kick compensation: a MIM from G1 (which swings opposite to Y) to X returns part of the charge
*     that the Cgd of the devices with a drain on Y take from the hold node when the unit flips.
*     Partial on purpose (about a quarter of the full-neutralising area, per unit in tiq_bank): G1
*     swings 3 to 4 times as far as Y, and at the full area the MIM's positive feedback outweighed
*     the Miller Cgd, so units oscillated in TRIM mode near their threshold (X behind the 0.3 um
*     TRIM mux: unit 1 at ss with a period of ~8 ns, units at ff and tt never settled)
XCN  X G1 cap_cmim w={wcn} l={wcn}
* --- G2, G3: plain inverters restoring the rails; G3 drives the encoder DFF's D pin and ~30 um.
*     G1 settles only ~50 mV past G2's trip at 1 LSB (ss), so G2's own current sets much of the
*     delay: a larger G2 in the slowest units (tiq_bank); a larger G3 was slower
XG2P G2 G1 VDDA VDDA sg13_lv_pmos w={wg2p} l=0.13u
XG2N G2 G1 VSS  VSS  sg13_lv_nmos w={wg2n} l=0.13u
XG3P OUT G2 VDDA VDDA sg13_lv_pmos w={wg3p} l=0.13u
XG3N OUT G2 VSS  VSS  sg13_lv_nmos w={wg3n} l=0.13u
.ends tiq_unit
