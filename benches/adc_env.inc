* adc_env.inc - the board around Saltiq, shared by the ramp, ramp500 and power decks.
* The deck sets .param tclk (clock period) and trst (reset release) before including this.
*
* Supplies: bench sources ramped from 0 to {vdd} / {vddd} over 10 ns (the boost capacitor and
* every latch start empty), each reaching its pin through 0.5 ohm and 1 nH (board trace and
* bond wire); VSS returns through the same. References from the board through 10 ohm and 1 nH.
VSA  va_src 0 PWL(0 0 10n {vdd})
RSA  va_src va_l 0.5
LSA  va_l VDDA 1n
VSD  vd_src 0 PWL(0 0 10n {vddd})
RSD  vd_src vd_l 0.5
LSD  vd_l VDDD 1n
RSS  VSS vs_l 0.5
LSS  vs_l 0 1n
VRP  vrp_src 0 PWL(0 0 10n 0.72)
RRP  vrp_src vrp_l 10
LRP  vrp_l VREFP 1n
VRN  vrn_src 0 PWL(0 0 10n 0.48)
RRN  vrn_src vrn_l 10
LRN  vrn_l VREFN 1n
* Clock: a 50 ohm generator with 100 ps edges; rising edges at n * tclk (n >= 1), high for 35 %
* of the period (the track).
VCK  ck_src 0 PULSE(0 {vddd} {tclk} 100p 100p {0.35*tclk-100p} {tclk})
RCK  ck_src CLK 50
* Reset: held low while the supplies ramp and settle, released mid-cycle at trst
* (the datasheet's rule: RST_N rises only once the supplies have settled).
VRS  rs_src 0 PWL(0 0 {trst} 0 {trst+50p} {vddd})
RRS  rs_src RST_N 50
* The converter's loads: 50 fF on each output (cap_cmim 5.77 um x 5.77 um). The deck places
* the converter itself (XDUT), since the slow ramp uses its logic-simulation view.
XCL0 D0 VSS cap_cmim w=5.77u l=5.77u
XCL1 D1 VSS cap_cmim w=5.77u l=5.77u
XCL2 D2 VSS cap_cmim w=5.77u l=5.77u
XCL3 D3 VSS cap_cmim w=5.77u l=5.77u
XCLD TRIM_DONE VSS cap_cmim w=5.77u l=5.77u
XCLF TRIM_FAIL VSS cap_cmim w=5.77u l=5.77u
