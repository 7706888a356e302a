* th_boot bench - bootstrapped track-and-hold on the bank's estimated load
*
* th_boot from a 50 ohm source, loaded by a 0.8 pF MIM standing for the bank (the budget of the
* faster bank: 15 units, outer ones up to 100 fF; the real load is gate capacitance, a little
* nonlinear) and a 60 fF wire estimate for the VH line along the 15 units. Clock: a PULSE with
* 50 ps edges, high for 35 % of the period, into the top's T/H clock branch on VDDD: buf_2, the
* and2 of its input and its rppd-MIM delay, then buf_4 -> CLK and inv_4 -> CLKB.
* 250 MS/s: track from 4n+2 ns (CLK at the pin 0.3-0.5 ns later) to 4n+3.4 ns, sample at
* ~4n+3.4 ns, hold to 4n+6 ns.
* Supplies ramp from 0 with every node at 0 (uic): the boost cap starts empty.
* Phases (n = clock cycle):
*   n = 0..2  VIN 0.48 V  | n = 3..5  0.60 V | n = 6..8  0.72 V: Vgs in track, pedestal at
*             mid-hold (held value minus settled VIN), static droop over the hold; the boosted
*             gate's rise from CLK at the pin (n = 7)
*   n = 9     sample 0.72 V, then VIN steps to 0.48 V (40.6..40.8 ns) in the hold: droop with
*             a full-scale input step (switch leakage plus feedthrough)
*   n = 10    the track takes the full-scale step: error of the held value less the pedestal
*   n = 11    step 0.48 -> 0.72 V (20 ps) at 46.9 ns, once G has settled at ss (CLK reaches the
*             pin ~0.5 ns after the PULSE edge and G settles ~0.3 ns later): tau from 10-90 %
*   n >= 12   coherent sine, 128 samples, 61 cycles: 250 MHz x 61/128 = 119.14 MHz (nearest
*             coherent tone to 119.08 MHz at N = 128), 0.48..0.72 V; held values at mid-hold,
*             DFT in the control block: HD2, HD3
*   whole run  the largest |Vgs|, |Vgd|, |Vds| of every th_boot device, transients included
*              (review R5; 1.32 V at ff 1.26 V 70 C): vmax_dev_v
* Figures are schematic figures.

.param fin=119.140625e6

* supplies
VVDDA vdda 0 PWL(0 0 1n {vdd})
VVDDD vddd 0 PWL(0 0 1n {vddd})

* input: 50 ohm source (PWL levels plus a sine that starts at 48.2 ns), ammeter at the pin
VLEV vlev 0 PWL(0 0.48 14.1n 0.48 14.15n 0.60 26.1n 0.60 26.15n 0.72 40.6n 0.72 40.8n 0.48
+ 46.9n 0.48 46.92n 0.72 48.1n 0.72 48.2n 0.60)
VSIN vs vlev SIN(0 0.12 {fin} 48.2n 0)
RS   vs vin_s 50
VIIN vin_s vin 0

* clock: PULSE on VDDD, high = track, through the top's T/H branch (cells/saltiq.sp)
VCK ckp 0 PULSE(0 {vddd} 2n 50p 50p 1.35n 4n)
RCK ckp ckr 50
XB2 ck1 ckr vddd 0 sg13g2_buf_2
XRD ck1 ckrc 0 rppd w=0.5e-6 l=7e-6 b=0
XCD ckrc 0 cap_cmim w=4u l=4u
XA2 cka ck1 ckrc vddd 0 sg13g2_and2_1
XB4 clk_d cka vddd 0 sg13g2_buf_4
XI4 clkb_d cka vddd 0 sg13g2_inv_4
VICK clk_d clk 0
VICB clkb_d clkb 0

* device under test, the bank's load (23.1 x 23.1 um MIM ~ 0.8 pF) and the VH wire estimate
XT   vin vh clk clkb vdda 0 th_boot
XCL  vh 0 cap_cmim w=23.1u l=23.1u
CWVH vh 0 60f

