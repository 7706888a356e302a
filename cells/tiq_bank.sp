* tiq_bank - the 15 TIQ comparators of the flash ADC on the shared hold node VH
*
* Unit k compares VH (ADC mode) or its ladder tap TAPk (TRIM mode) against its own threshold;
* its PMOS width puts range N at FINE 32 on L(k) = 0.48 V + k x 15 mV at typical (the untrimmed
* code). Coarse legs (L = 0.25 um, short to keep the input load down) scale with the unit's PMOS.
* Units 1-7: TIQ NMOS 1/0.5 um, fine LSB segment r0 = 250 ohm; wc1 = 0.65 wp, wc2 = 1.57 wp:
*   coarse steps ~58 (N-L) and ~63 mV (H-N), fine ranges 64 to 80 mV, overlaps ~16 mV at tt.
* Units 8-15: a weaker TIQ NMOS 0.5/1 um, so the upper thresholds come without a huge PMOS; the
*   smaller current is made up by r0 = 680 ohm; wc1 = 0.75 wp, wc2 = 2.7 wp: coarse steps ~56 (N-L)
*   and ~65 mV (H-N), fine ranges 73 to 83 mV, overlaps ~8 (H/N) and ~26 mV (N/L) at tt. These
*   units follow VDDA and the process most (-75 mV at ss 1.14 V 0 C for unit 15), so their reach
*   upward (H FINE 0 - N FINE 32, ~95 mV) is the larger one.
* wp from the N FINE 32 threshold of one unit versus wp (tt, 1.2 V, 27 C), interpolated in ln(wp):
* ~80 mV per e-fold for units 1-7, 50 to 75 mV per e-fold for units 8-15.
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
* unit 1: N FINE 32 on L(1) = 495 mV
XU1 VH TAP1 TRIM TRIMB C1_1 C2_1 F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 T1 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.330u lp=0.5u wc1=0.215u wc2=0.520u lc=0.25u r0=250 ws0=32u
* unit 2: N FINE 32 on L(2) = 510 mV
XU2 VH TAP2 TRIM TRIMB C1_2 C2_2 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 T2 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.395u lp=0.5u wc1=0.255u wc2=0.620u lc=0.25u r0=250 ws0=32u
* unit 3: N FINE 32 on L(3) = 525 mV
XU3 VH TAP3 TRIM TRIMB C1_3 C2_3 F3_0 F3_1 F3_2 F3_3 F3_4 F3_5 T3 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.475u lp=0.5u wc1=0.310u wc2=0.745u lc=0.25u r0=250 ws0=32u
* unit 4: N FINE 32 on L(4) = 540 mV
XU4 VH TAP4 TRIM TRIMB C1_4 C2_4 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 T4 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.570u lp=0.5u wc1=0.370u wc2=0.895u lc=0.25u r0=250 ws0=32u
* unit 5: N FINE 32 on L(5) = 555 mV
XU5 VH TAP5 TRIM TRIMB C1_5 C2_5 F5_0 F5_1 F5_2 F5_3 F5_4 F5_5 T5 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.685u lp=0.5u wc1=0.445u wc2=1.075u lc=0.25u r0=250 ws0=32u
* unit 6: N FINE 32 on L(6) = 570 mV
XU6 VH TAP6 TRIM TRIMB C1_6 C2_6 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 T6 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.825u lp=0.5u wc1=0.535u wc2=1.295u lc=0.25u r0=250 ws0=32u
* unit 7: N FINE 32 on L(7) = 585 mV
XU7 VH TAP7 TRIM TRIMB C1_7 C2_7 F7_0 F7_1 F7_2 F7_3 F7_4 F7_5 T7 VDDA VSS tiq_unit
+ wn=1u lnn=0.5u wp=0.990u lp=0.5u wc1=0.645u wc2=1.555u lc=0.25u r0=250 ws0=32u
* unit 8: N FINE 32 on L(8) = 600 mV
XU8 VH TAP8 TRIM TRIMB C1_8 C2_8 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 T8 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=0.400u lp=0.5u wc1=0.300u wc2=1.080u lc=0.25u r0=680 ws0=32u
* unit 9: N FINE 32 on L(9) = 615 mV
XU9 VH TAP9 TRIM TRIMB C1_9 C2_9 F9_0 F9_1 F9_2 F9_3 F9_4 F9_5 T9 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=0.485u lp=0.5u wc1=0.365u wc2=1.310u lc=0.25u r0=680 ws0=32u
* unit 10: N FINE 32 on L(10) = 630 mV
XU10 VH TAP10 TRIM TRIMB C1_10 C2_10 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 T10 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=0.585u lp=0.5u wc1=0.440u wc2=1.580u lc=0.25u r0=680 ws0=32u
* unit 11: N FINE 32 on L(11) = 645 mV
XU11 VH TAP11 TRIM TRIMB C1_11 C2_11 F11_0 F11_1 F11_2 F11_3 F11_4 F11_5 T11 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=0.715u lp=0.5u wc1=0.535u wc2=1.930u lc=0.25u r0=680 ws0=32u
* unit 12: N FINE 32 on L(12) = 660 mV
XU12 VH TAP12 TRIM TRIMB C1_12 C2_12 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 T12 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=0.875u lp=0.5u wc1=0.655u wc2=2.365u lc=0.25u r0=680 ws0=32u
* unit 13: N FINE 32 on L(13) = 675 mV
XU13 VH TAP13 TRIM TRIMB C1_13 C2_13 F13_0 F13_1 F13_2 F13_3 F13_4 F13_5 T13 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=1.085u lp=0.5u wc1=0.815u wc2=2.930u lc=0.25u r0=680 ws0=32u
* unit 14: N FINE 32 on L(14) = 690 mV
XU14 VH TAP14 TRIM TRIMB C1_14 C2_14 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 T14 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=1.350u lp=0.5u wc1=1.015u wc2=3.645u lc=0.25u r0=680 ws0=32u
* unit 15: N FINE 32 on L(15) = 705 mV
XU15 VH TAP15 TRIM TRIMB C1_15 C2_15 F15_0 F15_1 F15_2 F15_3 F15_4 F15_5 T15 VDDA VSS tiq_unit
+ wn=0.5u lnn=1u wp=1.715u lp=0.5u wc1=1.285u wc2=4.630u lc=0.25u r0=680 ws0=32u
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
