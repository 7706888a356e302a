# margins.tcl - study deck writer: thresholds of mismatch copies of one unit at the range ends
# usage: tclsh margins.tcl OUTDECK "PARAMS" NCOPY TAP CODES
#   NCOPY copies of one tiq_unit, each its own draw, on one set of code lines, VH in ADC
#   connection. Per code a 4 mV sweep from TAP - 0.2 V to TAP + 0.24 V finds every copy's
#   crossing, then a 0.5 mV sweep spans the copies found (with 5 mV either side).
# Prints "thr G COPY VOLTS" per code and copy (-1 when no crossing).
lassign $argv deck params ncopy tap codes
source [file join [file dirname [info script]] common.tcl]
set d [copies_head "margins - $ncopy mismatch copies of one tiq_unit at codes $codes (study deck, written by margins.tcl)" $params $ncopy $codes]
set lo [format %.4f [expr {$tap - 0.2}]]
set hi [format %.4f [expr {$tap + 0.24}]]
foreach g $codes {
    lappend d {*}[copies_code $g]

    # coarse pass
    lappend d "dc vh $lo $hi 0.004"
    lappend d "let vmin = 10" "let vmax = 0"
    for {set c 1} {$c <= $ncopy} {incr c} {
        lappend d "let th$c = -1" "meas dc th$c when v(T$c)=\$&vhalf cross=1"
        lappend d "if th$c > 0" "if th$c < vmin" "let vmin = th$c" "end" \
            "if th$c > vmax" "let vmax = th$c" "end" "end"
    }
    lappend d "if vmax < 0.01" "let vmin = $tap" "let vmax = $tap" "end" \
        "let vmin = vmin - 0.005" "let vmax = vmax + 0.005" "set flo = \"\$&vmin\"" "set fhi = \"\$&vmax\""
    lappend d "destroy all"

    # fine pass over the copies found
    lappend d "dc vh \$flo \$fhi 0.0005"
    lappend d {*}[copies_read $g $ncopy]
    lappend d "destroy all"
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
