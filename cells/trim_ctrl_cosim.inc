* trim_ctrl_cosim - rtl/trim_ctrl.sv (through rtl/trim_ctrl_cosim.sv) in ngspice's d_cosim
* Icarus image: build/rtl/trim_ctrl_cosim.vvp, from 'make rtl' (iverilog -g2012).
* Inputs: adc_bridges at vddd/2, 1 ps (Q1..Q15, RST_N, CLK), one input vector in the order of
* the module's ports. Outputs: one vector TRIM C1N_1..C1N_15 C2N_1..C2N_15 F1N_0..F15N_5 DONE FAIL,
* 1 ps after the clock edge (d_cosim delay; its default is 1 ns), back through dac_bridge to
* 0 / {vddd} with 30 ps edges. No bridge or model delay carries the interface's timing: q is
* retimed inside trim_ctrl on the falling edge of its clock (rtl/trim_ctrl.sv, constraint in
* rtl/trim_ctrl.sdc).
* C1N, C2N and FN are the complements of the controller's C1, C2 and F lines: in the top each
* drives a kit inverter on VDDA next to the bank, so that the trim gates' charge comes from an
* on-chip supply and returns on-chip (driven straight from these ground-referenced bridges with
* 30 ps edges, the bank's gate charge returned through the VSS bond wire: VSS bounced by
* +/-0.65 V and glitched the controller's reset; design notes). TRIM goes through kit buffers.
* d_cosim draws no supply current; the controller's power comes from the flow.
.subckt trim_ctrl_cosim CLK RST_N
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
+ F15N_2 F15N_3 F15N_4 F15N_5 DONE FAIL
ABRQ [
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15
+ ] [
+ d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15
+ ] trim_ctrl_adcb
ABRC [ RST_N CLK ] [ d_rst_n d_clk ] trim_ctrl_adcb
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
+ d_f15_5 d_done d_fail
+ ] trim_ctrl_vlog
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
+ d_f15_5 d_done d_fail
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
+ F15N_5 DONE FAIL
+ ] trim_ctrl_dacb
* one threshold at vddd/2: an unknown band would give Icarus two posedges (0->x->1) a clock
.model trim_ctrl_adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model trim_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl_cosim.vvp"]
+ delay=1p
.model trim_ctrl_dacb dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=30p t_fall=30p
.ends trim_ctrl_cosim
