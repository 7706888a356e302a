* hold - th_boot's track start and turn-off on a MIM load, at one input level

.param vlev=0.6
.csparam vlev_v={vlev}

* th_boot's hold node and boosted gate have no DC path
.option rshunt=1e9

* supplies and the delay bench's T/H clock lines; track 1.35 ns at the pad (35 %)
VA   VDDA 0 {vdd}
VD   VDDD 0 {vddd}
VCK  ck_src 0 PWL(0 0 0.3n 0 0.35n {vddd} 1.65n {vddd} 1.7n 0)
RCK  ck_src CKI0 50
XCK0 CKI CKI0 VDDD 0 sg13g2_buf_2
XCK3 CKI CKRC 0 rppd w=0.5e-6 l=7e-6 b=0
XCK4 CKRC 0 cap_cmim w=4u l=4u
XCK5 CKA CKI CKRC VDDD 0 sg13g2_and2_1
XCK1 CLK_TH CKA VDDD 0 sg13g2_buf_4
XCK2 CLKB_TH CKA VDDD 0 sg13g2_inv_4

* static input through 50 ohm; VH starts on it
VIN  vin_src 0 {vlev}
RIN  vin_src VIN 50
.ic v(VH)={vlev}
XTH  VIN VH CLK_TH CLKB_TH VDDA 0 th_boot

* the bank stands as a MIM here (as in benches/th_boot.sp), so the muxes' share of the kick is
* not in these figures
XCL  VH 0 cap_cmim w=23.1u l=23.1u
CWVH VH 0 60f

.control
set num_threads=1
tran 5p 6.5n

* track start: deepest VH below the input
meas tran vhdip min v(vh) from=0.3n to=1.65n
let dip_mv = 1000*(vhdip - vlev_v)

* turn-off: the delay bench's reference, 50 ps after G falls below VH
meas tran t_sw when v(xth.g)=v(vh) fall=1 from=1.65n to=6.5n
let t_ref = t_sw + 50e-12
meas tran vh0 find v(vh) at=$&t_ref
meas tran vhmax max v(vh) from=$&t_ref to=6.5n
meas tran vhmin min v(vh) from=$&t_ref to=6.5n
meas tran vhend find v(vh) at=6.4n
let kick_mv = 1000*max(vhmax - vh0, vh0 - vhmin)
let pedestal_mv = 1000*(vhend - vlev_v)
let t_sw_ns = 1e9*t_sw
echo "hold vin $&vlev_v dip_mv $&dip_mv kick_mv $&kick_mv pedestal_mv $&pedestal_mv t_sw_ns $&t_sw_ns"
.endc
.end
