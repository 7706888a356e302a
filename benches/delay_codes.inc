* delay_codes.inc - trim code lines of the 15 units for the delay bench (benches/delay.sp)
*
* Global code (the search): VGX stands for the controller's step counter g = 0..191; the
* B-sources decode it as rtl/trim_ctrl.sv does (range = floor(g/64): H C1 = C2 = 1, N C1 = 1,
* L none; FINE = g mod 64 on F0..F5), each times the enable VEN (1 in the search, 0 otherwise).
* They are the bench's stimulus (the controller's counter and decode), not part of the IP: the
* lines reach the units through the 1 kohm below, as from kit cells.
* Unit lines: each code line of unit k has its own DC source in series with the global line,
* VC1_k and VC2_k (coarse), VF0_k..VF5_k (FINE bits), then 1 kohm to the unit (a kit cell's
* output: the controller's outputs drive these lines in the top). In the search (search_on = 1)
* the unit sources are 0 and the global lines carry g; otherwise the global lines are 0 and the
* unit sources carry each unit's code, the parameters c1_k, c2_k, f0_k..f5_k. The deck sets
* them with alterparam, which outlives its resets. Netlist values: every unit at N (C1 = 1,
* C2 = 0), FINE 32 (F5 = 1).
VGX  gx 0 0
VEN  en 0 {search_on}
.param search_on=0
.param c1_1={vdd} c2_1=0 f0_1=0 f1_1=0 f2_1=0 f3_1=0 f4_1=0 f5_1={vdd}
.param c1_2={vdd} c2_2=0 f0_2=0 f1_2=0 f2_2=0 f3_2=0 f4_2=0 f5_2={vdd}
.param c1_3={vdd} c2_3=0 f0_3=0 f1_3=0 f2_3=0 f3_3=0 f4_3=0 f5_3={vdd}
.param c1_4={vdd} c2_4=0 f0_4=0 f1_4=0 f2_4=0 f3_4=0 f4_4=0 f5_4={vdd}
.param c1_5={vdd} c2_5=0 f0_5=0 f1_5=0 f2_5=0 f3_5=0 f4_5=0 f5_5={vdd}
.param c1_6={vdd} c2_6=0 f0_6=0 f1_6=0 f2_6=0 f3_6=0 f4_6=0 f5_6={vdd}
.param c1_7={vdd} c2_7=0 f0_7=0 f1_7=0 f2_7=0 f3_7=0 f4_7=0 f5_7={vdd}
.param c1_8={vdd} c2_8=0 f0_8=0 f1_8=0 f2_8=0 f3_8=0 f4_8=0 f5_8={vdd}
.param c1_9={vdd} c2_9=0 f0_9=0 f1_9=0 f2_9=0 f3_9=0 f4_9=0 f5_9={vdd}
.param c1_10={vdd} c2_10=0 f0_10=0 f1_10=0 f2_10=0 f3_10=0 f4_10=0 f5_10={vdd}
.param c1_11={vdd} c2_11=0 f0_11=0 f1_11=0 f2_11=0 f3_11=0 f4_11=0 f5_11={vdd}
.param c1_12={vdd} c2_12=0 f0_12=0 f1_12=0 f2_12=0 f3_12=0 f4_12=0 f5_12={vdd}
.param c1_13={vdd} c2_13=0 f0_13=0 f1_13=0 f2_13=0 f3_13=0 f4_13=0 f5_13={vdd}
.param c1_14={vdd} c2_14=0 f0_14=0 f1_14=0 f2_14=0 f3_14=0 f4_14=0 f5_14={vdd}
.param c1_15={vdd} c2_15=0 f0_15=0 f1_15=0 f2_15=0 f3_15=0 f4_15=0 f5_15={vdd}
* g rounded, and FINE = g mod 64 (integers; the small offsets keep floor() off its steps)
BGR  gr 0 V = floor(V(gx) + 0.5)
BGFI gfi 0 V = V(gr) - 64*floor(V(gr)/64 + 1e-6)
BGC1 gc1 0 V = V(en)*(V(gr) < 127.5 ? {vdd} : 0)
BGC2 gc2 0 V = V(en)*(V(gr) < 63.5 ? {vdd} : 0)
BGF0 gf0 0 V = V(en)*{vdd}*(floor(V(gfi)/1 + 1e-6) - 2*floor(V(gfi)/2 + 1e-6))
BGF1 gf1 0 V = V(en)*{vdd}*(floor(V(gfi)/2 + 1e-6) - 2*floor(V(gfi)/4 + 1e-6))
BGF2 gf2 0 V = V(en)*{vdd}*(floor(V(gfi)/4 + 1e-6) - 2*floor(V(gfi)/8 + 1e-6))
BGF3 gf3 0 V = V(en)*{vdd}*(floor(V(gfi)/8 + 1e-6) - 2*floor(V(gfi)/16 + 1e-6))
BGF4 gf4 0 V = V(en)*{vdd}*(floor(V(gfi)/16 + 1e-6) - 2*floor(V(gfi)/32 + 1e-6))
BGF5 gf5 0 V = V(en)*{vdd}*(floor(V(gfi)/32 + 1e-6) - 2*floor(V(gfi)/64 + 1e-6))
* unit 1
VC1_1 c1s_1 gc1 {c1_1*(1-search_on)}
RC1_1 c1s_1 C1_1 1k
VC2_1 c2s_1 gc2 {c2_1*(1-search_on)}
RC2_1 c2s_1 C2_1 1k
VF0_1 f0s_1 gf0 {f0_1*(1-search_on)}
RF0_1 f0s_1 F1_0 1k
VF1_1 f1s_1 gf1 {f1_1*(1-search_on)}
RF1_1 f1s_1 F1_1 1k
VF2_1 f2s_1 gf2 {f2_1*(1-search_on)}
RF2_1 f2s_1 F1_2 1k
VF3_1 f3s_1 gf3 {f3_1*(1-search_on)}
RF3_1 f3s_1 F1_3 1k
VF4_1 f4s_1 gf4 {f4_1*(1-search_on)}
RF4_1 f4s_1 F1_4 1k
VF5_1 f5s_1 gf5 {f5_1*(1-search_on)}
RF5_1 f5s_1 F1_5 1k
* unit 2
VC1_2 c1s_2 gc1 {c1_2*(1-search_on)}
RC1_2 c1s_2 C1_2 1k
VC2_2 c2s_2 gc2 {c2_2*(1-search_on)}
RC2_2 c2s_2 C2_2 1k
VF0_2 f0s_2 gf0 {f0_2*(1-search_on)}
RF0_2 f0s_2 F2_0 1k
VF1_2 f1s_2 gf1 {f1_2*(1-search_on)}
RF1_2 f1s_2 F2_1 1k
VF2_2 f2s_2 gf2 {f2_2*(1-search_on)}
RF2_2 f2s_2 F2_2 1k
VF3_2 f3s_2 gf3 {f3_2*(1-search_on)}
RF3_2 f3s_2 F2_3 1k
VF4_2 f4s_2 gf4 {f4_2*(1-search_on)}
RF4_2 f4s_2 F2_4 1k
VF5_2 f5s_2 gf5 {f5_2*(1-search_on)}
RF5_2 f5s_2 F2_5 1k
* unit 3
VC1_3 c1s_3 gc1 {c1_3*(1-search_on)}
RC1_3 c1s_3 C1_3 1k
VC2_3 c2s_3 gc2 {c2_3*(1-search_on)}
RC2_3 c2s_3 C2_3 1k
VF0_3 f0s_3 gf0 {f0_3*(1-search_on)}
RF0_3 f0s_3 F3_0 1k
VF1_3 f1s_3 gf1 {f1_3*(1-search_on)}
RF1_3 f1s_3 F3_1 1k
VF2_3 f2s_3 gf2 {f2_3*(1-search_on)}
RF2_3 f2s_3 F3_2 1k
VF3_3 f3s_3 gf3 {f3_3*(1-search_on)}
RF3_3 f3s_3 F3_3 1k
VF4_3 f4s_3 gf4 {f4_3*(1-search_on)}
RF4_3 f4s_3 F3_4 1k
VF5_3 f5s_3 gf5 {f5_3*(1-search_on)}
RF5_3 f5s_3 F3_5 1k
* unit 4
VC1_4 c1s_4 gc1 {c1_4*(1-search_on)}
RC1_4 c1s_4 C1_4 1k
VC2_4 c2s_4 gc2 {c2_4*(1-search_on)}
RC2_4 c2s_4 C2_4 1k
VF0_4 f0s_4 gf0 {f0_4*(1-search_on)}
RF0_4 f0s_4 F4_0 1k
VF1_4 f1s_4 gf1 {f1_4*(1-search_on)}
RF1_4 f1s_4 F4_1 1k
VF2_4 f2s_4 gf2 {f2_4*(1-search_on)}
RF2_4 f2s_4 F4_2 1k
VF3_4 f3s_4 gf3 {f3_4*(1-search_on)}
RF3_4 f3s_4 F4_3 1k
VF4_4 f4s_4 gf4 {f4_4*(1-search_on)}
RF4_4 f4s_4 F4_4 1k
VF5_4 f5s_4 gf5 {f5_4*(1-search_on)}
RF5_4 f5s_4 F4_5 1k
* unit 5
VC1_5 c1s_5 gc1 {c1_5*(1-search_on)}
RC1_5 c1s_5 C1_5 1k
VC2_5 c2s_5 gc2 {c2_5*(1-search_on)}
RC2_5 c2s_5 C2_5 1k
VF0_5 f0s_5 gf0 {f0_5*(1-search_on)}
RF0_5 f0s_5 F5_0 1k
VF1_5 f1s_5 gf1 {f1_5*(1-search_on)}
RF1_5 f1s_5 F5_1 1k
VF2_5 f2s_5 gf2 {f2_5*(1-search_on)}
RF2_5 f2s_5 F5_2 1k
VF3_5 f3s_5 gf3 {f3_5*(1-search_on)}
RF3_5 f3s_5 F5_3 1k
VF4_5 f4s_5 gf4 {f4_5*(1-search_on)}
RF4_5 f4s_5 F5_4 1k
VF5_5 f5s_5 gf5 {f5_5*(1-search_on)}
RF5_5 f5s_5 F5_5 1k
* unit 6
VC1_6 c1s_6 gc1 {c1_6*(1-search_on)}
RC1_6 c1s_6 C1_6 1k
VC2_6 c2s_6 gc2 {c2_6*(1-search_on)}
RC2_6 c2s_6 C2_6 1k
VF0_6 f0s_6 gf0 {f0_6*(1-search_on)}
RF0_6 f0s_6 F6_0 1k
VF1_6 f1s_6 gf1 {f1_6*(1-search_on)}
RF1_6 f1s_6 F6_1 1k
VF2_6 f2s_6 gf2 {f2_6*(1-search_on)}
RF2_6 f2s_6 F6_2 1k
VF3_6 f3s_6 gf3 {f3_6*(1-search_on)}
RF3_6 f3s_6 F6_3 1k
VF4_6 f4s_6 gf4 {f4_6*(1-search_on)}
RF4_6 f4s_6 F6_4 1k
VF5_6 f5s_6 gf5 {f5_6*(1-search_on)}
RF5_6 f5s_6 F6_5 1k
* unit 7
VC1_7 c1s_7 gc1 {c1_7*(1-search_on)}
RC1_7 c1s_7 C1_7 1k
VC2_7 c2s_7 gc2 {c2_7*(1-search_on)}
RC2_7 c2s_7 C2_7 1k
VF0_7 f0s_7 gf0 {f0_7*(1-search_on)}
RF0_7 f0s_7 F7_0 1k
VF1_7 f1s_7 gf1 {f1_7*(1-search_on)}
RF1_7 f1s_7 F7_1 1k
VF2_7 f2s_7 gf2 {f2_7*(1-search_on)}
RF2_7 f2s_7 F7_2 1k
VF3_7 f3s_7 gf3 {f3_7*(1-search_on)}
RF3_7 f3s_7 F7_3 1k
VF4_7 f4s_7 gf4 {f4_7*(1-search_on)}
RF4_7 f4s_7 F7_4 1k
VF5_7 f5s_7 gf5 {f5_7*(1-search_on)}
RF5_7 f5s_7 F7_5 1k
* unit 8
VC1_8 c1s_8 gc1 {c1_8*(1-search_on)}
RC1_8 c1s_8 C1_8 1k
VC2_8 c2s_8 gc2 {c2_8*(1-search_on)}
RC2_8 c2s_8 C2_8 1k
VF0_8 f0s_8 gf0 {f0_8*(1-search_on)}
RF0_8 f0s_8 F8_0 1k
VF1_8 f1s_8 gf1 {f1_8*(1-search_on)}
RF1_8 f1s_8 F8_1 1k
VF2_8 f2s_8 gf2 {f2_8*(1-search_on)}
RF2_8 f2s_8 F8_2 1k
VF3_8 f3s_8 gf3 {f3_8*(1-search_on)}
RF3_8 f3s_8 F8_3 1k
VF4_8 f4s_8 gf4 {f4_8*(1-search_on)}
RF4_8 f4s_8 F8_4 1k
VF5_8 f5s_8 gf5 {f5_8*(1-search_on)}
RF5_8 f5s_8 F8_5 1k
* unit 9
VC1_9 c1s_9 gc1 {c1_9*(1-search_on)}
RC1_9 c1s_9 C1_9 1k
VC2_9 c2s_9 gc2 {c2_9*(1-search_on)}
RC2_9 c2s_9 C2_9 1k
VF0_9 f0s_9 gf0 {f0_9*(1-search_on)}
RF0_9 f0s_9 F9_0 1k
VF1_9 f1s_9 gf1 {f1_9*(1-search_on)}
RF1_9 f1s_9 F9_1 1k
VF2_9 f2s_9 gf2 {f2_9*(1-search_on)}
RF2_9 f2s_9 F9_2 1k
VF3_9 f3s_9 gf3 {f3_9*(1-search_on)}
RF3_9 f3s_9 F9_3 1k
VF4_9 f4s_9 gf4 {f4_9*(1-search_on)}
RF4_9 f4s_9 F9_4 1k
VF5_9 f5s_9 gf5 {f5_9*(1-search_on)}
RF5_9 f5s_9 F9_5 1k
* unit 10
VC1_10 c1s_10 gc1 {c1_10*(1-search_on)}
RC1_10 c1s_10 C1_10 1k
VC2_10 c2s_10 gc2 {c2_10*(1-search_on)}
RC2_10 c2s_10 C2_10 1k
VF0_10 f0s_10 gf0 {f0_10*(1-search_on)}
RF0_10 f0s_10 F10_0 1k
VF1_10 f1s_10 gf1 {f1_10*(1-search_on)}
RF1_10 f1s_10 F10_1 1k
VF2_10 f2s_10 gf2 {f2_10*(1-search_on)}
RF2_10 f2s_10 F10_2 1k
VF3_10 f3s_10 gf3 {f3_10*(1-search_on)}
RF3_10 f3s_10 F10_3 1k
VF4_10 f4s_10 gf4 {f4_10*(1-search_on)}
RF4_10 f4s_10 F10_4 1k
VF5_10 f5s_10 gf5 {f5_10*(1-search_on)}
RF5_10 f5s_10 F10_5 1k
* unit 11
VC1_11 c1s_11 gc1 {c1_11*(1-search_on)}
RC1_11 c1s_11 C1_11 1k
VC2_11 c2s_11 gc2 {c2_11*(1-search_on)}
RC2_11 c2s_11 C2_11 1k
VF0_11 f0s_11 gf0 {f0_11*(1-search_on)}
RF0_11 f0s_11 F11_0 1k
VF1_11 f1s_11 gf1 {f1_11*(1-search_on)}
RF1_11 f1s_11 F11_1 1k
VF2_11 f2s_11 gf2 {f2_11*(1-search_on)}
RF2_11 f2s_11 F11_2 1k
VF3_11 f3s_11 gf3 {f3_11*(1-search_on)}
RF3_11 f3s_11 F11_3 1k
VF4_11 f4s_11 gf4 {f4_11*(1-search_on)}
RF4_11 f4s_11 F11_4 1k
VF5_11 f5s_11 gf5 {f5_11*(1-search_on)}
RF5_11 f5s_11 F11_5 1k
* unit 12
VC1_12 c1s_12 gc1 {c1_12*(1-search_on)}
RC1_12 c1s_12 C1_12 1k
VC2_12 c2s_12 gc2 {c2_12*(1-search_on)}
RC2_12 c2s_12 C2_12 1k
VF0_12 f0s_12 gf0 {f0_12*(1-search_on)}
RF0_12 f0s_12 F12_0 1k
VF1_12 f1s_12 gf1 {f1_12*(1-search_on)}
RF1_12 f1s_12 F12_1 1k
VF2_12 f2s_12 gf2 {f2_12*(1-search_on)}
RF2_12 f2s_12 F12_2 1k
VF3_12 f3s_12 gf3 {f3_12*(1-search_on)}
RF3_12 f3s_12 F12_3 1k
VF4_12 f4s_12 gf4 {f4_12*(1-search_on)}
RF4_12 f4s_12 F12_4 1k
VF5_12 f5s_12 gf5 {f5_12*(1-search_on)}
RF5_12 f5s_12 F12_5 1k
* unit 13
VC1_13 c1s_13 gc1 {c1_13*(1-search_on)}
RC1_13 c1s_13 C1_13 1k
VC2_13 c2s_13 gc2 {c2_13*(1-search_on)}
RC2_13 c2s_13 C2_13 1k
VF0_13 f0s_13 gf0 {f0_13*(1-search_on)}
RF0_13 f0s_13 F13_0 1k
VF1_13 f1s_13 gf1 {f1_13*(1-search_on)}
RF1_13 f1s_13 F13_1 1k
VF2_13 f2s_13 gf2 {f2_13*(1-search_on)}
RF2_13 f2s_13 F13_2 1k
VF3_13 f3s_13 gf3 {f3_13*(1-search_on)}
RF3_13 f3s_13 F13_3 1k
VF4_13 f4s_13 gf4 {f4_13*(1-search_on)}
RF4_13 f4s_13 F13_4 1k
VF5_13 f5s_13 gf5 {f5_13*(1-search_on)}
RF5_13 f5s_13 F13_5 1k
* unit 14
VC1_14 c1s_14 gc1 {c1_14*(1-search_on)}
RC1_14 c1s_14 C1_14 1k
VC2_14 c2s_14 gc2 {c2_14*(1-search_on)}
RC2_14 c2s_14 C2_14 1k
VF0_14 f0s_14 gf0 {f0_14*(1-search_on)}
RF0_14 f0s_14 F14_0 1k
VF1_14 f1s_14 gf1 {f1_14*(1-search_on)}
RF1_14 f1s_14 F14_1 1k
VF2_14 f2s_14 gf2 {f2_14*(1-search_on)}
RF2_14 f2s_14 F14_2 1k
VF3_14 f3s_14 gf3 {f3_14*(1-search_on)}
RF3_14 f3s_14 F14_3 1k
VF4_14 f4s_14 gf4 {f4_14*(1-search_on)}
RF4_14 f4s_14 F14_4 1k
VF5_14 f5s_14 gf5 {f5_14*(1-search_on)}
RF5_14 f5s_14 F14_5 1k
* unit 15
VC1_15 c1s_15 gc1 {c1_15*(1-search_on)}
RC1_15 c1s_15 C1_15 1k
VC2_15 c2s_15 gc2 {c2_15*(1-search_on)}
RC2_15 c2s_15 C2_15 1k
VF0_15 f0s_15 gf0 {f0_15*(1-search_on)}
RF0_15 f0s_15 F15_0 1k
VF1_15 f1s_15 gf1 {f1_15*(1-search_on)}
RF1_15 f1s_15 F15_1 1k
VF2_15 f2s_15 gf2 {f2_15*(1-search_on)}
RF2_15 f2s_15 F15_2 1k
VF3_15 f3s_15 gf3 {f3_15*(1-search_on)}
RF3_15 f3s_15 F15_3 1k
VF4_15 f4s_15 gf4 {f4_15*(1-search_on)}
RF4_15 f4s_15 F15_4 1k
VF5_15 f5s_15 gf5 {f5_15*(1-search_on)}
RF5_15 f5s_15 F15_5 1k
