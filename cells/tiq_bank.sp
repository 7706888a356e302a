* tiq_bank - the 15 TIQ comparators of the flash ADC on the shared hold node VH
*
* Sizes in um, one comment line a unit; all MOS at L = 0.13 um except the fine legs' long devices
* and the TIQ NMOS of units 12-15. The history of the sizes is in the design notes.
*
* TIQ ratio rises with k: ~32 (ss) to ~75 (ff) mV per e-fold of the PMOS/NMOS ratio
* coarse PMOS legs: N adds wc1, H adds wc1 and wc2
* fine legs: long devices ld (on in N and L) and ldh (always on, the weak H legs)
* units 1-4 keep N low against their taps, so they do not freeze in L's steep first codes at ss
* N of units 5-15 placed so that at fs they freeze past N's first ~20 codes (largest steps)
* units 5-15 scaled down by 0.4 to 0.7 with the long devices lengthened to match (mean current
*   <= 100 uA at tt over the sine), then the PMOS of units 8-15 raised for reach in L at ff
* units 12-15: TIQ NMOS 0.15/8 um, weak against a PMOS near weak inversion at ss
* mux (ADC side) 12/24 um in units 11-15, where X lagged VH by 35 mV at ss behind 4/12 um
* clamps 1/0.13 um in units 1-4 for the falling decision; 0.15/2 um (off in effect) in units 5-15,
*   where they carried far-state current and made no decision faster
* kick MIM at the kit's minimum side (1.14 um); larger made units oscillate in TRIM connection.
*   Units 1-2 keep 2 um for their falling decision, with a 2 um TRIM mux so that its kick dies
*   before they answer it
* G1 and G2 larger in units 1-6, shunt 28 um in units 5-6: their falling decisions took 1.4 to
*   2 ns at ss with G1 2/1 um and G2 0.6/0.3 um. G1 of units 1-4 is held to 2/2 um (unit 1) and
*   3.4/1.7 um, where each unit's mean current reaches 100 uA at tt. Larger G2 in units 10-14
* unit 1: G1 ratio 1 (trip lower, nearer where Y starts after a fall from 0.72 V)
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
* unit 1 (L(1) = 495 mV): TIQ 1.5u/0.13u n, 0.25u p (L reaches the tap at ss 1.26 V); coarse 0.468u, 0.95u (H0 above the tap at fs 1.14 V, 3 sigma); fine wf 0.3u (wider N and L: reach and N-L overlap at ss 1.26 V), ld 1.2u, ldh 4u (H-N overlap past N's first codes at ff); mux n 8u, p 12u; shunt rppd l 40u; MIM 2u x 2u, TRIM mux 2u; G1 2u/2u; G2 2.4u/1.2u
XU1 VH TAP1 TRIM TRIMB C1_1 C2_1 F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 T1 VDDA VSS tiq_unit
+ wn=1.5u lnm=0.13u wp=0.25u ngp=1 wc1=0.468u ngc1=1 wc2=0.95u ngc2=1 wf=0.3u ld=1.2u ldh=4u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=2u wk=1u wcn=2u wmt=2u lrf=40u wg2p=2.4u wg2n=1.2u
* unit 2 (L(2) = 510 mV): TIQ 1.32u/0.13u n, 0.47u p (L reaches the tap at ss 1.26 V); coarse 0.53u, 1.3u (as unit 1); fine wf 0.3u, ld 2u, ldh 4u (as unit 1); mux n 8u, p 12u; shunt rppd l 40u; MIM 2u x 2u, TRIM mux 2u; G1 3.4u/1.7u; G2 2.4u/1.2u
XU2 VH TAP2 TRIM TRIMB C1_2 C2_2 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 T2 VDDA VSS tiq_unit
+ wn=1.32u lnm=0.13u wp=0.47u ngp=1 wc1=0.53u ngc1=1 wc2=1.3u ngc2=1 wf=0.3u ld=2u ldh=4u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=3.4u wg1n=1.7u wk=1u wcn=2u wmt=2u lrf=40u wg2p=2.4u wg2n=1.2u ngg1=2
* unit 3 (L(3) = 525 mV): TIQ 1.15u/0.13u n, 0.58u p (L reaches the tap at ss 1.26 V); coarse 0.788u, 1.37u; fine wf 0.15u, ld 2u, ldh 5u (H-N overlap past N's first codes at ff); mux n 8u, p 12u; shunt rppd l 40u; MIM 1.14u x 1.14u; G1 3.4u/1.7u; G2 2.4u/1.2u
XU3 VH TAP3 TRIM TRIMB C1_3 C2_3 F3_0 F3_1 F3_2 F3_3 F3_4 F3_5 T3 VDDA VSS tiq_unit
+ wn=1.15u lnm=0.13u wp=0.58u ngp=1 wc1=0.788u ngc1=1 wc2=1.37u ngc2=1 wf=0.15u ld=2u ldh=5u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=3.4u wg1n=1.7u wk=1u wcn=1.14u lrf=40u ngg1=2 wg2p=2.4u wg2n=1.2u
* unit 4 (L(4) = 540 mV): TIQ 1.01u/0.13u n, 0.8u p (L reaches the tap at ss 1.26 V); coarse 1.036u, 1.84u; fine wf 0.15u, ld 2u, ldh 5u (as unit 3); mux n 8u, p 12u; shunt rppd l 40u; MIM 1.14u x 1.14u; G1 3.4u/1.7u; G2 2.4u/1.2u
XU4 VH TAP4 TRIM TRIMB C1_4 C2_4 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 T4 VDDA VSS tiq_unit
+ wn=1.01u lnm=0.13u wp=0.8u ngp=1 wc1=1.036u ngc1=1 wc2=1.84u ngc2=1 wf=0.15u ld=2u ldh=5u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=3.4u wg1n=1.7u wk=1u wcn=1.14u lrf=40u ngg1=2 wg2p=2.4u wg2n=1.2u
* unit 5 (L(5) = 555 mV): TIQ 0.622u/0.13u n, 0.854u p; coarse 1.72u, 0.854u; fine wf 0.15u, ld 2.86u, ldh 17.1u; mux n 8u, p 12u; shunt rppd l 28u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G1 4u/2u; G2 2.4u/1.2u
XU5 VH TAP5 TRIM TRIMB C1_5 C2_5 F5_0 F5_1 F5_2 F5_3 F5_4 F5_5 T5 VDDA VSS tiq_unit
+ wn=0.622u lnm=0.13u wp=0.854u ngp=1 wc1=1.72u ngc1=1 wc2=0.854u ngc2=1 wf=0.15u ld=2.86u ldh=17.1u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=4u wg1n=2u wk=0.15u lk=2u wcn=1.14u lrf=28u ngg1=2 wg2p=2.4u wg2n=1.2u
* unit 6 (L(6) = 570 mV): TIQ 0.545u/0.13u n, 1.02u p; coarse 2.05u, 1.02u; fine wf 0.15u, ld 2.86u, ldh 17.1u; mux n 8u, p 16u; shunt rppd l 28u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G1 4u/2u; G2 2.4u/1.2u
XU6 VH TAP6 TRIM TRIMB C1_6 C2_6 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 T6 VDDA VSS tiq_unit
+ wn=0.545u lnm=0.13u wp=1.02u ngp=1 wc1=2.05u ngc1=1 wc2=1.02u ngc2=1 wf=0.15u ld=2.86u ldh=17.1u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=4u wg1n=2u wk=0.15u lk=2u wcn=1.14u lrf=28u ngg1=2 wg2p=2.4u wg2n=1.2u
* unit 7 (L(7) = 585 mV): TIQ 0.444u/0.13u n, 1.14u p; coarse 2.27u, 1.14u; fine wf 0.15u, ld 3.08u, ldh 18.5u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU7 VH TAP7 TRIM TRIMB C1_7 C2_7 F7_0 F7_1 F7_2 F7_3 F7_4 F7_5 T7 VDDA VSS tiq_unit
+ wn=0.444u lnm=0.13u wp=1.14u ngp=1 wc1=2.27u ngc1=1 wc2=1.14u ngc2=1 wf=0.15u ld=3.08u ldh=18.5u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 8 (L(8) = 600 mV): TIQ 0.42u/0.13u n, 1.74u p; coarse 3.22u, 1.61u; fine wf 0.15u, ld 2.86u, ldh 17.1u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU8 VH TAP8 TRIM TRIMB C1_8 C2_8 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 T8 VDDA VSS tiq_unit
+ wn=0.42u lnm=0.13u wp=1.74u ngp=1 wc1=3.22u ngc1=2 wc2=1.61u ngc2=1 wf=0.15u ld=2.86u ldh=17.1u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 9 (L(9) = 615 mV): TIQ 0.271u/0.13u n, 1.9u p; coarse 3.35u, 1.67u; fine wf 0.15u, ld 3.64u, ldh 21.8u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU9 VH TAP9 TRIM TRIMB C1_9 C2_9 F9_0 F9_1 F9_2 F9_3 F9_4 F9_5 T9 VDDA VSS tiq_unit
+ wn=0.271u lnm=0.13u wp=1.9u ngp=1 wc1=3.35u ngc1=2 wc2=1.67u ngc2=1 wf=0.15u ld=3.64u ldh=21.8u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 10 (L(10) = 630 mV): TIQ 0.182u/0.13u n, 2.46u p; coarse 3.77u, 1.89u; fine wf 0.15u, ld 4.44u, ldh 26.7u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 1.8u/0.9u
XU10 VH TAP10 TRIM TRIMB C1_10 C2_10 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 T10 VDDA VSS tiq_unit
+ wn=0.182u lnm=0.13u wp=2.46u ngp=1 wc1=3.77u ngc1=2 wc2=1.89u ngc2=1 wf=0.15u ld=4.44u ldh=26.7u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=1.8u wg2n=0.9u
* unit 11 (L(11) = 645 mV): TIQ 0.15u/0.13u n, 3.6u p; coarse 4.68u, 2.34u; fine wf 0.15u, ld 5u, ldh 30u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 1.8u/0.9u
XU11 VH TAP11 TRIM TRIMB C1_11 C2_11 F11_0 F11_1 F11_2 F11_3 F11_4 F11_5 T11 VDDA VSS tiq_unit
+ wn=0.15u lnm=0.13u wp=3.6u ngp=2 wc1=4.68u ngc1=2 wc2=2.34u ngc2=1 wf=0.15u ld=5u ldh=30u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=1.8u wg2n=0.9u
* unit 12 (L(12) = 660 mV): TIQ 0.15u/8u n, 2.73u p; coarse 4.1u, 2.27u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 2.4u/1.2u
XU12 VH TAP12 TRIM TRIMB C1_12 C2_12 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 T12 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=2.73u ngp=2 wc1=4.1u ngc1=2 wc2=2.27u ngc2=1 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=2.4u wg2n=1.2u
* unit 13 (L(13) = 675 mV): TIQ 0.15u/8u n, 3u p; coarse 5.1u, 3.83u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 2.4u/1.2u
XU13 VH TAP13 TRIM TRIMB C1_13 C2_13 F13_0 F13_1 F13_2 F13_3 F13_4 F13_5 T13 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=3u ngp=2 wc1=5.1u ngc1=3 wc2=3.83u ngc2=2 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=2.4u wg2n=1.2u
* unit 14 (L(14) = 690 mV): TIQ 0.15u/8u n, 3.46u p; coarse 5.35u, 7.15u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 1.8u/0.9u
XU14 VH TAP14 TRIM TRIMB C1_14 C2_14 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 T14 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=3.46u ngp=2 wc1=5.35u ngc1=3 wc2=7.15u ngc2=3 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=1.8u wg2n=0.9u
* unit 15 (L(15) = 705 mV): TIQ 0.15u/8u n, 4.23u p; coarse 6u, 11.5u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 1.2u/0.6u
XU15 VH TAP15 TRIM TRIMB C1_15 C2_15 F15_0 F15_1 F15_2 F15_3 F15_4 F15_5 T15 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=4.23u ngp=2 wc1=6u ngc1=3 wc2=11.5u ngc2=5 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=1.2u wg2n=0.6u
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
