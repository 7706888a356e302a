* delay - comparator resolve time on the shared hold node (row comparator_delay; review DR7,
* R1 and RV4)
*
* Circuit: th_boot drives VH (50 ohm source, 50 ps edges), loaded by the whole bank (15 units,
* muxes in ADC connection) and a 60 fF wire estimate; the ladder feeds the taps; T1..T15 carry
* the top's 5 fF wire estimate and the encoder's 15 DFF D pins (clock and reset held low).
* Every code line of every unit has its own source (benches/delay_codes.inc), set with alter.
* 1. Trim: the search of rtl/trim_ctrl.sv in TRIM connection, read at DC operating points:
*    global code g = 0..191 = 64 x range + FINE, range H (C1 = C2 = 1), N (C1 = 1, C2 = 0),
*    L (C1 = C2 = 0); the controller's walk and bisection (rtl/trim_ctrl.sv) give each unit's
*    code; a unit the walk never arms ends on g = 191. One DC sweep of g (benches/delay_codes.inc)
*    gives every unit's read at every g, and the passes are applied to each unit's reads: at DC a
*    frozen unit's held code cannot change another unit's read (the units share only the ideal
*    bench supplies and the ladder, which the TRIM muxes load with gates alone), so this gives
*    the codes of benches/trim.tcl's loop of operating points, at a few Newton iterations a code
*    instead of a full operating point (each of those took ~2.5 s here, the encoder's latches
*    included: 192 of them would not fit the 5 minutes).
* 2. The trimmed codes are set once, as parameters (alterparam), for everything below: the
*    resets before each run keep them.
* 3. Trimmed thresholds of the units timed (the list `units` in the .control block): one DC
*    sweep of both references together (VSH) in TRIM connection; each threshold is its tap's
*    voltage where OUT crosses VDDA/2.
* 4. Transients, units x {rise, fall}, ADC connection, every unit at its trimmed code. The
*    operating point is taken in hold with VH at the far end of full scale (.ic), so every
*    unit starts settled there; the T/H tracks from ttrk; VIN steps at tstep
*    from the far end (0.48 V rising, 0.72 V falling) to 1 LSB (15 mV) past unit k's trimmed
*    threshold; the switch opens at thold, 1 ns after the step, once VH has settled (~6 track
*    time constants at ss), so the comparator resolves partly in track and partly in hold, on
*    the shared node. tpd runs from the step's 50 % point on VH to T_k crossing VDDD/2 at the
*    DFF's D pin: the comparator has no clock and follows VH in track too, so timing from the
*    sampling edge would hide the part of the resolve time that falls before it (second
*    review, case 1). An output that does not cross by tstop reads tstop: tpd is then a lower
*    bound, and the deck says so.
* 5. Held input's disturbance in hold (RV4, RC5): reference = VH 50 ps after the switch is off
*    (the first time after thold that the switch gate G falls below VH: the pedestal is in by
*    then); kick = the largest |VH - reference| from there to tstop. kick_mv is the largest
*    over the step runs. Each step has a twin run with VIN at the step's final level
*    throughout, in which no step crosses a threshold: its kick is th_boot's turn-off
*    (kick_switch_mv, the largest over the twins), and the step run less its twin, referenced
*    the same way, is the bank's part (kick_bank_mv). Note that the final level lies about
*    on the next unit's threshold, so that unit settles in both runs; the deck prints how many
*    outputs cross VDDD/2 in each twin.
* Window: tstop = tstep + 5 ns = 6.5 ns.
.param vfar=0.6
.param vfin=0.6
.param trim_v=0
.param ttrk=0.3n
.param tstep=1.5n
.param thold=2.5n
.csparam vdda_v={vdd}
.csparam vhalf={vddd/2}
.include $ROOT/cells/tiq_bank.sp
.include $ROOT/benches/delay_codes.inc
* 1 Gohm from every node to ground: the bootstrapped gate and the hold node have no DC path, and
* the operating points need one (1.3 pF x 1 Gohm = 1.3 ms: no droop to see in 6.5 ns).
* reltol 1e-3 (SPICE's default) over the configuration's 1e-4, with a 20 ps step limit (the tran
* line's step): at tt unit 1 rising reads 1.6942 ns at 1e-4 and a 5 ps step, 1.7008 ns here,
* and a transient takes 15 s instead of 60 s
.option rshunt=1e9 reltol=1e-3
* supplies and references (ideal bench sources for a block bench; VSH shifts both references for
* the threshold sweep)
VA   VDDA 0 {vdd}
VD   VDDD 0 {vddd}
VSS  VSS 0 0
VSH  vsh 0 0
VRP  VREFP vsh 0.72
VRN  VREFN vsh 0.48
* TRIM (vdd) or ADC (0) connection, through kit cells on VDDA
VTR  trim_src 0 {trim_v}
XTB1 TRIM TRIMB VDDA VSS sg13g2_inv_2
XTB0 TRIMB trim_src VDDA VSS sg13g2_inv_2
* clock: 50 ohm generator, kit buffers on VDDD as in the top; hold at t = 0 (the operating point
* has the boost cap charged and the switch open), track from ttrk, hold from thold
VCK  ck_src 0 PWL(0 0 {ttrk} 0 {ttrk+50p} {vddd} {thold} {vddd} {thold+50p} 0)
RCK  ck_src CKI0 50
XCK0 CKI CKI0 VDDD VSS sg13g2_buf_2
XCK3 CKI CKRC VSS rppd w=0.5e-6 l=7e-6 b=0
XCK4 CKRC VSS cap_cmim w=4u l=4u
XCK5 CKA CKI CKRC VDDD VSS sg13g2_and2_1
XCK1 CLK_TH CKA VDDD VSS sg13g2_buf_4
XCK2 CLKB_TH CKA VDDD VSS sg13g2_inv_4
* input: far end of full scale, 50 ps step at tstep; VH starts at the far end (.ic, because
* rshunt on the bank's many nodes pulls VH ~75 mV below VIN through RVHD at DC)
VIN  vin_src 0 PWL(0 {vfar} {tstep} {vfar} {tstep+50p} {vfin})
RIN  vin_src VIN 50
.ic v(VH)={vfar}
XTH  VIN VH CLK_TH CLKB_TH VDDA VSS th_boot
* VH's DC path for the search and the threshold sweep (the switch is open at DC): 1 Mohm from
* VIN, so that VH sits inside the input range (~80 mV below VIN's 0.6 V, rshunt taking the
* rest) while the units are read, not at 0 V through rshunt: the ADC-side muxes then leak into
* the units from inside the input range, as while the controller trims. In the transients
* VH - VIN stays within the kick and the pedestal in hold: 1 Mohm x 1.3 pF = 1.3 us moves VH
* by < 0.05 mV in the 4 ns window
RVHD VIN VH 1meg
CWVH VH VSS 60f $ wire load estimate: VH line along 15 units
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 VSS ladder
XBANK VH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TRIM TRIMB
+ C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8 C1_9 C1_10 C1_11 C1_12 C1_13 C1_14 C1_15
+ C2_1 C2_2 C2_3 C2_4 C2_5 C2_6 C2_7 C2_8 C2_9 C2_10 C2_11 C2_12 C2_13 C2_14 C2_15
+ F1_0 F1_1 F1_2 F1_3 F1_4 F1_5  F2_0 F2_1 F2_2 F2_3 F2_4 F2_5
+ F3_0 F3_1 F3_2 F3_3 F3_4 F3_5  F4_0 F4_1 F4_2 F4_3 F4_4 F4_5
+ F5_0 F5_1 F5_2 F5_3 F5_4 F5_5  F6_0 F6_1 F6_2 F6_3 F6_4 F6_5
+ F7_0 F7_1 F7_2 F7_3 F7_4 F7_5  F8_0 F8_1 F8_2 F8_3 F8_4 F8_5
+ F9_0 F9_1 F9_2 F9_3 F9_4 F9_5  F10_0 F10_1 F10_2 F10_3 F10_4 F10_5
+ F11_0 F11_1 F11_2 F11_3 F11_4 F11_5  F12_0 F12_1 F12_2 F12_3 F12_4 F12_5
+ F13_0 F13_1 F13_2 F13_3 F13_4 F13_5  F14_0 F14_1 F14_2 F14_3 F14_4 F14_5
+ F15_0 F15_1 F15_2 F15_3 F15_4 F15_5
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDDA VSS tiq_bank
* load: the encoder itself (its 15 DFFs' D pins), clock and reset held low
XENC T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS VSS Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD VSS encoder
* wire load estimate from unit to register, as in the top (CWQ1..CWQ15 in cells/saltiq.sp)
CWQ1 T1 VSS 5f
CWQ2 T2 VSS 5f
CWQ3 T3 VSS 5f
CWQ4 T4 VSS 5f
CWQ5 T5 VSS 5f
CWQ6 T6 VSS 5f
CWQ7 T7 VSS 5f
CWQ8 T8 VSS 5f
CWQ9 T9 VSS 5f
CWQ10 T10 VSS 5f
CWQ11 T11 VSS 5f
CWQ12 T12 VSS 5f
CWQ13 T13 VSS 5f
CWQ14 T14 VSS 5f
CWQ15 T15 VSS 5f
.save v(vh) v(vin) v(xth.g) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
+ v(t12) v(t13) v(t14) v(t15) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
.control
* units timed: the end units, the mid unit and the slowest at ss (1, 3, 4; design notes,
* item 60); all 15 for a study run
set units = ( 1 3 4 8 15 )
echo "source: schematic (th_boot + whole bank + ladder + encoder DFFs; units $units timed at their trimmed codes)"
set vh2 = "$&vhalf"
let vdd = vdda_v
let lsb = 0.015
* ---- every vector lives in the constant plot: made before the first analysis, it outlives the
*      'destroy all' after each analysis
let code = vector(16)*0 + 191
let gi = vector(191)
let first = 0
let k = 0
let rg = 0
let fi = 0
let gc1 = 0
let gc2 = 0
let gb = 0
let thr = vector(16)*0 - 1
let th = 0
let vf = 0
let vt = 0
let vmid = 0
let tpd = 0
let nlist = 2*$#units
let tlist = vector(nlist)*0
let klist = vector(nlist)*0
let kswlist = vector(nlist)*0
let kbklist = vector(nlist)*0
let kick_sw = 0
let kick_bk = 0
let bank_up = 0
let bank_down = 0
let nflip = 0
let nrun = 0
let kick = 0
let t_ref = 0
let t_out = 0
* ==== 1. trim search: TRIM connection, the unit sources at 0, the global lines on
alterparam search_on = 1
alterparam trim_v = $&vdd
reset
dc vgx 0 191 1
* reads r(g) = OUT > VDDA/2, then the controller's two passes on them: the walk (codes 3, 7,
* .. 191, a range's last code read four times: in DC a pair of its own) arms a unit on two
* consecutive walk reads of 1 in one range, the second the window's top;
* five probes bisect the window from 31 codes below it (not below its range's first code) up
* to it: a probe reading 1 becomes the top, else the floor is the probe + 1
let k = 1
while k < 16
  let rd = floor(v(t$&k)/vdd + 0.5)
  let wtop = -1
  let w = 7
  while w < 192
    if wtop < 0
      if rd[w-4] > 0.5
        if rd[w] > 0.5
          if floor((w-4)/64) > floor(w/64) - 0.5
            let wtop = w
          end
        end
      end
    end
    if wtop < 0
      if w - 64*floor(w/64) > 62.5
        if rd[w] > 0.5
          let wtop = w
        end
      end
    end
    let w = w + 4
  end
  if wtop < 0
    let code[k] = 191
  else
    let wlo = wtop - 31
    let wbase = 64*floor(wtop/64)
    if wlo < wbase
      let wlo = wbase
    end
    let p = 0
    while p < 5
      if wlo < wtop
        let m = floor((wlo + wtop)/2)
        if rd[m] > 0.5
          let wtop = m
        else
          let wlo = m + 1
        end
      end
      let p = p + 1
    end
    let code[k] = wlo
  end
  let rg = floor(code[k]/64)
  let fi = code[k] - 64*rg
  let gb = code[k]
  echo "delay.review unit $&k code $&gb (range $&rg, FINE $&fi; 0 = H, 1 = N, 2 = L)"
  let k = k + 1
end
destroy all
* ==== 2. trimmed codes, set once: alterparam outlives the resets below
alterparam search_on = 0
let k = 1
while k < 16
  let rg = floor(code[k]/64)
  let fi = code[k] - 64*rg
  let gc1 = vdd
  if rg > 1.5
    let gc1 = 0
  end
  let gc2 = 0
  if rg < 0.5
    let gc2 = vdd
  end
  alterparam c1_$&k = $&gc1
  alterparam c2_$&k = $&gc2
  let gb = vdd*(floor(fi/1) - 2*floor(fi/2))
  alterparam f0_$&k = $&gb
  let gb = vdd*(floor(fi/2) - 2*floor(fi/4))
  alterparam f1_$&k = $&gb
  let gb = vdd*(floor(fi/4) - 2*floor(fi/8))
  alterparam f2_$&k = $&gb
  let gb = vdd*(floor(fi/8) - 2*floor(fi/16))
  alterparam f3_$&k = $&gb
  let gb = vdd*(floor(fi/16) - 2*floor(fi/32))
  alterparam f4_$&k = $&gb
  let gb = vdd*(floor(fi/32) - 2*floor(fi/64))
  alterparam f5_$&k = $&gb
  let k = k + 1
end
reset

* ==== 3. trimmed thresholds: TRIM connection, both references shifted together by VSH; the
*      threshold is the tap's voltage where OUT crosses VDDA/2
dc vsh -0.12 0.12 1m
foreach u $units
  meas dc thr$u find v(tap$u) when v(t$u)=$vh2 cross=1
  let thr[$u] = thr$u
  let th = thr[$u]
  echo "trimmed threshold: unit $u $&th V"
end
destroy all

* ==== 4. transients in ADC connection
alterparam trim_v = 0
foreach u $units
  foreach dir 1 -1
    * dir 1: rising step from 0.48 V, OUT rises; dir -1: falling step from 0.72 V, OUT falls
    let th = thr[$u]
    if $dir > 0
      set edge = rise
      let vf = 0.48
    else
      set edge = fall
      let vf = 0.72
    end
    let vt = th + $dir*lsb
    let vmid = (vf + vt)/2

    * twin: VIN at the step's final level throughout
    alterparam vfar = $&vt
    alterparam vfin = $&vt
    reset
    tran 20p 6.5n
    set flatplot = $curplot
    meas tran t_sw when v(xth.g)=v(vh) fall=1 from=2.5n to=6.5n
    let t_ref = t_sw + 50e-12
    meas tran vh0 find v(vh) at=$&t_ref
    meas tran vhmax max v(vh) from=$&t_ref to=6.5n
    meas tran vhmin min v(vh) from=$&t_ref to=6.5n
    let kick_sw = 1000*max(vhmax - vh0, vh0 - vhmin)
    let nflip = 0
    let k = 1
    while k < 16
      let tk = v(t$&k)
      if vecmax(tk) > $vh2
        if vecmin(tk) < $vh2
          let nflip = nflip + 1
        end
      end
      let k = k + 1
    end

    * the step
    alterparam vfar = $&vf
    reset
    tran 20p 6.5n
    meas tran t_vh when v(vh)=$&vmid cross=last from=1.45n to=2.5n
    * an output that never crosses in the window reads the window's end: tpd is then a lower bound
    let t_out = 6.5e-9
    meas tran t_out when v(t$u)=$vh2 $edge=1 from=1.5n to=6.5n
    let tpd = (t_out - t_vh)*1e9
    if t_out > 6.499e-9
      echo "unit $u $edge: not resolved by the window's end; the figure below is a lower bound"
    end

    * kick: reference 50 ps after the switch gate falls below VH; the bank's part is the step
    * run less the switch-alone run, on the step run's time points
    meas tran t_sw when v(xth.g)=v(vh) fall=1 from=2.5n to=6.5n
    let t_ref = t_sw + 50e-12
    meas tran vh0 find v(vh) at=$&t_ref
    meas tran vhmax max v(vh) from=$&t_ref to=6.5n
    meas tran vhmin min v(vh) from=$&t_ref to=6.5n
    let kick = 1000*max(vhmax - vh0, vh0 - vhmin)
    let vhflat = interpolate({$flatplot}.v(vh))
    let vhbank = v(vh) - vhflat
    meas tran vb0 find vhbank at=$&t_ref
    meas tran vbmax max vhbank from=$&t_ref to=6.5n
    meas tran vbmin min vhbank from=$&t_ref to=6.5n
    let kick_bk = 1000*max(vbmax - vb0, vb0 - vbmin)
    let bank_up = 1000*(vbmax - vb0)
    let bank_down = 1000*(vbmin - vb0)
    echo "unit $u $edge: VIN $&vf -> $&vt V, tpd $&tpd ns, kick in hold $&kick mV; switch alone $&kick_sw mV ($&nflip outputs cross mid-rail), bank $&kick_bk mV (extremes $&bank_up, $&bank_down mV)"
    let tlist[nrun] = tpd
    let klist[nrun] = kick
    let kswlist[nrun] = kick_sw
    let kbklist[nrun] = kick_bk
    let nrun = nrun + 1
    destroy all
  end
end
let tmax = vecmax(tlist)
let kmax = vecmax(klist)
let kswmax = vecmax(kswlist)
let kbkmax = vecmax(kbklist)
echo "kick_mv = $&kmax"
echo "kick_switch_mv = $&kswmax"
echo "kick_bank_mv = $&kbkmax"
echo "tpd_max_ns = $&tmax"
.endc
.end
