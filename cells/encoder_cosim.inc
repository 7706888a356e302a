* encoder_cosim - GENERATED FILE: written by scripts/gen_encoder_cosim.tcl from cells/encoder.sp.
* The encoder for the slow 250 MS/s ramps: its registers on transistors, its bubble correction
* and thermometer-to-binary gates as the kit's Verilog cell models in d_cosim
* (build/rtl/logic_cosim.vvp from 'make rtl'). The gates have zero delay there, so
* this view stays out of every run that times the encoder (ramp500, the sine, the encoder
* bench), and the gates' supply current is not simulated.
.subckt encoder_cosim T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK RST_N Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 BL0 BL1 BL2 BL3 VDDD VSS
* registers and their wire loads, as in cells/encoder.sp
XFF1 Q1 CLK T1 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF2 Q2 CLK T2 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF3 Q3 CLK T3 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF4 Q4 CLK T4 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF5 Q5 CLK T5 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF6 Q6 CLK T6 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF7 Q7 CLK T7 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF8 Q8 CLK T8 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF9 Q9 CLK T9 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF10 Q10 CLK T10 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF11 Q11 CLK T11 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF12 Q12 CLK T12 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF13 Q13 CLK T13 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF14 Q14 CLK T14 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF15 Q15 CLK T15 RST_N VDDD VSS sg13g2_dfrbpq_1
CWQ1 Q1 VSS 3f
CWQ2 Q2 VSS 3f
CWQ3 Q3 VSS 3f
CWQ4 Q4 VSS 3f
CWQ5 Q5 VSS 3f
CWQ6 Q6 VSS 3f
CWQ7 Q7 VSS 3f
CWQ8 Q8 VSS 3f
CWQ9 Q9 VSS 3f
CWQ10 Q10 VSS 3f
CWQ11 Q11 VSS 3f
CWQ12 Q12 VSS 3f
CWQ13 Q13 VSS 3f
CWQ14 Q14 VSS 3f
CWQ15 Q15 VSS 3f
* input pins of the gates in d_cosim, 3 fF each (kit Liberty, typical)
CPINQ1 Q1 VSS 9f
CPINQ2 Q2 VSS 12f
CPINQ3 Q3 VSS 15f
CPINQ4 Q4 VSS 15f
CPINQ5 Q5 VSS 15f
CPINQ6 Q6 VSS 15f
CPINQ7 Q7 VSS 15f
CPINQ8 Q8 VSS 15f
CPINQ9 Q9 VSS 15f
CPINQ10 Q10 VSS 15f
CPINQ11 Q11 VSS 15f
CPINQ12 Q12 VSS 15f
CPINQ13 Q13 VSS 15f
CPINQ14 Q14 VSS 12f
CPINQ15 Q15 VSS 9f
* the last gate's output stage on transistors: outdrv's registers see a kit cell's edge
XOB0 B0 BL0 VDDD VSS sg13g2_buf_1
XOB1 B1 BL1 VDDD VSS sg13g2_buf_1
XOB2 B2 BL2 VDDD VSS sg13g2_buf_1
XOB3 B3 BL3 VDDD VSS sg13g2_buf_1
.ends encoder_cosim

