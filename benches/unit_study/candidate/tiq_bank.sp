* CANDIDATE of the comparator rework (study cell, outside CI): not yet the product's cells/tiq_bank.sp.
* Its study figures are in doc/design-notes.md (items 23-36); it replaces the product cell once
* the whole circuit's CI cost allows (signoff/pending: comparator_rework).
* tiq_bank - the 15 TIQ comparators of the flash ADC on the shared hold node VH
*
* Unit k compares VH (ADC mode) or its ladder tap TAPk (TRIM mode) against its own threshold.
* Sizes per unit (um): TIQ NMOS wn x lnm; TIQ PMOS wp (the L range); coarse PMOS legs wc1 (N adds
* it) and wc2 (H adds both); fine-leg input device wf (bit 0); the legs' long devices ld (on in N
* and L) and ldh (always on: the weak H legs); ADC-side mux NMOS / PMOS. All MOS L = 0.13 um except
* the long devices and the top units' TIQ NMOS. Every unit: first stage G1 2/1 um with its rppd
* shunt (0.5 x 40 um, ~20 kohm; 80 um in units 1-2, whose TIQ runs least current at ss: 40 and
* 120 um were slower there) and two NMOS clamps 1 um.
* Neutralising MIM (G1 to X) per unit, about the Cgd of every device whose drain is on Y (TIQ,
*   coarse legs, the 63 fine-leg input fingers; ~0.3 fF/um): side 1.7 um (unit 3) to 3.2 um
*   (unit 15); 2 um in units 1-2, where it also speeds the falling decision (1.86 -> 1.73 ns at ss).
* G2 1.8/0.9 um in units 1-2 and 1.2/0.6 um in units 14-15 (the slowest decisions at ss: unit 1
*   falling 1.73 -> 1.57 ns with G2 1.8/0.9); 0.6/0.3 um elsewhere (power). Unit 1's G1 2/1.5 um
*   (trip lower, nearer where Y starts after a fall from 0.72 V): 1.57 -> 1.48 ns falling.
* The PMOS/NMOS ratio rises with k: the threshold moves ~32 (ss) to ~75 (ff) mV per e-fold of
* the ratio; fingers of <= 2.5 um.
* Units 1-11: TIQ NMOS at 0.13 um; PMOS in L, N, H = 1, 3, 4 x wp (wc1 = 2 wp, wc2 = wp), for
*   units 1-4 1, 2, 4 x wp (with N higher they froze in L's steep first codes at ss); long
*   devices 2 um (N, L; 1.6 um in unit 1, for reach at sf) and 12 um (H).
* Units 12-15: TIQ NMOS 0.15/4 um (weak: the PMOS, near weak inversion at ss, stays <= 42 um in
*   H); wp raised (x 2.3, 1.8, 1.5, 1.3 for units 12..15 over the first cut) so that at ff they
*   freeze near L40, where an L step is <= 2.5 mV, instead of L16-L30 (3-5 mV): the raise lifts L
*   by ~S ln(x) and N, H much less (wc1, wc2 unchanged); unit 15's untrimmed threshold at ff stays
*   below 0.82 V (809 mV). Long devices 3 and 20 um.
* N is placed so that at fs (the corner with the strongest legs) units 5-15 freeze past N's first
*   ~20 codes, whose log-shaped steps are the largest; units 1-4 freeze at N08-N11 there.
* Mux (ADC side, um): 8/12 for units 1-5, 8/16 for 6-10, 12/24 for 11-15 (their X lagged VH by
*   up to 35 mV at 0.48 V at ss behind 4/12 um, and equalised with VH after the T/H opened).
.subckt tiq_bank VH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TRIM TRIMB
+ C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8 C1_9 C1_10 C1_11 C1_12 C1_13 C1_14 C1_15
+ C2_1 C2_2 C2_3 C2_4 C2_5 C2_6 C2_7 C2_8 C2_9 C2_10 C2_11 C2_12 C2_13 C2_14 C2_15
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5
+ F2_0 F2_1 F2_2 F2_3 F2_4 F2_5
+ F3_0 F3_1 F3_2 F3_3 F3_4 F3_5
+ F4_0 F4_1 F4_2 F4_3 F4_4 F4_5
+ F5_0 F5_1 F5_2 F5_3 F5_4 F5_5
+ F6_0 F6_1 F6_2 F6_3 F6_4 F6_5
+ F7_0 F7_1 F7_2 F7_3 F7_4 F7_5
+ F8_0 F8_1 F8_2 F8_3 F8_4 F8_5
+ F9_0 F9_1 F9_2 F9_3 F9_4 F9_5
+ F10_0 F10_1 F10_2 F10_3 F10_4 F10_5
+ F11_0 F11_1 F11_2 F11_3 F11_4 F11_5
+ F12_0 F12_1 F12_2 F12_3 F12_4 F12_5
+ F13_0 F13_1 F13_2 F13_3 F13_4 F13_5
+ F14_0 F14_1 F14_2 F14_3 F14_4 F14_5
+ F15_0 F15_1 F15_2 F15_3 F15_4 F15_5
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VDDA VSS
* unit 1 (L(1) = 495 mV): TIQ 1.5u/0.13u n, 0.359u p; coarse 0.359u, 0.72u; fine wf 0.15u, ld 1.2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 80u; MIM 2u x 2u; G1 2u/1.5u; G2 1.8u/0.9u
XU1 VH TAP1 TRIM TRIMB C1_1 C2_1 F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 T1 VDDA VSS tiq_unit
+ wn=1.5u lnm=0.13u wp=0.359u ngp=1 wc1=0.359u ngc1=1 wc2=0.72u ngc2=1 wf=0.15u ld=1.2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1.5u wk=1u wcn=2u lrf=80u wg2p=1.8u wg2n=0.9u
* unit 2 (L(2) = 510 mV): TIQ 1.32u/0.13u n, 0.5u p; coarse 0.5u, 1u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 80u; MIM 2u x 2u; G2 1.8u/0.9u
XU2 VH TAP2 TRIM TRIMB C1_2 C2_2 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 T2 VDDA VSS tiq_unit
+ wn=1.32u lnm=0.13u wp=0.5u ngp=1 wc1=0.5u ngc1=1 wc2=1u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=2u lrf=80u wg2p=1.8u wg2n=0.9u
* unit 3 (L(3) = 525 mV): TIQ 1.15u/0.13u n, 0.684u p; coarse 0.684u, 1.37u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.7u x 1.7u
XU3 VH TAP3 TRIM TRIMB C1_3 C2_3 F3_0 F3_1 F3_2 F3_3 F3_4 F3_5 T3 VDDA VSS tiq_unit
+ wn=1.15u lnm=0.13u wp=0.684u ngp=1 wc1=0.684u ngc1=1 wc2=1.37u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=1.7u lrf=40u
* unit 4 (L(4) = 540 mV): TIQ 1.01u/0.13u n, 0.918u p; coarse 0.918u, 1.84u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.7u x 1.7u
XU4 VH TAP4 TRIM TRIMB C1_4 C2_4 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 T4 VDDA VSS tiq_unit
+ wn=1.01u lnm=0.13u wp=0.918u ngp=1 wc1=0.918u ngc1=1 wc2=1.84u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=1.7u lrf=40u
* unit 5 (L(5) = 555 mV): TIQ 0.888u/0.13u n, 1.22u p; coarse 2.45u, 1.22u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.8u x 1.8u
XU5 VH TAP5 TRIM TRIMB C1_5 C2_5 F5_0 F5_1 F5_2 F5_3 F5_4 F5_5 T5 VDDA VSS tiq_unit
+ wn=0.888u lnm=0.13u wp=1.22u ngp=1 wc1=2.45u ngc1=1 wc2=1.22u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=1.8u lrf=40u
* unit 6 (L(6) = 570 mV): TIQ 0.779u/0.13u n, 1.46u p; coarse 2.93u, 1.46u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.8u x 1.8u
XU6 VH TAP6 TRIM TRIMB C1_6 C2_6 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 T6 VDDA VSS tiq_unit
+ wn=0.779u lnm=0.13u wp=1.46u ngp=1 wc1=2.93u ngc1=2 wc2=1.46u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=1u wcn=1.8u lrf=40u
* unit 7 (L(7) = 585 mV): TIQ 0.683u/0.13u n, 1.75u p; coarse 3.5u, 1.75u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.9u x 1.9u
XU7 VH TAP7 TRIM TRIMB C1_7 C2_7 F7_0 F7_1 F7_2 F7_3 F7_4 F7_5 T7 VDDA VSS tiq_unit
+ wn=0.683u lnm=0.13u wp=1.75u ngp=1 wc1=3.5u ngc1=2 wc2=1.75u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=1u wcn=1.9u lrf=40u
* unit 8 (L(8) = 600 mV): TIQ 0.6u/0.13u n, 2.3u p; coarse 4.6u, 2.3u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 16u; shunt rppd l 40u; MIM 2u x 2u
XU8 VH TAP8 TRIM TRIMB C1_8 C2_8 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 T8 VDDA VSS tiq_unit
+ wn=0.6u lnm=0.13u wp=2.3u ngp=1 wc1=4.6u ngc1=2 wc2=2.3u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=1u wcn=2u lrf=40u
* unit 9 (L(9) = 615 mV): TIQ 0.492u/0.13u n, 3.04u p; coarse 6.09u, 3.04u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 16u; shunt rppd l 40u; MIM 2.1u x 2.1u
XU9 VH TAP9 TRIM TRIMB C1_9 C2_9 F9_0 F9_1 F9_2 F9_3 F9_4 F9_5 T9 VDDA VSS tiq_unit
+ wn=0.492u lnm=0.13u wp=3.04u ngp=2 wc1=6.09u ngc1=3 wc2=3.04u ngc2=2 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=1u wcn=2.1u lrf=40u
* unit 10 (L(10) = 630 mV): TIQ 0.404u/0.13u n, 4.19u p; coarse 8.38u, 4.19u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 16u; shunt rppd l 40u; MIM 2.3u x 2.3u
XU10 VH TAP10 TRIM TRIMB C1_10 C2_10 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 T10 VDDA VSS tiq_unit
+ wn=0.404u lnm=0.13u wp=4.19u ngp=2 wc1=8.38u ngc1=4 wc2=4.19u ngc2=2 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=1u wcn=2.3u lrf=40u
* unit 11 (L(11) = 645 mV): TIQ 0.331u/0.13u n, 5.86u p; coarse 11.7u, 5.86u; fine wf 0.15u, ld 2u, ldh 12u; mux n 12u, p 24u; shunt rppd l 40u; MIM 2.6u x 2.6u
XU11 VH TAP11 TRIM TRIMB C1_11 C2_11 F11_0 F11_1 F11_2 F11_3 F11_4 F11_5 T11 VDDA VSS tiq_unit
+ wn=0.331u lnm=0.13u wp=5.86u ngp=3 wc1=11.7u ngc1=5 wc2=5.86u ngc2=3 wf=0.15u ld=2u ldh=12u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=1u wcn=2.6u lrf=40u
* unit 12 (L(12) = 660 mV): TIQ 0.15u/4u n, 4.19u p; coarse 8.2u, 4.55u; fine wf 0.15u, ld 3u, ldh 20u; mux n 12u, p 24u; shunt rppd l 40u; MIM 2.3u x 2.3u
XU12 VH TAP12 TRIM TRIMB C1_12 C2_12 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 T12 VDDA VSS tiq_unit
+ wn=0.15u lnm=4u wp=4.19u ngp=2 wc1=8.2u ngc1=4 wc2=4.55u ngc2=2 wf=0.15u ld=3u ldh=20u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=1u wcn=2.3u lrf=40u
* unit 13 (L(13) = 675 mV): TIQ 0.15u/4u n, 4.62u p; coarse 10.2u, 7.65u; fine wf 0.15u, ld 3u, ldh 20u; mux n 12u, p 24u; shunt rppd l 40u; MIM 2.5u x 2.5u
XU13 VH TAP13 TRIM TRIMB C1_13 C2_13 F13_0 F13_1 F13_2 F13_3 F13_4 F13_5 T13 VDDA VSS tiq_unit
+ wn=0.15u lnm=4u wp=4.62u ngp=2 wc1=10.2u ngc1=5 wc2=7.65u ngc2=4 wf=0.15u ld=3u ldh=20u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=1u wcn=2.5u lrf=40u
* unit 14 (L(14) = 690 mV): TIQ 0.15u/4u n, 5.32u p; coarse 10.7u, 14.3u; fine wf 0.15u, ld 3u, ldh 20u; mux n 12u, p 24u; shunt rppd l 40u; MIM 2.8u x 2.8u; G2 1.2u/0.6u
XU14 VH TAP14 TRIM TRIMB C1_14 C2_14 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 T14 VDDA VSS tiq_unit
+ wn=0.15u lnm=4u wp=5.32u ngp=3 wc1=10.7u ngc1=5 wc2=14.3u ngc2=6 wf=0.15u ld=3u ldh=20u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=1u wcn=2.8u lrf=40u wg2p=1.2u wg2n=0.6u
* unit 15 (L(15) = 705 mV): TIQ 0.15u/4u n, 6.5u p; coarse 12u, 23u; fine wf 0.15u, ld 3u, ldh 20u; mux n 12u, p 24u; shunt rppd l 40u; MIM 3.2u x 3.2u; G2 1.2u/0.6u
XU15 VH TAP15 TRIM TRIMB C1_15 C2_15 F15_0 F15_1 F15_2 F15_3 F15_4 F15_5 T15 VDDA VSS tiq_unit
+ wn=0.15u lnm=4u wp=6.5u ngp=3 wc1=12u ngc1=5 wc2=23u ngc2=10 wf=0.15u ld=3u ldh=20u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=1u wcn=3.2u lrf=40u wg2p=1.2u wg2n=0.6u
* wire load estimate: VH runs past 15 units, ~20 um of metal each (~0.2 fF/um)
CVH1 VH VSS 4f
CVH2 VH VSS 4f
CVH3 VH VSS 4f
CVH4 VH VSS 4f
CVH5 VH VSS 4f
CVH6 VH VSS 4f
CVH7 VH VSS 4f
CVH8 VH VSS 4f
CVH9 VH VSS 4f
CVH10 VH VSS 4f
CVH11 VH VSS 4f
CVH12 VH VSS 4f
CVH13 VH VSS 4f
CVH14 VH VSS 4f
CVH15 VH VSS 4f
* wire load estimate: each tap line ~30 um from the ladder, each output ~30 um to the encoder
CTAP1 TAP1 VSS 6f
CTAP2 TAP2 VSS 6f
CTAP3 TAP3 VSS 6f
CTAP4 TAP4 VSS 6f
CTAP5 TAP5 VSS 6f
CTAP6 TAP6 VSS 6f
CTAP7 TAP7 VSS 6f
CTAP8 TAP8 VSS 6f
CTAP9 TAP9 VSS 6f
CTAP10 TAP10 VSS 6f
CTAP11 TAP11 VSS 6f
CTAP12 TAP12 VSS 6f
CTAP13 TAP13 VSS 6f
CTAP14 TAP14 VSS 6f
CTAP15 TAP15 VSS 6f
CT1 T1 VSS 6f
CT2 T2 VSS 6f
CT3 T3 VSS 6f
CT4 T4 VSS 6f
CT5 T5 VSS 6f
CT6 T6 VSS 6f
CT7 T7 VSS 6f
CT8 T8 VSS 6f
CT9 T9 VSS 6f
CT10 T10 VSS 6f
CT11 T11 VSS 6f
CT12 T12 VSS 6f
CT13 T13 VSS 6f
CT14 T14 VSS 6f
CT15 T15 VSS 6f
.ends tiq_bank
