# carry.tcl - study deck writer: the fine legs' carries over mismatch, on copies of one unit
# usage: tclsh carry.tcl OUTDECK "PARAMS" NCOPY CODES LO HI STEP
#   NCOPY copies of one tiq_unit (PARAMS), each with its own mismatch draw (run at a corner
#   include with the kit's mismatch library), all on one set of code lines; VH drives them all in
#   ADC connection. For each global code in CODES (g = 64 range + FINE) one DC sweep of VH, the
#   code lines altered between sweeps, so each copy keeps its draw across the codes.
# Prints "thr G COPY VOLTS" per code and copy (-1 when no crossing).
lassign $argv deck params ncopy codes lo hi step
source [file join [file dirname [info script]] common.tcl]
set d [deck_head "carry - $ncopy mismatch copies of one tiq_unit at codes $codes (study deck, written by carry.tcl)" "VH VH 0 0.6"]
set lines {C1 C2 F0 F1 F2 F3 F4 F5}
foreach n $lines v [code_nodes [lindex $codes 0]] {
    lappend d "V$n $n 0 [expr {$v eq "HI" ? "{vdd}" : 0}]"
}
for {set c 1} {$c <= $ncopy} {incr c} {
    lappend d "XU$c VH TAP 0 HI [join $lines] T$c VDDA 0 tiq_unit $params"
}
lappend d ".option rshunt=1e12"
lappend d ".csparam vddv={vdd}"
lappend d ".control"
lappend d "set num_threads=1"
foreach g $codes {
    foreach n $lines v [code_nodes $g] {
        lappend d "alter V$n dc = [expr {$v eq "HI" ? "\$&vddv" : 0}]"
    }
    lappend d "dc vh $lo $hi $step"
    for {set c 1} {$c <= $ncopy} {incr c} {
        lappend d "let th$c = -1" "meas dc th$c when v(T$c)=\$&vhalf cross=1" "echo thr $g $c \$&th$c"
    }
    lappend d "destroy all"
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
