* ramp - Saltiq whole circuit on transistors: start-up search and a slow full-scale ramp at 250 MS/s
*
* Supply ramp through the board's impedance, reset, the start-up search run by trim_ctrl
* (rtl/trim_ctrl.sv in Icarus through d_cosim) with the input held at mid-scale, then a slow
* ramp at 8 samples per LSB that starts when TRIM_DONE rises: ramp_lead samples from 0.450 V
* (the comparators settle from TRIM to ADC connection), then 144 samples over 0.465..0.735 V.
* A code's width is read to one step, LSB/8 (1.875 mV): 16 samples per LSB made a run take
* ~47 minutes on the 8-core machine, and eleven of them did not fit CI (design notes, item 93).
* The run stops 3 clocks after the last sample (ngspice's stop when), so its length follows
* the search's, which varies by corner. benches/ramp_post.tcl finds the sample instants in the
* record (TRIM_DONE's rise, CLK's falling edges) and reads the codes from D0..D3 two clocks
* after each sampling edge (1.5 cycles latency, then half a cycle): histogram DNL, missing
* codes, steps down, search done/failed. The circuit and its control block are
* benches/ramp_body.inc, shared with ramp500. The whole top runs on transistors, the encoder
* included; trim_ctrl is the only block in d_cosim (design notes, item 75: with the encoder's
* gates in the same d_cosim, an input edge was lost).
.param tclk=4n
.param trst=30n
* Ramp and read-out parameters (plain numbers: the post script reads them back).
.param ramp_lead=8
.param ramp_nsamp=144
.param ramp_spl=8
.param ramp_lsb=15m
.include $ROOT/benches/ramp_body.inc
XDUT VIN VREFP VREFN CLK RST_N D0 D1 D2 D3 TRIM_DONE TRIM_FAIL VDDA VDDD VSS saltiq
.end