* logic_cosim - trim_ctrl_cosim (cells/trim_ctrl_cosim.inc) with the encoder's gates in the
* same Icarus image: inputs Q1..Q15, RST_N, CLK; outputs the controller's lines, then BL0..BL3.
.subckt logic_cosim CLK RST_N
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 TRIM C1N_1 C1N_2 C1N_3 C1N_4 C1N_5 C1N_6 C1N_7 C1N_8
+ C1N_9 C1N_10 C1N_11 C1N_12 C1N_13 C1N_14 C1N_15 C2N_1 C2N_2 C2N_3 C2N_4 C2N_5
+ C2N_6 C2N_7 C2N_8 C2N_9 C2N_10 C2N_11 C2N_12 C2N_13 C2N_14 C2N_15 F1N_0 F1N_1
+ F1N_2 F1N_3 F1N_4 F1N_5 F2N_0 F2N_1 F2N_2 F2N_3 F2N_4 F2N_5 F3N_0 F3N_1
+ F3N_2 F3N_3 F3N_4 F3N_5 F4N_0 F4N_1 F4N_2 F4N_3 F4N_4 F4N_5 F5N_0 F5N_1
+ F5N_2 F5N_3 F5N_4 F5N_5 F6N_0 F6N_1 F6N_2 F6N_3 F6N_4 F6N_5 F7N_0 F7N_1
+ F7N_2 F7N_3 F7N_4 F7N_5 F8N_0 F8N_1 F8N_2 F8N_3 F8N_4 F8N_5 F9N_0 F9N_1
+ F9N_2 F9N_3 F9N_4 F9N_5 F10N_0 F10N_1 F10N_2 F10N_3 F10N_4 F10N_5 F11N_0 F11N_1
+ F11N_2 F11N_3 F11N_4 F11N_5 F12N_0 F12N_1 F12N_2 F12N_3 F12N_4 F12N_5 F13N_0 F13N_1
+ F13N_2 F13N_3 F13N_4 F13N_5 F14N_0 F14N_1 F14N_2 F14N_3 F14N_4 F14N_5 F15N_0 F15N_1
+ F15N_2 F15N_3 F15N_4 F15N_5 DONE FAIL BL0 BL1 BL2 BL3
ABRQ [
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15
+ ] [
+ d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15
+ ] logic_adcb
ABRC [ RST_N CLK ] [ d_rst_n d_clk ] logic_adcb
ACTRL [
+ d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15 d_rst_n d_clk
+ ] [
+ d_trim d_c1_1 d_c1_2 d_c1_3 d_c1_4 d_c1_5 d_c1_6 d_c1_7 d_c1_8 d_c1_9 d_c1_10 d_c1_11
+ d_c1_12 d_c1_13 d_c1_14 d_c1_15 d_c2_1 d_c2_2 d_c2_3 d_c2_4 d_c2_5 d_c2_6 d_c2_7 d_c2_8
+ d_c2_9 d_c2_10 d_c2_11 d_c2_12 d_c2_13 d_c2_14 d_c2_15 d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f1_4
+ d_f1_5 d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_f2_4 d_f2_5 d_f3_0 d_f3_1 d_f3_2 d_f3_3 d_f3_4
+ d_f3_5 d_f4_0 d_f4_1 d_f4_2 d_f4_3 d_f4_4 d_f4_5 d_f5_0 d_f5_1 d_f5_2 d_f5_3 d_f5_4
+ d_f5_5 d_f6_0 d_f6_1 d_f6_2 d_f6_3 d_f6_4 d_f6_5 d_f7_0 d_f7_1 d_f7_2 d_f7_3 d_f7_4
+ d_f7_5 d_f8_0 d_f8_1 d_f8_2 d_f8_3 d_f8_4 d_f8_5 d_f9_0 d_f9_1 d_f9_2 d_f9_3 d_f9_4
+ d_f9_5 d_f10_0 d_f10_1 d_f10_2 d_f10_3 d_f10_4 d_f10_5 d_f11_0 d_f11_1 d_f11_2 d_f11_3 d_f11_4
+ d_f11_5 d_f12_0 d_f12_1 d_f12_2 d_f12_3 d_f12_4 d_f12_5 d_f13_0 d_f13_1 d_f13_2 d_f13_3 d_f13_4
+ d_f13_5 d_f14_0 d_f14_1 d_f14_2 d_f14_3 d_f14_4 d_f14_5 d_f15_0 d_f15_1 d_f15_2 d_f15_3 d_f15_4
+ d_f15_5 d_done d_fail d_b0 d_b1 d_b2 d_b3
+ ] logic_vlog
ABRO [
+ d_trim d_c1_1 d_c1_2 d_c1_3 d_c1_4 d_c1_5 d_c1_6 d_c1_7 d_c1_8 d_c1_9 d_c1_10 d_c1_11
+ d_c1_12 d_c1_13 d_c1_14 d_c1_15 d_c2_1 d_c2_2 d_c2_3 d_c2_4 d_c2_5 d_c2_6 d_c2_7 d_c2_8
+ d_c2_9 d_c2_10 d_c2_11 d_c2_12 d_c2_13 d_c2_14 d_c2_15 d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f1_4
+ d_f1_5 d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_f2_4 d_f2_5 d_f3_0 d_f3_1 d_f3_2 d_f3_3 d_f3_4
+ d_f3_5 d_f4_0 d_f4_1 d_f4_2 d_f4_3 d_f4_4 d_f4_5 d_f5_0 d_f5_1 d_f5_2 d_f5_3 d_f5_4
+ d_f5_5 d_f6_0 d_f6_1 d_f6_2 d_f6_3 d_f6_4 d_f6_5 d_f7_0 d_f7_1 d_f7_2 d_f7_3 d_f7_4
+ d_f7_5 d_f8_0 d_f8_1 d_f8_2 d_f8_3 d_f8_4 d_f8_5 d_f9_0 d_f9_1 d_f9_2 d_f9_3 d_f9_4
+ d_f9_5 d_f10_0 d_f10_1 d_f10_2 d_f10_3 d_f10_4 d_f10_5 d_f11_0 d_f11_1 d_f11_2 d_f11_3 d_f11_4
+ d_f11_5 d_f12_0 d_f12_1 d_f12_2 d_f12_3 d_f12_4 d_f12_5 d_f13_0 d_f13_1 d_f13_2 d_f13_3 d_f13_4
+ d_f13_5 d_f14_0 d_f14_1 d_f14_2 d_f14_3 d_f14_4 d_f14_5 d_f15_0 d_f15_1 d_f15_2 d_f15_3 d_f15_4
+ d_f15_5 d_done d_fail d_b0 d_b1 d_b2 d_b3
+ ] [
+ TRIM C1N_1 C1N_2 C1N_3 C1N_4 C1N_5 C1N_6 C1N_7 C1N_8 C1N_9 C1N_10 C1N_11
+ C1N_12 C1N_13 C1N_14 C1N_15 C2N_1 C2N_2 C2N_3 C2N_4 C2N_5 C2N_6 C2N_7 C2N_8
+ C2N_9 C2N_10 C2N_11 C2N_12 C2N_13 C2N_14 C2N_15 F1N_0 F1N_1 F1N_2 F1N_3 F1N_4
+ F1N_5 F2N_0 F2N_1 F2N_2 F2N_3 F2N_4 F2N_5 F3N_0 F3N_1 F3N_2 F3N_3 F3N_4
+ F3N_5 F4N_0 F4N_1 F4N_2 F4N_3 F4N_4 F4N_5 F5N_0 F5N_1 F5N_2 F5N_3 F5N_4
+ F5N_5 F6N_0 F6N_1 F6N_2 F6N_3 F6N_4 F6N_5 F7N_0 F7N_1 F7N_2 F7N_3 F7N_4
+ F7N_5 F8N_0 F8N_1 F8N_2 F8N_3 F8N_4 F8N_5 F9N_0 F9N_1 F9N_2 F9N_3 F9N_4
+ F9N_5 F10N_0 F10N_1 F10N_2 F10N_3 F10N_4 F10N_5 F11N_0 F11N_1 F11N_2 F11N_3 F11N_4
+ F11N_5 F12N_0 F12N_1 F12N_2 F12N_3 F12N_4 F12N_5 F13N_0 F13N_1 F13N_2 F13N_3 F13N_4
+ F13N_5 F14N_0 F14N_1 F14N_2 F14N_3 F14N_4 F14N_5 F15N_0 F15N_1 F15N_2 F15N_3 F15N_4
+ F15N_5 DONE FAIL BL0 BL1 BL2 BL3
+ ] logic_dacb
* one threshold at vddd/2: an unknown band would give Icarus two posedges (0->x->1) a clock
.model logic_adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model logic_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/logic_cosim.vvp"]
+ delay=1p
.model logic_dacb dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=30p t_fall=30p
.ends logic_cosim