.save v(vdda) v(vddd) i(vvdda) i(vvddd) v(vin) v(vh) v(clk) v(clkb)
+ v(xt.g) v(xt.bt) v(xt.bb) v(xt.p) v(xt.n1) v(xt.nb) v(xt.m1) i(viin) i(vick) i(vicb)

.control
set num_threads=1
echo "source: schematic"
tran 5p 564n 0 5p uic
let vddd_v = vecmax(v(vddd))
let vdd_v = vecmax(v(vdda))
let vgsd = v(xt.g) - v(vin)

* --- gate drive in track, worst over the three levels (settled part of the track phase: from
*     0.95 ns after the PULSE edge, as CLK reaches th_boot ~0.5 ns after it at ss and G settles
*     in ~0.3 ns more, to 1.45 ns, before the end of the track at ff);
*     start-up: first track after the ramp (boost cap charged from empty in the 1 ns before
*     it, so low at slow corners), and the second, which must already be at the steady value
meas tran vgt1 min vgsd from=2.95n to=3.45n
meas tran vgt2 min vgsd from=6.95n to=7.45n
echo "vgs_track1_v = $&vgt1"
echo "vgs_track2_v = $&vgt2"
meas tran vg048 min vgsd from=10.95n to=11.45n
meas tran vg060 min vgsd from=22.95n to=23.45n
meas tran vg072 min vgsd from=34.95n to=35.45n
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

* --- droop: static input (leakage only), from 0.95 ns after the PULSE's falling edge (at ss
*     the kit cells deliver CLKB ~0.35 ns late, G falls in ~0.2 ns and VH's pedestal settles by
*     0.9 ns) to the end of the hold, 1.6 ns, scaled to 2 ns
meas tran vhs1 find v(vh) at=36.35n
meas tran vhs2 find v(vh) at=37.95n
let drs = 1000*abs(vhs2 - vhs1)*2/1.6
echo "droop_static_mv = $&drs"
* --- droop: input stepped 0.72 -> 0.48 V at 40.6..40.8 ns in the hold (leakage plus
*     feedthrough), same window (the step falls inside it), scaled to 2 ns
meas tran vhd1 find v(vh) at=40.35n
meas tran vhd2 find v(vh) at=41.95n
let drd = 1000*abs(vhd2 - vhd1)*2/1.6
echo "droop_mv = $&drd"

* --- boosted gate's rise: CLK at the pin to G within 5 % of its swing (n = 7, VIN 0.72 V)
let vhalf = vddd_v/2
meas tran tckr when v(clk)=$&vhalf rise=1 from=29.9n to=31n
meas tran gtop find v(xt.g) at=31.35n
let g95 = 0.72 + 0.95*(gtop - 0.72)
meas tran tg95 when v(xt.g)=$&g95 rise=1 from=29.9n to=31.35n
let grise = 1e12*(tg95 - tckr)
echo "gate_rise_ps = $&grise"

* --- full-scale acquisition: VH holds 0.72 V when the track of n = 10 starts with VIN at 0.48 V;
*     error of the held value at mid-hold, less the pedestal at 0.48 V
meas tran vhf find v(vh) at=45.0n
meas tran vif find v(vin) at=45.0n
let sfs = 1000*(vhf - vif) - p048
echo "settle_fs_mv = $&sfs"

* --- track settling of a 0.24 V step at 46.91 ns
meas tran t10 when v(vh)=0.504 rise=1 from=46.8n to=47.7n
meas tran t90 when v(vh)=0.696 rise=1 from=46.8n to=47.7n
let tau = (t90 - t10)/ln(9)
let taups = 1e12*tau
let bwghz = 1e-9/(2*pi*tau)
echo "tau_track_ps = $&taups"
echo "bw_track_ghz = $&bwghz"

* --- loads: VIN charge for the step (track), and per cycle at static 0.72 V; clock pins
meas tran qstep integ i(viin) from=46.85n to=47.5n
let cin = 1e15*qstep/0.24
echo "cin_track_ff = $&cin"
meas tran qcyc integ i(viin) from=34.0n to=38.0n
let qcycf = 1e15*qcyc
echo "qin_cycle_072_fc = $&qcycf"
meas tran qck integ i(vick) from=33.9n to=34.9n
meas tran qcb integ i(vicb) from=35.3n to=36.0n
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

