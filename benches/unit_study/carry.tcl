# carry.tcl - study deck writer: the fine legs' carries over mismatch, on copies of one unit
# usage: tclsh carry.tcl OUTDECK "PARAMS" NCOPY CODES LO HI STEP
#   NCOPY copies of one tiq_unit (PARAMS), each with its own mismatch draw (run at a corner
#   include with the kit's mismatch library), all on one set of code lines; VH drives them all in
#   ADC connection. For each global code in CODES (g = 64 range + FINE) one DC sweep of VH, the
#   code lines altered between sweeps, so each copy keeps its draw across the codes.
# Prints "thr G COPY VOLTS" per code and copy (-1 when no crossing).
lassign $argv deck params ncopy codes lo hi step
source [file join [file dirname [info script]] common.tcl]
set d [copies_head "carry - $ncopy mismatch copies of one tiq_unit at codes $codes (study deck, written by carry.tcl)" $params $ncopy $codes]
foreach g $codes {
    lappend d {*}[copies_code $g]
    lappend d "dc vh $lo $hi $step"
    lappend d {*}[copies_read $g $ncopy]
    lappend d "destroy all"
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
