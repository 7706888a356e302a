* th_boot bench - bootstrapped track-and-hold on the bank's estimated load
*
* th_boot from a 50 ohm source, loaded by a 0.4 pF MIM standing for the bank (15 units x ~25 fF
* plus wiring; the real load is gate capacitance, a little nonlinear). Clock: a PULSE with 50 ps
* edges into kit cells on VDDD: buf_1 (a real edge), then buf_4 -> CLK and inv_4 -> CLKB.
* 250 MS/s: track from 4n+2 ns to 4n+4 ns, sample at ~4n+4 ns, hold to 4n+6 ns.
* Supplies ramp from 0 with every node at 0 (uic): the boost cap starts empty.
* Phases (n = clock cycle):
*   n = 0..2  VIN 0.48 V  | n = 3..5  0.60 V | n = 6..8  0.72 V: Vgs in track, pedestal at
*             mid-hold (held value minus settled VIN), static droop over the hold
*   n = 9     sample 0.72 V, then VIN steps to 0.48 V (40.6..40.8 ns) in the hold: droop with
*             a full-scale input step (switch leakage plus feedthrough)
*   n = 10    step 0.48 -> 0.72 V (20 ps) in mid-track: tau from 10-90 %, settling error
*   n >= 12   coherent sine, 128 samples, 61 cycles: 250 MHz x 61/128 = 119.14 MHz (nearest
*             coherent tone to 119.08 MHz at N = 128), 0.48..0.72 V; held values at mid-hold,
*             DFT in the control block: HD2, HD3
* Figures are schematic figures.

.param fin=119.140625e6

* supplies
VVDDA vdda 0 PWL(0 0 1n {vdd})
VVDDD vddd 0 PWL(0 0 1n {vddd})

* input: 50 ohm source (PWL levels plus a sine that starts at 46.2 ns), ammeter at the pin
VLEV vlev 0 PWL(0 0.48 14.1n 0.48 14.15n 0.60 26.1n 0.60 26.15n 0.72 40.6n 0.72 40.8n 0.48
+ 42.8n 0.48 42.82n 0.72 46.1n 0.72 46.2n 0.60)
VSIN vs vlev SIN(0 0.12 {fin} 46.2n 0)
RS   vs vin_s 50
VIIN vin_s vin 0

* clock: PULSE on VDDD, high = track
VCK ckp 0 PULSE(0 {vddd} 2n 50p 50p 1.95n 4n)
XB1 ck1 ckp vddd 0 sg13g2_buf_1
XB4 clk_d ck1 vddd 0 sg13g2_buf_4
XI4 clkb_d ck1 vddd 0 sg13g2_inv_4
VICK clk_d clk 0
VICB clkb_d clkb 0

* device under test and the bank's estimated load (16.3 x 16.3 um MIM ~ 0.4 pF)
XT   vin vh clk clkb vdda 0 th_boot
XCL  vh 0 cap_cmim w=16.3u l=16.3u

.save v(vdda) v(vddd) i(vvdda) i(vvddd) v(vin) v(vh) v(clk) v(clkb)
+ v(xt.g) v(xt.bt) v(xt.bb) i(viin) i(vick) i(vicb)

.control
set num_threads=1
echo "source: schematic"
tran 5p 564n 0 5p uic
let vddd_v = vecmax(v(vddd))
let vdd_v = vecmax(v(vdda))
let vgsd = v(xt.g) - v(vin)

* --- gate drive in track, worst over the three levels (settled part of the track phase);
*     start-up: first track after the ramp (boost cap charged from empty in the 1 ns before
*     it, so low at slow corners), and the second, which must already be at the steady value
meas tran vgt1 min vgsd from=2.6n to=3.9n
meas tran vgt2 min vgsd from=6.6n to=7.9n
echo "vgs_track1_v = $&vgt1"
echo "vgs_track2_v = $&vgt2"
meas tran vg048 min vgsd from=10.6n to=11.9n
meas tran vg060 min vgsd from=22.6n to=23.9n
meas tran vg072 min vgsd from=34.6n to=35.9n
let vgsmin = min(vg048, min(vg060, vg072))
echo "vgs_048_v = $&vg048"
echo "vgs_060_v = $&vg060"
echo "vgs_072_v = $&vg072"
echo "vgs_min_v = $&vgsmin"

