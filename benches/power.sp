* power - Saltiq whole circuit on transistors: power at typical with a full-scale sine
*
* Supply ramp through the board's impedance, reset, the start-up search run by trim_ctrl
* (d_cosim), then 64 samples at 250 MS/s of a full-scale 119.08 MHz sine (0.60 +/- 0.12 V;
* 1951 cycles in 4096 samples, the model's coherent tone). Power is the average of v(pin) x
* i(pin) over 30 whole input periods (251.93 ns) in the trimmed state, summed over VDDA, VDDD,
* VREFP and VREFN. The controller's share is not simulated: d_cosim draws no current.
.param tclk=4n
.param trst=61n
.param pw_t0=900n
.include $ROOT/cells/tiq_bank.sp
.include $ROOT/cells/saltiq.sp
.include $ROOT/cells/trim_ctrl_cosim.inc
.include $ROOT/benches/adc_env.inc
.include $ROOT/benches/whole_tran.inc
* Input: the board's 50 ohm source; mid-scale during the search, the sine from pw_t0 on.
VIN  vin_src 0 SIN(0.6 0.12 119.08e6 {pw_t0})
RIN  vin_src VIN 50
.save v(vdda) v(vddd) v(vrefp) v(vrefn) v(vss) i(lsa) i(lsd) i(lrp) i(lrn) v(trim_done) v(trim_fail)
.control
echo "source: schematic (whole circuit on transistors; trim_ctrl in Icarus through d_cosim)"
tran 0.25n 1160n 0 50p
* whole input periods: 30 x (1 / 119.08 MHz) = 251.93 ns, from one clock after the sine starts
let pa = (v(vdda) - v(vss)) * i(lsa)
let pd = (v(vddd) - v(vss)) * i(lsd)
let prp = (v(vrefp) - v(vss)) * i(lrp)
let prn = (v(vrefn) - v(vss)) * i(lrn)
meas tran pa_avg avg pa from=904n to=1155.93n
meas tran pd_avg avg pd from=904n to=1155.93n
meas tran prp_avg avg prp from=904n to=1155.93n
meas tran prn_avg avg prn from=904n to=1155.93n
meas tran done_end find v(trim_done) at=900n
meas tran fail_end find v(trim_fail) at=900n
let vdda_mw = pa_avg * 1e3
let vddd_mw = pd_avg * 1e3
let vref_mw = (prp_avg + prn_avg) * 1e3
let total_mw = vdda_mw + vddd_mw + vref_mw
echo "trim state at the sine's start: TRIM_DONE $&done_end V, TRIM_FAIL $&fail_end V"
echo "note: the controller's share is not simulated (d_cosim draws no current); the architecture budgets 0.05 mW for it"
echo "vdda_mw = $&vdda_mw"
echo "vddd_mw = $&vddd_mw"
echo "vref_mw = $&vref_mw"
echo "total_mw = $&total_mw"
.endc
.end
