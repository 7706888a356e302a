.include $ROOT/cells/tiq_bank.sp
.include $ROOT/cells/saltiq.sp
.include $ROOT/cells/trim_ctrl_cosim.inc
.include $ROOT/benches/adc_env.inc
.include $ROOT/benches/whole_tran.inc
* Input: the board's 50 ohm source, held at mid-scale (0.6 V) through the search. A bench timer,
* tau, counts microseconds from TRIM_DONE's rise (1 mA into 1 nF, gated at VDDD/2; it holds 0
* before); from that rise the source is a straight ramp of LSB/ramp_spl a clock in tau from
* 0.465 V less ramp_lead steps: ramp_lead samples under 0.465 V, then the ramp_nsamp counted.
* vin_end crosses 0 three clocks after the last counted sample: the run stops there.
BTAU 0 tau I = 1m * 0.5 * (1 + tanh((v(TRIM_DONE) - 0.5 * vddd) / 20m))
CTAU tau 0 1n
BVIN vin_src 0 V = 0.6 + {0.465 - ramp_lead * ramp_lsb / ramp_spl - 0.6} * 0.5 * (1 + tanh((v(TRIM_DONE) - 0.5 * vddd) / 20m))
+ + {ramp_lsb / ramp_spl / tclk * 1e-6} * v(tau)
BEND vin_end 0 V = v(tau) - {(ramp_lead + ramp_nsamp + 3) * tclk * 1e6}
RIN  vin_src VIN 50
.save v(d0) v(d1) v(d2) v(d3) v(trim_done) v(trim_fail) v(clk) v(vin_src) v(vin_end) v(xdut.clk_reg) v(xdut.clk_th)
.save v(xdut.c1_1) v(xdut.c2_1) v(xdut.f1_0) v(xdut.f1_1) v(xdut.f1_2) v(xdut.f1_3) v(xdut.f1_4) v(xdut.f1_5)
.save v(xdut.c1_2) v(xdut.c2_2) v(xdut.f2_0) v(xdut.f2_1) v(xdut.f2_2) v(xdut.f2_3) v(xdut.f2_4) v(xdut.f2_5)
.save v(xdut.c1_3) v(xdut.c2_3) v(xdut.f3_0) v(xdut.f3_1) v(xdut.f3_2) v(xdut.f3_3) v(xdut.f3_4) v(xdut.f3_5)
.save v(xdut.c1_4) v(xdut.c2_4) v(xdut.f4_0) v(xdut.f4_1) v(xdut.f4_2) v(xdut.f4_3) v(xdut.f4_4) v(xdut.f4_5)
.save v(xdut.c1_5) v(xdut.c2_5) v(xdut.f5_0) v(xdut.f5_1) v(xdut.f5_2) v(xdut.f5_3) v(xdut.f5_4) v(xdut.f5_5)
.save v(xdut.c1_6) v(xdut.c2_6) v(xdut.f6_0) v(xdut.f6_1) v(xdut.f6_2) v(xdut.f6_3) v(xdut.f6_4) v(xdut.f6_5)
.save v(xdut.c1_7) v(xdut.c2_7) v(xdut.f7_0) v(xdut.f7_1) v(xdut.f7_2) v(xdut.f7_3) v(xdut.f7_4) v(xdut.f7_5)
.save v(xdut.c1_8) v(xdut.c2_8) v(xdut.f8_0) v(xdut.f8_1) v(xdut.f8_2) v(xdut.f8_3) v(xdut.f8_4) v(xdut.f8_5)
.save v(xdut.c1_9) v(xdut.c2_9) v(xdut.f9_0) v(xdut.f9_1) v(xdut.f9_2) v(xdut.f9_3) v(xdut.f9_4) v(xdut.f9_5)
.save v(xdut.c1_10) v(xdut.c2_10) v(xdut.f10_0) v(xdut.f10_1) v(xdut.f10_2) v(xdut.f10_3) v(xdut.f10_4) v(xdut.f10_5)
.save v(xdut.c1_11) v(xdut.c2_11) v(xdut.f11_0) v(xdut.f11_1) v(xdut.f11_2) v(xdut.f11_3) v(xdut.f11_4) v(xdut.f11_5)
.save v(xdut.c1_12) v(xdut.c2_12) v(xdut.f12_0) v(xdut.f12_1) v(xdut.f12_2) v(xdut.f12_3) v(xdut.f12_4) v(xdut.f12_5)
.save v(xdut.c1_13) v(xdut.c2_13) v(xdut.f13_0) v(xdut.f13_1) v(xdut.f13_2) v(xdut.f13_3) v(xdut.f13_4) v(xdut.f13_5)
.save v(xdut.c1_14) v(xdut.c2_14) v(xdut.f14_0) v(xdut.f14_1) v(xdut.f14_2) v(xdut.f14_3) v(xdut.f14_4) v(xdut.f14_5)
.save v(xdut.c1_15) v(xdut.c2_15) v(xdut.f15_0) v(xdut.f15_1) v(xdut.f15_2) v(xdut.f15_3) v(xdut.f15_4) v(xdut.f15_5)
.control
echo "source: schematic (whole circuit on transistors; trim_ctrl in Icarus through d_cosim)"
* the search ends at most 88 clocks after reset (~75 at tt; rtl/trim_ctrl.sv); tstop is only a
* bound, the run stops at vin_end
stop when v(vin_end) > 0
tran 0.25n 2200n 0 50p
meas tran t_done when v(trim_done)=0.6 rise=1
meas tran th_lag trig v(xdut.clk_reg) val=0.6 rise=1 td=$&t_done targ v(xdut.clk_th) val=0.6 rise=1 td=$&t_done
let t_done_ns = t_done * 1e9
let th_lag_ps = th_lag * 1e12
echo "search done at $&t_done_ns ns"
echo "th_clk_lag_ps = $&th_lag_ps"
let nl = length(time) - 1
let u_c = (v(xdut.c1_1)[nl] gt 0.5) + (v(xdut.c2_1)[nl] gt 0.5)
let u_f = (v(xdut.f1_0)[nl] gt 0.5) + 2*(v(xdut.f1_1)[nl] gt 0.5) + 4*(v(xdut.f1_2)[nl] gt 0.5) + 8*(v(xdut.f1_3)[nl] gt 0.5) + 16*(v(xdut.f1_4)[nl] gt 0.5) + 32*(v(xdut.f1_5)[nl] gt 0.5)
echo "trim code unit 1: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_2)[nl] gt 0.5) + (v(xdut.c2_2)[nl] gt 0.5)
let u_f = (v(xdut.f2_0)[nl] gt 0.5) + 2*(v(xdut.f2_1)[nl] gt 0.5) + 4*(v(xdut.f2_2)[nl] gt 0.5) + 8*(v(xdut.f2_3)[nl] gt 0.5) + 16*(v(xdut.f2_4)[nl] gt 0.5) + 32*(v(xdut.f2_5)[nl] gt 0.5)
echo "trim code unit 2: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_3)[nl] gt 0.5) + (v(xdut.c2_3)[nl] gt 0.5)
let u_f = (v(xdut.f3_0)[nl] gt 0.5) + 2*(v(xdut.f3_1)[nl] gt 0.5) + 4*(v(xdut.f3_2)[nl] gt 0.5) + 8*(v(xdut.f3_3)[nl] gt 0.5) + 16*(v(xdut.f3_4)[nl] gt 0.5) + 32*(v(xdut.f3_5)[nl] gt 0.5)
echo "trim code unit 3: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_4)[nl] gt 0.5) + (v(xdut.c2_4)[nl] gt 0.5)
let u_f = (v(xdut.f4_0)[nl] gt 0.5) + 2*(v(xdut.f4_1)[nl] gt 0.5) + 4*(v(xdut.f4_2)[nl] gt 0.5) + 8*(v(xdut.f4_3)[nl] gt 0.5) + 16*(v(xdut.f4_4)[nl] gt 0.5) + 32*(v(xdut.f4_5)[nl] gt 0.5)
echo "trim code unit 4: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_5)[nl] gt 0.5) + (v(xdut.c2_5)[nl] gt 0.5)
let u_f = (v(xdut.f5_0)[nl] gt 0.5) + 2*(v(xdut.f5_1)[nl] gt 0.5) + 4*(v(xdut.f5_2)[nl] gt 0.5) + 8*(v(xdut.f5_3)[nl] gt 0.5) + 16*(v(xdut.f5_4)[nl] gt 0.5) + 32*(v(xdut.f5_5)[nl] gt 0.5)
echo "trim code unit 5: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_6)[nl] gt 0.5) + (v(xdut.c2_6)[nl] gt 0.5)
let u_f = (v(xdut.f6_0)[nl] gt 0.5) + 2*(v(xdut.f6_1)[nl] gt 0.5) + 4*(v(xdut.f6_2)[nl] gt 0.5) + 8*(v(xdut.f6_3)[nl] gt 0.5) + 16*(v(xdut.f6_4)[nl] gt 0.5) + 32*(v(xdut.f6_5)[nl] gt 0.5)
echo "trim code unit 6: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_7)[nl] gt 0.5) + (v(xdut.c2_7)[nl] gt 0.5)
let u_f = (v(xdut.f7_0)[nl] gt 0.5) + 2*(v(xdut.f7_1)[nl] gt 0.5) + 4*(v(xdut.f7_2)[nl] gt 0.5) + 8*(v(xdut.f7_3)[nl] gt 0.5) + 16*(v(xdut.f7_4)[nl] gt 0.5) + 32*(v(xdut.f7_5)[nl] gt 0.5)
echo "trim code unit 7: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_8)[nl] gt 0.5) + (v(xdut.c2_8)[nl] gt 0.5)
let u_f = (v(xdut.f8_0)[nl] gt 0.5) + 2*(v(xdut.f8_1)[nl] gt 0.5) + 4*(v(xdut.f8_2)[nl] gt 0.5) + 8*(v(xdut.f8_3)[nl] gt 0.5) + 16*(v(xdut.f8_4)[nl] gt 0.5) + 32*(v(xdut.f8_5)[nl] gt 0.5)
echo "trim code unit 8: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_9)[nl] gt 0.5) + (v(xdut.c2_9)[nl] gt 0.5)
let u_f = (v(xdut.f9_0)[nl] gt 0.5) + 2*(v(xdut.f9_1)[nl] gt 0.5) + 4*(v(xdut.f9_2)[nl] gt 0.5) + 8*(v(xdut.f9_3)[nl] gt 0.5) + 16*(v(xdut.f9_4)[nl] gt 0.5) + 32*(v(xdut.f9_5)[nl] gt 0.5)
echo "trim code unit 9: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_10)[nl] gt 0.5) + (v(xdut.c2_10)[nl] gt 0.5)
let u_f = (v(xdut.f10_0)[nl] gt 0.5) + 2*(v(xdut.f10_1)[nl] gt 0.5) + 4*(v(xdut.f10_2)[nl] gt 0.5) + 8*(v(xdut.f10_3)[nl] gt 0.5) + 16*(v(xdut.f10_4)[nl] gt 0.5) + 32*(v(xdut.f10_5)[nl] gt 0.5)
echo "trim code unit 10: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_11)[nl] gt 0.5) + (v(xdut.c2_11)[nl] gt 0.5)
let u_f = (v(xdut.f11_0)[nl] gt 0.5) + 2*(v(xdut.f11_1)[nl] gt 0.5) + 4*(v(xdut.f11_2)[nl] gt 0.5) + 8*(v(xdut.f11_3)[nl] gt 0.5) + 16*(v(xdut.f11_4)[nl] gt 0.5) + 32*(v(xdut.f11_5)[nl] gt 0.5)
echo "trim code unit 11: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_12)[nl] gt 0.5) + (v(xdut.c2_12)[nl] gt 0.5)
let u_f = (v(xdut.f12_0)[nl] gt 0.5) + 2*(v(xdut.f12_1)[nl] gt 0.5) + 4*(v(xdut.f12_2)[nl] gt 0.5) + 8*(v(xdut.f12_3)[nl] gt 0.5) + 16*(v(xdut.f12_4)[nl] gt 0.5) + 32*(v(xdut.f12_5)[nl] gt 0.5)
echo "trim code unit 12: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_13)[nl] gt 0.5) + (v(xdut.c2_13)[nl] gt 0.5)
let u_f = (v(xdut.f13_0)[nl] gt 0.5) + 2*(v(xdut.f13_1)[nl] gt 0.5) + 4*(v(xdut.f13_2)[nl] gt 0.5) + 8*(v(xdut.f13_3)[nl] gt 0.5) + 16*(v(xdut.f13_4)[nl] gt 0.5) + 32*(v(xdut.f13_5)[nl] gt 0.5)
echo "trim code unit 13: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_14)[nl] gt 0.5) + (v(xdut.c2_14)[nl] gt 0.5)
let u_f = (v(xdut.f14_0)[nl] gt 0.5) + 2*(v(xdut.f14_1)[nl] gt 0.5) + 4*(v(xdut.f14_2)[nl] gt 0.5) + 8*(v(xdut.f14_3)[nl] gt 0.5) + 16*(v(xdut.f14_4)[nl] gt 0.5) + 32*(v(xdut.f14_5)[nl] gt 0.5)
echo "trim code unit 14: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
let u_c = (v(xdut.c1_15)[nl] gt 0.5) + (v(xdut.c2_15)[nl] gt 0.5)
let u_f = (v(xdut.f15_0)[nl] gt 0.5) + 2*(v(xdut.f15_1)[nl] gt 0.5) + 4*(v(xdut.f15_2)[nl] gt 0.5) + 8*(v(xdut.f15_3)[nl] gt 0.5) + 16*(v(xdut.f15_4)[nl] gt 0.5) + 32*(v(xdut.f15_5)[nl] gt 0.5)
echo "trim code unit 15: coarse legs on $&u_c (2 H, 1 N, 0 L), FINE $&u_f"
linearize v(d0) v(d1) v(d2) v(d3) v(trim_done) v(trim_fail) v(clk) v(vin_src)
wrdata ramp_out.txt v(d0) v(d1) v(d2) v(d3) v(trim_done) v(trim_fail) v(clk) v(vin_src)
.endc