* --- sine: 128 held values at mid-hold (sampling edges at 51.4 + 4k ns), DFT at bins 61, 6, 55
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

* --- device voltages (review R5): the largest |Vgs|, |Vgd| and |Vds| of every th_boot device
*     over the whole run (supply ramp, start-up, every clock edge), from the saved nodes; the
*     lines below name the devices and their terminals as in cells/th_boot.sp (a device added
*     there needs its six lines here). The MIM caps are not counted (each sees about VDDA)
let vdmax = 0
let dgs = vecmax(abs(v(xt.g)-v(vh)))
let dgd = vecmax(abs(v(xt.g)-v(vin)))
let dds = vecmax(abs(v(vin)-v(vh)))
let dmx = max(dgs, max(dgd, dds))
echo "device xms (d VIN g G s VH): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(clkb)-v(xt.m1)))
let dgd = vecmax(abs(v(clkb)-v(xt.bb)))
let dds = vecmax(abs(v(xt.bb)-v(xt.m1)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmbb (d BB g CLKB s M1): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.nb)))
let dgd = vecmax(abs(v(xt.nb)-v(xt.m1)))
let dds = vecmax(abs(v(xt.m1)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmbb2 (d M1 g NB s VSS): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.g)-v(xt.bt)))
let dgd = vecmax(abs(v(xt.g)-v(vdda)))
let dds = vecmax(abs(v(vdda)-v(xt.bt)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmct (d VDDA g G s BT): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.n1)-v(vdda)))
let dgd = vecmax(abs(v(xt.n1)-v(xt.nb)))
let dds = vecmax(abs(v(xt.nb)-v(vdda)))
let dmx = max(dgs, max(dgd, dds))
echo "device xibp (d NB g N1 s VDDA): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.n1)))
let dgd = vecmax(abs(v(xt.n1)-v(xt.nb)))
let dds = vecmax(abs(v(xt.nb)))
let dmx = max(dgs, max(dgd, dds))
echo "device xibn (d NB g N1 s VSS): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.p)-v(xt.bt)))
let dgd = vecmax(abs(v(xt.p)-v(xt.g)))
let dds = vecmax(abs(v(xt.g)-v(xt.bt)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmconn (d G g P s BT): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.g)-v(xt.bb)))
let dgd = vecmax(abs(v(xt.g)-v(vin)))
let dds = vecmax(abs(v(vin)-v(xt.bb)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmin (d VIN g G s BB): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(clk)-v(xt.bb)))
let dgd = vecmax(abs(v(clk)-v(xt.p)))
let dds = vecmax(abs(v(xt.p)-v(xt.bb)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmpd (d P g CLK s BB): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.g)-v(xt.bb)))
let dgd = vecmax(abs(v(xt.g)-v(xt.p)))
let dds = vecmax(abs(v(xt.p)-v(xt.bb)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmp9 (d P g G s BB): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(xt.n1)-v(vdda)))
let dgd = vecmax(abs(v(xt.n1)-v(xt.p)))
let dds = vecmax(abs(v(xt.p)-v(vdda)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmpu (d P g N1 s VDDA): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(vdda)-v(xt.n1)))
let dgd = vecmax(abs(v(vdda)-v(xt.g)))
let dds = vecmax(abs(v(xt.g)-v(xt.n1)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmoffc (d G g VDDA s N1): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
let dgs = vecmax(abs(v(clkb)))
let dgd = vecmax(abs(v(clkb)-v(xt.n1)))
let dds = vecmax(abs(v(xt.n1)))
let dmx = max(dgs, max(dgd, dds))
echo "device xmoff (d N1 g CLKB s VSS): |vgs| $&dgs |vgd| $&dgd |vds| $&dds"
let vdmax = max(vdmax, dmx)
echo "vmax_dev_v = $&vdmax"
.endc
.end
