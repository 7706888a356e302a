* CANDIDATE of the comparator rework (study cell, outside CI): not yet the product's cells/tiq_unit.sp.
* Its study figures are in doc/design-notes.md (items 23-36); it replaces the product cell once
* the whole circuit's CI cost allows (signoff/pending: comparator_rework).
* tiq_unit - one threshold-inverter (TIQ) comparator with its ADC/TRIM mux and trim bank
*
* X is the TIQ input. Mux: TRIM=1 connects TAP, TRIM=0 connects VH (the hold node).
* TIQ: MP at L = 0.13 um, MN at 0.13 um (long in the top units: lnm), ratio-sized per unit;
*   nothing in series with either device.
* Coarse (PMOS side only): two input-gated PMOS legs in parallel with MP, each behind its own
*   PMOS switch driven active-low by the unit's own inverters on VDDA. H: C1=C2=1, N: C1=1, L: none.
* Fine: six switched NMOS legs in parallel with MN, binary weighted (2^b equal fingers). Each leg
*   is a minimum-length input device (gate on X: small input load) whose source reaches VSS
*   through long NMOS devices held on by VDDA / C2B (they set the leg's strength, per range)
*   and the bit switch (gate F_b straight from the controller; its Ron is 1/20 or less of the
*   long devices', so the threshold does not follow the F gate level). F_b = 1 adds the leg:
*   stronger pull-down, lower threshold. The threshold moves with the log of the added strength,
*   so the first codes of a range step largest; the ranges overlap so that, where the slope is
*   steep (fs, ff), units freeze past those codes (see tiq_bank).
* Gain chain: G1 near VDD/2 with an rppd shunt (~20 kohm) and two NMOS clamps from its output to
*   its input: Y stays within a few tenths of a volt of G1's trip after a full-scale step, instead
*   of starting from a rail (the TIQ's slow point). Then G2, G3: OUT = 1 above the threshold.
* Parameters (um): wp, wn, lnm TIQ; wc1, wc2 coarse legs; wf fine-leg input device (bit 0); ld,
*   ldh lengths of the long devices (on in N and L / always on; bit 0 width 0.15 um); wma, wmb
*   ADC-side mux NMOS and PMOS; wg1p, wg1n first stage; wk, lk clamps; lrf shunt length; wcn
*   neutralising MIM side; wl finger width of the legs' long devices (0.15 um; the bit switches
*   are 2 wl a finger); wg2p/wg2n, wg3p/wg3n second and third stage; ng* fingers (<= 2.5 um a
*   finger). Defaults are unit 8 of the first cut.
.subckt tiq_unit VH TAP TRIM TRIMB C1 C2 F0 F1 F2 F3 F4 F5 OUT VDDA VSS
+ wp=2.3u wn=0.6u lnm=0.13u wc1=4.6u wc2=2.3u wf=0.15u ld=2u ldh=12u ngp=1 ngc1=2 ngc2=1
+ wg1p=2u wg1n=1u wk=1u lk=0.13u wma=8u nga=4 wmb=16u ngb=7 wcn=1.2u lrf=40u wl=0.15u
+ wg2p=0.6u wg2n=0.3u wg3p=1u wg3n=0.5u
* --- mux: ADC side, sized per unit (wider device on the side that conducts at the unit's level;
*     both conduct somewhere in the full scale, which the input crosses before a decision)
XMA1 VH TRIMB X VSS sg13_lv_nmos w={wma} l=0.13u ng={nga}
XMA2 VH TRIM  X VDDA sg13_lv_pmos w={wmb} l=0.13u ng={ngb}
* --- mux: TRIM side only settles DC operating points, minimum devices
XMT1 TAP TRIM  X VSS sg13_lv_nmos w=0.3u l=0.13u
XMT2 TAP TRIMB X VDDA sg13_lv_pmos w=0.3u l=0.13u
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
* --- fine legs: input device (Y-X-A), two long devices in parallel (A-B): XHF on VDDA (length
*     ldh, always on) and XDF on C2B (length ld, on in N and L only), then the bit switch (B-F-VSS).
*     So the legs are weak in H (small first steps where the top units freeze at ss) and strong
*     in N and L (reach at ff): the fine weights are decoded by range with no logic. Bit b is
*     2^b fingers each equal to bit 0's devices, so the weights stay binary (narrow-width effects
*     of 0.15 um devices do not scale with width)
XMF0 Y  X    A0 VSS sg13_lv_nmos w={wf} l=0.13u
XHF0 A0 VDDA B0 VSS sg13_lv_nmos w={1*wl} l={ldh}
XDF0 A0 C2B  B0 VSS sg13_lv_nmos w={1*wl} l={ld}
XSF0 B0 F0   VSS VSS sg13_lv_nmos w={2*wl} l=0.13u
XMF1 Y  X    A1 VSS sg13_lv_nmos w={2*wf} l=0.13u ng=2
XHF1 A1 VDDA B1 VSS sg13_lv_nmos w={2*wl} l={ldh} ng=2
XDF1 A1 C2B  B1 VSS sg13_lv_nmos w={2*wl} l={ld} ng=2
XSF1 B1 F1   VSS VSS sg13_lv_nmos w={4*wl} l=0.13u ng=2
XMF2 Y  X    A2 VSS sg13_lv_nmos w={4*wf} l=0.13u ng=4
XHF2 A2 VDDA B2 VSS sg13_lv_nmos w={4*wl} l={ldh} ng=4
XDF2 A2 C2B  B2 VSS sg13_lv_nmos w={4*wl} l={ld} ng=4
XSF2 B2 F2   VSS VSS sg13_lv_nmos w={8*wl} l=0.13u ng=4
XMF3 Y  X    A3 VSS sg13_lv_nmos w={8*wf} l=0.13u ng=8
XHF3 A3 VDDA B3 VSS sg13_lv_nmos w={8*wl} l={ldh} ng=8
XDF3 A3 C2B  B3 VSS sg13_lv_nmos w={8*wl} l={ld} ng=8
XSF3 B3 F3   VSS VSS sg13_lv_nmos w={16*wl} l=0.13u ng=8
XMF4 Y  X    A4 VSS sg13_lv_nmos w={16*wf} l=0.13u ng=16
XHF4 A4 VDDA B4 VSS sg13_lv_nmos w={16*wl} l={ldh} ng=16
XDF4 A4 C2B  B4 VSS sg13_lv_nmos w={16*wl} l={ld} ng=16
XSF4 B4 F4   VSS VSS sg13_lv_nmos w={32*wl} l=0.13u ng=16
XMF5 Y  X    A5 VSS sg13_lv_nmos w={32*wf} l=0.13u ng=32
XHF5 A5 VDDA B5 VSS sg13_lv_nmos w={32*wl} l={ldh} ng=32
XDF5 A5 C2B  B5 VSS sg13_lv_nmos w={32*wl} l={ld} ng=32
XSF5 B5 F5   VSS VSS sg13_lv_nmos w={64*wl} l=0.13u ng=32
* --- first stage G1 (2/1 um: it must carry much of the TIQ's current far from the threshold
*     through the shunt and clamps), trip near VDD/2. Shunt rppd 0.5 x 40 um (~20 kohm at typ):
*     X-to-G1 gain ~7 at the trip (0.3 mV in, 2 mV out, unit 8 at ss), enough for G2; 5 kohm
*     left G2 short of its trip (threshold +31 mV), 10 and 40 kohm were slower in unit 8 (80 um
*     is used in units 1-2, whose TIQ runs the least current at ss). Clamps XK1/XK2 (diodes, off near the trip) take over when
*     the TIQ current is large: 1/0.13 um where the falling decision needs XK1's pull-up (units
*     1-4); far from the threshold they carry the TIQ's current against G1 (its mean current),
*     so 0.15/2 um (off in effect) elsewhere. Loop: small-step response in benches/unit_study/stab.tcl.
XG1P G1 Y VDDA VDDA sg13_lv_pmos w={wg1p} l=0.13u
XG1N G1 Y VSS  VSS  sg13_lv_nmos w={wg1n} l=0.13u
XK1  G1 G1 Y  VSS sg13_lv_nmos w={wk} l={lk}
XK2  Y  Y  G1 VSS sg13_lv_nmos w={wk} l={lk}
XRK  Y  G1 VSS rppd w=0.5e-6 l={lrf} b=0 m=1
* --- kick neutralisation: G1 swings opposite to Y by about as much (clamps), so a MIM from G1 to
*     X about the Cgd of all devices with a drain on Y (~0.3 fF/um of their width) returns the
*     charge that those Cgd take from the hold node when the unit flips; sized per unit in tiq_bank
XCN  X G1 cap_cmim w={wcn} l={wcn}
* --- G2, G3: plain inverters restoring the rails; G3 drives the encoder DFF's D pin and ~30 um.
*     G1 settles only ~50 mV past G2's trip at 1 LSB (ss), so G2's own current sets much of the
*     delay: a larger G2 in the slowest units (tiq_bank); a larger G3 was slower
XG2P G2 G1 VDDA VDDA sg13_lv_pmos w={wg2p} l=0.13u
XG2N G2 G1 VSS  VSS  sg13_lv_nmos w={wg2n} l=0.13u
XG3P OUT G2 VDDA VDDA sg13_lv_pmos w={wg3p} l=0.13u
XG3N OUT G2 VSS  VSS  sg13_lv_nmos w={wg3n} l=0.13u
.ends tiq_unit
