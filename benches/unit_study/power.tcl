# power.tcl - study deck writer: one tiq_unit's mean supply current over a full-scale sine
# usage: tclsh power.tcl OUTDECK "PARAMS" CODE VTH
lassign $argv deck params code vth
source [file join [file dirname [info script]] common.tcl]
set cn [join [code_nodes $code]]
set d [deck_head "power - tiq_unit mean current over a sine at code $code, threshold $vth V (written by power.tcl)" ".param vfar=0.48 vfin=0.5"]
lappend d "VIN vin 0 DC 0.6 SIN(0.6 0.12 119.1meg)"
lappend d "RS vin vs 50" "RSW vs VH 100" "CH VH 0 1.2p"
lappend d "VM VH VHU 0" "XU VHU TAP 0 HI $cn OUT VDDA 0 tiq_unit $params"
lappend d "VCK ck 0 0" "XD Q QN ck OUT HI VDDD 0 sg13g2_dfrbp_1" "VDDD VDDD 0 {vdd}"
lappend d ".save v(VH) v(OUT) i(VDDA) i(VM)"
lappend d ".option method=gear"
# VIN 0.48..0.72 V, 119.1 MHz (50 ohm, 100 ohm, 1.2 pF as in resolve.tcl); the unit's VDDA current
# (TIQ, first stage, chain, the DFF's D pin load) averaged over 4 periods after 2 settle periods
lappend d ".control" "set num_threads=1" "tran 10p 50.4n"
lappend d "meas tran iav avg i(VDDA) from=16.8n to=50.38n" "let iu = -iav*1e6" "echo iavg_ua \$&iu"
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
