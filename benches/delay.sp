* delay - comparator resolve time on the shared hold node (row comparator_delay; review DR7 and
* second review, case 1)
*
* th_boot drives VH, loaded by the whole bank (15 units, muxes in ADC connection) and the
* encoder's DFFs on T1..T15; the ladder feeds the taps. Each unit sits at its untrimmed code
* (N, FINE 32): a DC sweep in TRIM connection (both references shifted together) finds each
* unit's threshold first. For units 1, 8 and 15, rising and falling: VIN (50 ohm, 50 ps edge)
* stands at the far end of full scale while the T/H tracks, then steps to 1 LSB past the unit's
* threshold; the switch opens 1 ns after the step, once VH has settled (~6 track time
* constants), so the comparator resolves partly in track and partly in hold, on the shared node.
* The time runs from the step's 50% point on VH to T_k crossing VDDD/2 at the DFF's D pin: the
* comparator has no clock and follows VH in track too, so timing from the sampling edge would
* hide the part of the resolve time that falls before it (second review, case 1).
.param vfar=0.48
.param vfin=0.51
.csparam vhalf={vddd/2}
.include $ROOT/cells/tiq_bank.sp
* 1 Gohm from every node to ground: the bootstrapped gate and the hold node have no DC path, and
* the DC sweep's operating points need one (0.65 pF x 1 Gohm = 0.65 ms: no droop to see in 14 ns)
.option rshunt=1e9
* supplies and references (ideal bench sources for a block bench; VREF shift source for the DC)
VA   VDDA 0 {vdd}
VD   VDDD 0 {vddd}
VSS  VSS 0 0
VSH  vsh 0 0
VRP  VREFP vsh 0.72
VRN  VREFN vsh 0.48
* TRIM connection for the DC (t = 0), ADC connection from 1 ns on, through kit cells on VDDA
VTR  trim_src 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XTB1 TRIM TRIMB VDDA VSS sg13g2_inv_2
XTB0 TRIMB trim_src VDDA VSS sg13g2_inv_2
* codes: N (C1 = 1, C2 = 0), FINE 32 (F5 = 1), on every unit, from kit buffers on VDDA
VCH  code_hi 0 {vdd}
VCL  code_lo 0 0
XBH  CODE1 code_hi VDDA VSS sg13g2_buf_4
XBL  CODE0 code_lo VDDA VSS sg13g2_buf_4
* clock: 50 ohm generator, kit buffers on VDDD as in the top; hold 0..3 ns (boost cap charges),
* track 3..16 ns (VH and every unit settle at the far end first), hold from 16 ns
VCK  ck_src 0 PWL(0 0 3n 0 3.05n {vddd} 16n {vddd} 16.05n 0)
RCK  ck_src CKI0 50
XCK0 CKI CKI0 VDDD VSS sg13g2_buf_2
XCK1 CLK_TH CKI VDDD VSS sg13g2_buf_4
XCK2 CLKB_TH CKI VDDD VSS sg13g2_inv_4
* input: far end of full scale, step at 15 ns
VIN  vin_src 0 PWL(0 {vfar} 15n {vfar} 15.05n {vfin})
RIN  vin_src VIN 50
XTH  VIN VH CLK_TH CLKB_TH VDDA VSS th_boot
CWVH VH VSS 60f $ wire load estimate: VH line along 15 units
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 VSS ladder
XBANK VH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TRIM TRIMB
+ CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE0
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1  CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ CODE0 CODE0 CODE0 CODE0 CODE0 CODE1
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDDA VSS tiq_bank
* load: the encoder itself (its 15 DFFs' D pins), clock and reset held low
XENC T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS VSS Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD VSS encoder
.save v(vh) v(t1) v(t8) v(t15) v(vin)
.control
echo "source: schematic (th_boot + whole bank + ladder + encoder DFFs; units at N, FINE 32)"
set vh2 = "$&vhalf"
dc vsh -0.15 0.15 0.25m
meas dc x1 when v(t1)=$vh2 cross=1
meas dc x8 when v(t8)=$vh2 cross=1
meas dc x15 when v(t15)=$vh2 cross=1
* OUT = 1 above the threshold: the tap crosses the threshold as the shift rises
let th1 = 0.495 + x1
let th8 = 0.600 + x8
let th15 = 0.705 + x15
set th1 = "$&th1"
set th8 = "$&th8"
set th15 = "$&th15"
echo "untrimmed thresholds (N, FINE 32): unit 1 $th1 V, unit 8 $th8 V, unit 15 $th15 V"
set tlist = ""
* unit 1, rise
let vt = $th1 + 0.015
let vmid = (0.48 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.48
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t1)=$vh2 rise=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 1 rise: VIN 0.48 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* unit 1, fall
let vt = $th1 - 0.015
let vmid = (0.72 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.72
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t1)=$vh2 fall=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 1 fall: VIN 0.72 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* unit 8, rise
let vt = $th8 + 0.015
let vmid = (0.48 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.48
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t8)=$vh2 rise=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 8 rise: VIN 0.48 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* unit 8, fall
let vt = $th8 - 0.015
let vmid = (0.72 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.72
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t8)=$vh2 fall=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 8 fall: VIN 0.72 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* unit 15, rise
let vt = $th15 + 0.015
let vmid = (0.48 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.48
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t15)=$vh2 rise=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 15 rise: VIN 0.48 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* unit 15, fall
let vt = $th15 - 0.015
let vmid = (0.72 + vt) / 2
set vt = "$&vt"
set vmid = "$&vmid"
alterparam vfar = 0.72
alterparam vfin = $vt
reset
tran 10p 40n
meas tran t_vh when v(vh)=$vmid cross=last from=14.9n to=16n
* an output that never crosses in the window reads the window's end: tpd is then a lower bound
let t_out = 40e-9
meas tran t_out when v(t15)=$vh2 fall=1 from=15n to=40n
let tpd = (t_out - t_vh) * 1e9
if tpd > 24.9
  echo "not resolved within the 40 ns window: the figure below is a lower bound"
end
echo "unit 15 fall: VIN 0.72 -> $vt V, tpd $&tpd ns"
set tlist = "$tlist $&tpd"
destroy all
* the worst of the six
compose tp values $tlist
let tmax = vecmax(tp)
echo "tpd_max_ns = $&tmax"
.endc
.end
