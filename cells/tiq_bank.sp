* tiq_bank - the 15 TIQ comparators of the flash ADC on the shared hold node VH
*
* Unit k compares VH (ADC mode) or its ladder tap TAPk (TRIM mode) against its own threshold.
* Sizes per unit (um): TIQ NMOS wn x lnm; TIQ PMOS wp (the L range); coarse PMOS legs wc1 (N adds
* it) and wc2 (H adds both); fine-leg input device wf (bit 0); the legs' long devices ld (on in N
* and L) and ldh (always on: the weak H legs); ADC-side mux NMOS / PMOS. All MOS L = 0.13 um except
* the long devices and the top units' TIQ NMOS. Every unit: first stage G1 2/1 um with its rppd
* shunt (0.5 x 40 um, ~20 kohm; 80 um in units 1-2, whose TIQ runs least current at ss: 40 and
* 120 um were slower there; 80 um in unit 11 saved 4 uA at tt and cost 0.1 ns at ss) and two NMOS
* clamps: 1/0.13 um in units 1-4 (unit 1 falling at ss 1.30 -> 1.49 ns with 0.15/2 um), 0.15/2 um
* (off in effect) in units 5-15, where the 1 um clamps carried the far-state current between the
* TIQ and G1 (60-75 uA of 160-195 uA at tt, units 11 and 15) and made no decision faster.
* Mean current (RV3, <= 100 uA at tt over the full-scale sine, trimmed code): the TIQ of units 5-15
*   is scaled from its ratio sizing by s = 0.7 (5, 6, 8), 0.65 (7), 0.55 (9), 0.45 (10), 0.4 (11),
*   0.5 (12-15): wp, wc1, wc2, wn x s (wn >= 0.15 um; lnm 4 -> 8 um in units 12-15), ld, ldh / s
*   (fine weights unchanged in ratio). Units 5-15 from 109-195 to 71-85 uA at tt; the smaller input
*   capacitance also speeds the mux (unit 11 rising at ss 1.00 -> 0.68 ns, unit 15 1.22 -> 0.88 ns,
*   study deck). Then wp alone x1.08, 1.14, 1.3, 1.54 (units 8-11) and x1.3 (12-15), which lifts L
*   at ff (the scale froze them 3-16 codes earlier in L, on larger steps: units 12-15 at L32-L34,
*   3.1 mV): at ff they freeze at L22, L27, L35, L49 and L42-L44 (12-15, steps <= 2.5 mV).
*   The first stage's step overshoot (stab.tcl) at ff rose with the scale: units 8, 11, 15 at
*   34, 55, 73 % (18, 20, 35 % at full scale); the MIM to X adds to it (unit 15 63 % at 1.5 um,
*   82 % at 3.2 um).
* Kick-compensation MIM (G1 to X): the kit's smallest, 1.14 x 1.14 um (~2 fF), in every unit. The
*   MIM that matched the Cgd of every device whose drain is on Y (TIQ, coarse legs, the 63 fine-leg
*   input fingers; ~0.3 fF/um on ~1.5 fF/um2; side 1.6 um in unit 5 to 2.5 um in unit 15)
*   over-compensated, since G1 swings 3 to 4 times as far as Y: units 1-2 oscillated in TRIM mode
*   at ss near their threshold, and at ff and tt most units had not settled after 5 clocks
*   (design notes, item 45). Half the side stopped it; the kit's minimum width (Mim.a) is 1.14 um,
*   which is 0.46 (unit 15) to 0.71 (unit 5) of the matched side. Units 1-2 keep 2 um, which
*   speeds their falling decision (unit 1 at ss 1.96 ns with 1.14 um against 1.45 ns with 2 um),
*   with their TRIM-side mux at 2 um (0.3 um elsewhere): X, held harder, lets the kick die
*   before the unit answers it (they settle within 7 ns of a code change at ss, tt and ff).
* G2 1.8/0.9 um in units 1-2 and 1.2/0.6 um in units 14-15 (the slowest decisions at ss: unit 1
*   falling 1.73 -> 1.57 ns with G2 1.8/0.9); 0.6/0.3 um elsewhere (power). Unit 1's G1 2/2 um
*   (trip lower, nearer where Y starts after a fall from 0.72 V): 1.57 -> 1.48 ns falling at
*   2/1.5 um (first-cut legs); with the legs of design notes item 44, 1.52 ns at 2/1.5 and
*   1.48 ns at 2/2 um (MIM 2.4 um, G2 2.4/1.2 um and a 1 um TRIM mux each gave 1.51-1.52 ns).
* The PMOS/NMOS ratio rises with k: the threshold moves ~32 (ss) to ~75 (ff) mV per e-fold of
* the ratio; fingers of <= 2.5 um.
* Units 1-11: TIQ NMOS at 0.13 um; PMOS in L, N, H = 1, 3, 4 x wp (wc1 = 2 wp, wc2 = wp), for
*   units 1-4 1, 2, 4 x wp (with N higher they froze in L's steep first codes at ss), except
*   that units 1-4 move 0.109, 0.03, 0.104 and 0.118 um of wp into wc1: L63 then reaches their
*   taps at ss 1.26 V (11, 2.4, 5.9 and 5 mV lower), N and H stay within 2 mV (design notes,
*   item 51); long
*   devices 2 um (N, L; 1.6 um in unit 1, for reach at sf) and 12 um (H) in units 1-4, 2 um / s and
*   12 um / s in units 5-11 (the current scale s above).
* Units 12-15: TIQ NMOS 0.15/8 um (weak: the PMOS, near weak inversion at ss, stays <= 22 um in
*   H); wp raised (x 2.3, 1.8, 1.5, 1.3 for units 12..15 over the first cut, then x1.3 after the
*   current scale) so that at ff they freeze near L40, where an L step is <= 2.5 mV, instead of
*   L16-L34 (3-5 mV): the raise lifts L by ~S ln(x) and N, H much less (wc1, wc2 unchanged).
*   Long devices 6 and 40 um.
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
* unit 1 (L(1) = 495 mV): TIQ 1.5u/0.13u n, 0.25u p (L reaches the tap at ss 1.26 V); coarse 0.468u, 0.72u; fine wf 0.15u, ld 1.2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 80u; MIM 2u x 2u, TRIM mux 2u; G1 2u/2u; G2 1.8u/0.9u
XU1 VH TAP1 TRIM TRIMB C1_1 C2_1 F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 T1 VDDA VSS tiq_unit
+ wn=1.5u lnm=0.13u wp=0.25u ngp=1 wc1=0.468u ngc1=1 wc2=0.72u ngc2=1 wf=0.15u ld=1.2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=2u wk=1u wcn=2u wmt=2u lrf=80u wg2p=1.8u wg2n=0.9u
* unit 2 (L(2) = 510 mV): TIQ 1.32u/0.13u n, 0.47u p (L reaches the tap at ss 1.26 V); coarse 0.53u, 1u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 80u; MIM 2u x 2u, TRIM mux 2u; G2 1.8u/0.9u
XU2 VH TAP2 TRIM TRIMB C1_2 C2_2 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 T2 VDDA VSS tiq_unit
+ wn=1.32u lnm=0.13u wp=0.47u ngp=1 wc1=0.53u ngc1=1 wc2=1u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=2u wmt=2u lrf=80u wg2p=1.8u wg2n=0.9u
* unit 3 (L(3) = 525 mV): TIQ 1.15u/0.13u n, 0.58u p (L reaches the tap at ss 1.26 V); coarse 0.788u, 1.37u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.14u x 1.14u
XU3 VH TAP3 TRIM TRIMB C1_3 C2_3 F3_0 F3_1 F3_2 F3_3 F3_4 F3_5 T3 VDDA VSS tiq_unit
+ wn=1.15u lnm=0.13u wp=0.58u ngp=1 wc1=0.788u ngc1=1 wc2=1.37u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=1.14u lrf=40u
* unit 4 (L(4) = 540 mV): TIQ 1.01u/0.13u n, 0.8u p (L reaches the tap at ss 1.26 V); coarse 1.036u, 1.84u; fine wf 0.15u, ld 2u, ldh 12u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.14u x 1.14u
XU4 VH TAP4 TRIM TRIMB C1_4 C2_4 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 T4 VDDA VSS tiq_unit
+ wn=1.01u lnm=0.13u wp=0.8u ngp=1 wc1=1.036u ngc1=1 wc2=1.84u ngc2=1 wf=0.15u ld=2u ldh=12u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=1u wcn=1.14u lrf=40u
* unit 5 (L(5) = 555 mV): TIQ 0.622u/0.13u n, 0.854u p; coarse 1.72u, 0.854u; fine wf 0.15u, ld 2.86u, ldh 17.1u; mux n 8u, p 12u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU5 VH TAP5 TRIM TRIMB C1_5 C2_5 F5_0 F5_1 F5_2 F5_3 F5_4 F5_5 T5 VDDA VSS tiq_unit
+ wn=0.622u lnm=0.13u wp=0.854u ngp=1 wc1=1.72u ngc1=1 wc2=0.854u ngc2=1 wf=0.15u ld=2.86u ldh=17.1u
+ wma=8u nga=4 wmb=12u ngb=5 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 6 (L(6) = 570 mV): TIQ 0.545u/0.13u n, 1.02u p; coarse 2.05u, 1.02u; fine wf 0.15u, ld 2.86u, ldh 17.1u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU6 VH TAP6 TRIM TRIMB C1_6 C2_6 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 T6 VDDA VSS tiq_unit
+ wn=0.545u lnm=0.13u wp=1.02u ngp=1 wc1=2.05u ngc1=1 wc2=1.02u ngc2=1 wf=0.15u ld=2.86u ldh=17.1u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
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
* unit 10 (L(10) = 630 mV): TIQ 0.182u/0.13u n, 2.46u p; coarse 3.77u, 1.89u; fine wf 0.15u, ld 4.44u, ldh 26.7u; mux n 8u, p 16u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU10 VH TAP10 TRIM TRIMB C1_10 C2_10 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 T10 VDDA VSS tiq_unit
+ wn=0.182u lnm=0.13u wp=2.46u ngp=1 wc1=3.77u ngc1=2 wc2=1.89u ngc2=1 wf=0.15u ld=4.44u ldh=26.7u
+ wma=8u nga=4 wmb=16u ngb=7 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 11 (L(11) = 645 mV): TIQ 0.15u/0.13u n, 3.6u p; coarse 4.68u, 2.34u; fine wf 0.15u, ld 5u, ldh 30u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU11 VH TAP11 TRIM TRIMB C1_11 C2_11 F11_0 F11_1 F11_2 F11_3 F11_4 F11_5 T11 VDDA VSS tiq_unit
+ wn=0.15u lnm=0.13u wp=3.6u ngp=2 wc1=4.68u ngc1=2 wc2=2.34u ngc2=1 wf=0.15u ld=5u ldh=30u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 12 (L(12) = 660 mV): TIQ 0.15u/8u n, 2.73u p; coarse 4.1u, 2.27u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU12 VH TAP12 TRIM TRIMB C1_12 C2_12 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 T12 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=2.73u ngp=2 wc1=4.1u ngc1=2 wc2=2.27u ngc2=1 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 13 (L(13) = 675 mV): TIQ 0.15u/8u n, 3u p; coarse 5.1u, 3.83u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u
XU13 VH TAP13 TRIM TRIMB C1_13 C2_13 F13_0 F13_1 F13_2 F13_3 F13_4 F13_5 T13 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=3u ngp=2 wc1=5.1u ngc1=3 wc2=3.83u ngc2=2 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u
* unit 14 (L(14) = 690 mV): TIQ 0.15u/8u n, 3.46u p; coarse 5.35u, 7.15u; fine wf 0.15u, ld 6u, ldh 40u; mux n 12u, p 24u; shunt rppd l 40u; MIM 1.14u x 1.14u; clamps 0.15u/2u; G2 1.2u/0.6u
XU14 VH TAP14 TRIM TRIMB C1_14 C2_14 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 T14 VDDA VSS tiq_unit
+ wn=0.15u lnm=8u wp=3.46u ngp=2 wc1=5.35u ngc1=3 wc2=7.15u ngc2=3 wf=0.15u ld=6u ldh=40u
+ wma=12u nga=5 wmb=24u ngb=10 wg1p=2u wg1n=1u wk=0.15u lk=2u wcn=1.14u lrf=40u wg2p=1.2u wg2n=0.6u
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
