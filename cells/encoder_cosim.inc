* encoder_cosim - GENERATED FILE: written by scripts/gen_encoder_cosim.tcl from cells/encoder.sp.
* The encoder for the slow 250 MS/s ramps: its registers on transistors, its bubble correction
* and thermometer-to-binary gates as the kit's Verilog cell models in d_cosim
* (build/rtl/encoder_logic_cosim.vvp from 'make rtl'). The gates have zero delay there, so
* this view stays out of every run that times the encoder (ramp500, the sine, the encoder
* bench), and the gates' supply current is not simulated.
.subckt encoder_cosim T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK RST_N  Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD VSS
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
ABQ [ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ] [ d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 ] encoder_cosim_adcb
AENC [ d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 ] [ d_b0 d_b1 d_b2 d_b3 ] encoder_cosim_vlog
ABB [ d_b0 d_b1 d_b2 d_b3 ] [ B0_L B1_L B2_L B3_L ] encoder_cosim_dacb
* the last gate's output stage on transistors: outdrv's registers see a kit cell's edge
XOB0 B0 B0_L VDDD VSS sg13g2_buf_1
XOB1 B1 B1_L VDDD VSS sg13g2_buf_1
XOB2 B2 B2_L VDDD VSS sg13g2_buf_1
XOB3 B3 B3_L VDDD VSS sg13g2_buf_1
.model encoder_cosim_adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model encoder_cosim_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder_logic_cosim.vvp"]
+ delay=1p
.model encoder_cosim_dacb dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=30p t_fall=30p
.ends encoder_cosim
