* clock - the top's clock path (cells/saltiq.sp) with its loads, and the register's setup

.param tclk=4n
.param duty=0.35
.param dset=-0.2n
.csparam vhalf={vddd/2}
.csparam setup_sweep=1

* th_boot's hold node and boosted gate have no DC path
.option rshunt=1e9

* supply and clock pad: 50 ohm generator, 50 ps edges, rising edges at 1 + 4n ns
VDD  VDDD 0 {vddd}
VDA  VDDA 0 {vdd}
VCK  ck_src 0 PULSE(0 {vddd} 1n 50p 50p {duty*tclk-50p} {tclk})
RCK  ck_src CLK 50

* clock tree as in scripts/gen_saltiq.tcl
XCKI  CKI     CLK     VDDD 0 sg13g2_buf_2
XCKR0 CKR     CKI     VDDD VDDD 0 sg13g2_and2_1
XCKR  CLK_REG CKR     VDDD 0 sg13g2_buf_8
XRCKD CKI     CKRC    0 rppd w=0.5e-6 l=7e-6 b=0
XCCKD CKRC    0 cap_cmim w=4u l=4u
XCKA  CKA     CKI     CKRC VDDD 0 sg13g2_and2_1
XCKT  CLK_TH  CKA     VDDD 0 sg13g2_buf_4
XCKTB CLKB_TH CKA     VDDD 0 sg13g2_inv_4
CWCKR CLK_REG 0 40f
CWCKT CLK_TH  0 15f
CWCKB CLKB_TH 0 15f

* register clock loads: 15 encoder and 4 outdrv DFFs, the controller's clock gate; XFF1 is the
* setup probe, its D from a kit inverter whose input falls at 5 ns + dset and rises at 9 ns + dset
VDP  dprb 0 PWL(0 {vddd} {5n+dset} {vddd} {5n+dset+30p} 0 {9n+dset} 0 {9n+dset+30p} {vddd})
XDI  DP dprb VDDD 0 sg13g2_inv_1
XFF1 QP CLK_REG DP VDDD VDDD 0 sg13g2_dfrbpq_1
CQP  QP 0 5f
XFF2 Q2 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF3 Q3 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF4 Q4 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF5 Q5 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF6 Q6 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF7 Q7 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF8 Q8 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF9 Q9 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF10 Q10 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF11 Q11 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF12 Q12 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF13 Q13 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF14 Q14 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF15 Q15 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF16 Q16 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF17 Q17 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF18 Q18 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XFF19 Q19 CLK_REG 0 VDDD VDDD 0 sg13g2_dfrbpq_1
XGC   CLK_CTL CLK_REG 0 VDDD 0 sg13g2_lgcp_1

* T/H clock load: th_boot on the hold node of the top (0.8 pF standing for the bank, VH wire)
VIN  vin_src 0 0.6
RIN  vin_src VIN 50
XTH  VIN VH CLK_TH CLKB_TH VDDA 0 th_boot
XCL  VH 0 cap_cmim w=23.1u l=23.1u
CWVH VH 0 60f

.control
set num_threads=1
set vth = "$&vhalf"
let s = vector(22)
let tqr = vector(22)
let tqf = vector(22)
let k = 0
let off = 0
let dset = 0
let t2 = 0
let t3 = 0
let holdps = 0
let setr = 0
let setf = 0
let okr = 1
let okf = 1

* edges: track 1 from the first pad edge (1 ns), register edges 2 and 3 (5 and 9 ns)
tran 5p 10.5n
meas tran tthr1 when v(CLK_TH)=$vth rise=1
meas tran tthf1 when v(CLK_TH)=$vth fall=1
meas tran tthr2 when v(CLK_TH)=$vth rise=2
meas tran tthbr1 when v(CLKB_TH)=$vth rise=1
meas tran tthbf2 when v(CLKB_TH)=$vth fall=2
meas tran tpad2 when v(CLK)=$vth rise=2
meas tran treg2 when v(CLK_REG)=$vth rise=2
meas tran treg3 when v(CLK_REG)=$vth rise=3
meas tran tgoff when v(xth.g)=0.9 fall=1
meas tran tcki when v(CKI)=$vth rise=2
meas tran tckrc when v(CKRC)=$vth rise=2
meas tran tcka when v(CKA)=$vth rise=2
let dreg = 1e12*(treg2 - tpad2)
let lead = 1e12*(tthr2 - treg2)
let leadb = 1e12*(tthbf2 - treg2)
let track = 1e12*(tthf1 - tthr1)
let hold = 1e12*(treg2 - tthf1)
let holdb = 1e12*(treg2 - tthbr1)
let swoff = 1e12*(tgoff - tthf1)
echo "d_reg_ps = $&dreg"
let dcki = 1e12*(tcki - tpad2)
let drc = 1e12*(tckrc - tcki)
let dand = 1e12*(tcka - tckrc)
let dbuf = 1e12*(tthr2 - tcka)
echo "path_ps = pad-cki $&dcki cki-rc $&drc rc-and $&dand and-th $&dbuf"
echo "lead_ps = $&lead"
echo "lead_clkb_ps = $&leadb"
echo "track_ps = $&track"
echo "sample_to_reg_ps = $&hold"
let holdps = hold
echo "clkb_rise_to_reg_ps = $&holdb"
echo "switch_off_after_clk_th_ps = $&swoff"
let t2 = treg2
let t3 = treg3

* register setup: D edges swept towards the register edge, 10 ps a step from 200 ps, after one
* at 400 ps for the reference; setup is the last D-to-clock time whose clock-to-Q stays within
* 10 % of the reference's
if setup_sweep
  while k < 22
    let off = 200e-12 - 10e-12*(k - 1)
    if k = 0
      let off = 400e-12
    end
    let dset = t2 - 5e-9 - off - 35e-12
    alterparam dset = $&dset
    reset
    tran 5p 10.5n
    let tr = -1
    let tf = -1
    meas tran td1 when v(DP)=$vth rise=1
    meas tran tr when v(QP)=$vth rise=1 from=4.5n
    meas tran tf when v(QP)=$vth fall=1 from=8.5n
    let s[k] = t2 - td1
    let tqr[k] = tr - t2
    let tqf[k] = tf - t3
    let k = k + 1
  end
  let k = 1
  while k < 22
    if tqr[k] > 1.1*tqr[0] | tqr[k] < 0
      let okr = 0
    end
    if okr
      let setr = s[k]
    end
    if tqf[k] > 1.1*tqf[0] | tqf[k] < 0
      let okf = 0
    end
    if okf
      let setf = s[k]
    end
    let k = k + 1
  end
  let setr_ps = 1e12*setr
  let setf_ps = 1e12*setf
  let setup = max(setr_ps, setf_ps)
  echo "setup_rise_ps = $&setr_ps"
  echo "setup_fall_ps = $&setf_ps"
  let win = holdps - setup
  echo "window_ps = $&win"
  print s tqr tqf
end
.endc
.end
