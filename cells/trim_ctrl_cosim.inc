* trim_ctrl_cosim - rtl/trim_ctrl.sv (through rtl/trim_ctrl_cosim.sv) in ngspice's d_cosim
* Icarus image: build/rtl/trim_ctrl_cosim.vvp, from 'make rtl' (iverilog -g2012).
* Inputs: adc_bridges at vddd/2, 1 ps (Q1..Q15, RST_N, CLK), one input vector in the order of
* the module's ports. Outputs: one vector TRIM C1_1..C1_15 C2_1..C2_15 F1_0..F15_5 DONE FAIL,
* 1 ps after the clock edge (d_cosim delay; its default is 1 ns), back through dac_bridge to
* 0 / {vddd} with 30 ps edges. No bridge or model delay carries the interface's timing: q is
* retimed inside trim_ctrl on the falling edge of its clock (rtl/trim_ctrl.sv, constraint in
* rtl/trim_ctrl.sdc).
* The output lines stand for the controller's own output cells: C1, C2 and F drive the bank's
* static trim gates directly; TRIM goes through kit buffers on VDDA (it switches 30 mux gates).
* d_cosim draws no supply current; the controller's power comes from the flow.
.subckt trim_ctrl_cosim CLK RST_N
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 TRIM C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8
+ C1_9 C1_10 C1_11 C1_12 C1_13 C1_14 C1_15 C2_1 C2_2 C2_3 C2_4 C2_5
+ C2_6 C2_7 C2_8 C2_9 C2_10 C2_11 C2_12 C2_13 C2_14 C2_15 F1_0 F1_1
+ F1_2 F1_3 F1_4 F1_5 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F3_0 F3_1
+ F3_2 F3_3 F3_4 F3_5 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 F5_0 F5_1
+ F5_2 F5_3 F5_4 F5_5 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 F7_0 F7_1
+ F7_2 F7_3 F7_4 F7_5 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 F9_0 F9_1
+ F9_2 F9_3 F9_4 F9_5 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 F11_0 F11_1
+ F11_2 F11_3 F11_4 F11_5 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 F13_0 F13_1
+ F13_2 F13_3 F13_4 F13_5 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 F15_0 F15_1
+ F15_2 F15_3 F15_4 F15_5 DONE FAIL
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
+ TRIM C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8 C1_9 C1_10 C1_11
+ C1_12 C1_13 C1_14 C1_15 C2_1 C2_2 C2_3 C2_4 C2_5 C2_6 C2_7 C2_8
+ C2_9 C2_10 C2_11 C2_12 C2_13 C2_14 C2_15 F1_0 F1_1 F1_2 F1_3 F1_4
+ F1_5 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F3_0 F3_1 F3_2 F3_3 F3_4
+ F3_5 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 F5_0 F5_1 F5_2 F5_3 F5_4
+ F5_5 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 F7_0 F7_1 F7_2 F7_3 F7_4
+ F7_5 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 F9_0 F9_1 F9_2 F9_3 F9_4
+ F9_5 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 F11_0 F11_1 F11_2 F11_3 F11_4
+ F11_5 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 F13_0 F13_1 F13_2 F13_3 F13_4
+ F13_5 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 F15_0 F15_1 F15_2 F15_3 F15_4
+ F15_5 DONE FAIL
+ ] trim_ctrl_dacb
* one threshold at vddd/2: an unknown band would give Icarus two posedges (0->x->1) a clock
.model trim_ctrl_adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model trim_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl_cosim.vvp"]
+ delay=1p
.model trim_ctrl_dacb dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=30p t_fall=30p
.ends trim_ctrl_cosim
