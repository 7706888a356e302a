# codes.tcl - study deck writer: one tiq_unit at many trim codes, thresholds from one DC sweep
# usage: tclsh codes.tcl OUTDECK "PARAMS" CODES LO HI STEP
#   PARAMS: tiq_unit instance parameters (e.g. "wp=2u wn=0.3u ..."); CODES: global codes g
#   (g = 64 range + FINE; H 0..63, N 64..127, L 128..191), or "all".
# Every copy gets its own code lines (DC 0 or vdd); VH drives them all in ADC connection.
# Prints "thr G VOLTS" per code (-1 when no crossing).
lassign $argv deck params codes lo hi step
if {$codes eq "all"} { set codes {}; for {set g 0} {$g < 192} {incr g} { lappend codes $g } }
source [file join [file dirname [info script]] common.tcl]
set d [deck_head "codes - tiq_unit thresholds at trim codes $codes (study deck, written by codes.tcl)" "VH VH 0 0.6"]
foreach g $codes {
    lappend d "XU$g VH TAP 0 HI [join [code_nodes $g]] T$g VDDA 0 tiq_unit $params"
}
lappend d ".option rshunt=1e12"
lappend d ".control"
lappend d "set num_threads=1"
lappend d "dc vh $lo $hi $step"
lappend d "let vh2 = vhalf"
foreach g $codes {
    lappend d "let th$g = -1" "meas dc th$g when v(T$g)=\$&vh2 cross=1" "echo thr $g \$&th$g"
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