* --- pedestal: held value at mid-hold minus the settled input
meas tran vh048 find v(vh) at=13.05n
meas tran vi048 find v(vin) at=13.05n
meas tran vh060 find v(vh) at=25.05n
meas tran vi060 find v(vin) at=25.05n
meas tran vh072 find v(vh) at=37.05n
meas tran vi072 find v(vin) at=37.05n
let p048 = 1000*(vh048 - vi048)
let p060 = 1000*(vh060 - vi060)
let p072 = 1000*(vh072 - vi072)
let pmax = max(abs(p048), max(abs(p060), abs(p072)))
let pmin = min(abs(p048), min(abs(p060), abs(p072)))
let pvar = max(p048, max(p060, p072)) - min(p048, min(p060, p072))
echo "pedestal_048_mv = $&p048"
echo "pedestal_060_mv = $&p060"
echo "pedestal_072_mv = $&p072"
echo "pedestal_mv = $&pmax"
echo "pedestal_var_mv = $&pvar"

* --- droop: static input (leakage only), from 0.45 ns after the edge (the clock edges' tails
*     have settled) to the end of the hold, 1.5 ns, scaled to 2 ns
meas tran vhs1 find v(vh) at=36.45n
meas tran vhs2 find v(vh) at=37.95n
let drs = 1000*abs(vhs2 - vhs1)*2/1.5
echo "droop_static_mv = $&drs"
* --- droop: input stepped 0.72 -> 0.48 V at 40.6..40.8 ns in the hold (leakage plus
*     feedthrough), same window, scaled to 2 ns
meas tran vhd1 find v(vh) at=40.45n
meas tran vhd2 find v(vh) at=41.95n
let drd = 1000*abs(vhd2 - vhd1)*2/1.5
echo "droop_mv = $&drd"

* --- track settling of a 0.24 V step at 42.81 ns
meas tran t10 when v(vh)=0.504 rise=1 from=42.7n to=44n
meas tran t90 when v(vh)=0.696 rise=1 from=42.7n to=44n
let tau = (t90 - t10)/ln(9)
let taups = 1e12*tau
let bwghz = 1e-9/(2*pi*tau)
meas tran vhe find v(vh) at=43.98n
meas tran vie find v(vin) at=43.98n
let serr = 1000*(vhe - vie)
echo "tau_track_ps = $&taups"
echo "bw_track_ghz = $&bwghz"
echo "settle_err_mv = $&serr"

* --- loads: VIN charge for the step (track), and per cycle at static 0.72 V; clock pins
meas tran qstep integ i(viin) from=42.75n to=43.98n
let cin = 1e15*qstep/0.24
echo "cin_track_ff = $&cin"
meas tran qcyc integ i(viin) from=34.0n to=38.0n
let qcycf = 1e15*qcyc
echo "qin_cycle_072_fc = $&qcycf"
meas tran qck integ i(vick) from=33.9n to=34.6n
meas tran qcb integ i(vicb) from=35.9n to=36.6n
let cck = 1e15*qck/vddd_v
let ccb = 1e15*qcb/vddd_v
echo "cclk_ff = $&cck"
echo "cclkb_ff = $&ccb"

* --- supply currents over the sine's 128 cycles (th_boot plus its clock buffers on VDDD)
meas tran iadd avg i(vvdda) from=52n to=564n
meas tran iddd avg i(vvddd) from=52n to=564n
let pwa = -1e6*iadd*vdd_v
let pwd = -1e6*iddd*vddd_v
echo "p_vdda_uw = $&pwa"
echo "p_vddd_clock_uw = $&pwd"

* --- sine: 128 held values at mid-hold (sampling edges at 52 + 4k ns), DFT at bins 61, 6, 55
let nsmp = 128
let s = vector(128)
let k = 0
while k < nsmp
  let tk = 53.05e-9 + 4e-9*k
  meas tran vhk find v(vh) at=$&tk
  let s[k] = vhk
  let vhk = 0
  let k = k + 1
end
let nn = vector(128)
let ph1 = 2*pi*61*nn/128
let ph2 = 2*pi*6*nn/128
let ph3 = 2*pi*55*nn/128
let a1 = sqrt(mean(s*cos(ph1))^2 + mean(s*sin(ph1))^2)
let a2 = sqrt(mean(s*cos(ph2))^2 + mean(s*sin(ph2))^2)
let a3 = sqrt(mean(s*cos(ph3))^2 + mean(s*sin(ph3))^2)
let amp = 2*a1
let hd2 = 20*log10(a2/a1)
let hd3 = 20*log10(a3/a1)
let smin = vecmin(s)
let smax = vecmax(s)
echo "sine_amp_v = $&amp"
echo "sine_min_v = $&smin"
echo "sine_max_v = $&smax"
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
.endc
.end
