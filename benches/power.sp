* power - Saltiq whole circuit on transistors: power at typical with a full-scale sine
*
* Supply ramp through the board's impedance, reset, the start-up search run by trim_ctrl
* (d_cosim), then the full-scale 119.08 MHz sine (0.60 +/- 0.12 V; 1951 cycles in 4096 samples,
* the model's coherent tone) from TRIM_DONE's rise, at 250 MS/s. Power is the average of
* v(pin) x i(pin) over 30 whole input periods (251.93 ns) from one clock after TRIM_DONE, in
* the trimmed state, summed over VDDA, VDDD, VREFP and VREFN. The controller's share is not
* simulated: d_cosim draws no current. benches/power_post.tcl counts the samples whose code is
* off the held input's ideal code by more than 1 (code_errors): pw_nsamp samples after pw_lead
* settling clocks, the held input read on the hold node xdut.vh. The run stops 70 clocks after
* TRIM_DONE (ngspice's stop when), so its length follows the search's.
.param tclk=4n
.param trst=30n
* Read-out parameters (plain numbers: the post script reads them back): samples, settling
* clocks after TRIM_DONE, the ideal code's lower edge and LSB (the bench's references).
.param pw_nsamp=64
.param pw_lead=2
.param pw_vlo=0.48
.param pw_lsb=15m
.include $ROOT/cells/tiq_bank.sp
.include $ROOT/cells/saltiq.sp
.include $ROOT/cells/trim_ctrl_cosim.inc
.include $ROOT/benches/adc_env.inc
.include $ROOT/benches/whole_tran.inc
XDUT VIN VREFP VREFN CLK RST_N D0 D1 D2 D3 TRIM_DONE TRIM_FAIL VDDA VDDD VSS saltiq
* Input: the board's 50 ohm source. A bench timer, tau, counts microseconds from TRIM_DONE's
* rise (1 mA into 1 nF, gated at VDDD/2; it holds 0 before): mid-scale during the search, the
* sine from TRIM_DONE on. vin_end crosses 0 seventy clocks after TRIM_DONE: the run stops there.
BTAU 0 tau I = 1m * 0.5 * (1 + tanh((v(TRIM_DONE) - 0.5 * vddd) / 20m))
CTAU tau 0 1n
BVIN vin_src 0 V = 0.6 + 0.12 * sin(2 * pi * 119.08e6 * 1e-6 * v(tau))
BEND vin_end 0 V = v(tau) - {70 * tclk * 1e6}
RIN  vin_src VIN 50
.save v(vdda) v(vddd) v(vrefp) v(vrefn) v(vss) i(lsa) i(lsd) i(lrp) i(lrn) v(trim_done) v(trim_fail)
.save v(clk) v(xdut.vh) v(d0) v(d1) v(d2) v(d3) v(vin_end)
.control
echo "source: schematic (whole circuit on transistors; trim_ctrl in Icarus through d_cosim)"
* tstop is only a bound (a search runs at most 88 clocks); the run stops at vin_end
stop when v(vin_end) > 0
tran 0.25n 1200n 0 50p
meas tran t_done when v(trim_done)=0.6 rise=1
* whole input periods: 30 x (1 / 119.08 MHz) = 251.93 ns, from one clock after TRIM_DONE
let t1 = t_done + 4e-9
let t2 = t1 + 251.93e-9
let pa = (v(vdda) - v(vss)) * i(lsa)
let pd = (v(vddd) - v(vss)) * i(lsd)
let prp = (v(vrefp) - v(vss)) * i(lrp)
let prn = (v(vrefn) - v(vss)) * i(lrn)
meas tran pa_avg avg pa from=$&t1 to=$&t2
meas tran pd_avg avg pd from=$&t1 to=$&t2
meas tran prp_avg avg prp from=$&t1 to=$&t2
meas tran prn_avg avg prn from=$&t1 to=$&t2
meas tran fail_end find v(trim_fail) at=$&t1
let t_done_ns = t_done * 1e9
let vdda_mw = pa_avg * 1e3
let vddd_mw = pd_avg * 1e3
let vref_mw = (prp_avg + prn_avg) * 1e3
let total_mw = vdda_mw + vddd_mw + vref_mw
echo "search done at $&t_done_ns ns; TRIM_FAIL $&fail_end V one clock later"
echo "note: the controller's share is not simulated (d_cosim draws no current); the architecture budgets 0.05 mW for it"
echo "vdda_mw = $&vdda_mw"
echo "vddd_mw = $&vddd_mw"
echo "vref_mw = $&vref_mw"
echo "total_mw = $&total_mw"
* the record for the code check, on the simulator's own time points
wrdata power_out.txt v(clk) v(xdut.vh) v(d0) v(d1) v(d2) v(d3) v(trim_done) v(trim_fail)
.endc
.end
