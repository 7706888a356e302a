* ramp500 - Saltiq whole circuit on transistors: start-up search and a slow full-scale ramp at 500 MS/s (stretch row)
*
* The ramp bench (benches/ramp.sp) with a 2 ns clock: same circuit, search, ramp and read-out
* from benches/ramp_body.inc.
.param tclk=2n
.param trst=31n
.param ramp_lead=16
.param ramp_nsamp=288
.param ramp_spl=16
.param ramp_lsb=15m
.include $ROOT/benches/ramp_body.inc
XDUT VIN VREFP VREFN CLK RST_N D0 D1 D2 D3 TRIM_DONE TRIM_FAIL VDDA VDDD VSS saltiq
.end
