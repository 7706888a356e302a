# common.tcl - shared by the study deck writers (power.tcl, resolve.tcl, stab.tcl, codes.tcl,
# carry.tcl, margins.tcl)
set root [file normalize [file join [file dirname [info script]] .. ..]]
# UNIT in the environment: another tiq_unit netlist (a variant under study)
set unit [expr {[info exists ::env(UNIT)] ? $::env(UNIT) : [file join $root cells tiq_unit.sp]}]

# The unit's code lines C1 C2 F0..F5 for global code g = 64 x range + FINE, as node names
# (HI = VDDA, 0 = ground).
proc code_nodes {code} {
    set r [expr {$code / 64}]
    set f [expr {$code % 64}]
    set n [list [expr {$r < 2 ? "HI" : "0"}] [expr {$r < 1 ? "HI" : "0"}]]
    for {set b 0} {$b < 6} {incr b} { lappend n [expr {($f >> $b) & 1 ? "HI" : "0"}] }
    return $n
}

# First lines of a one-unit deck: title, corner, the unit, PARAMS (a .param line),
# VDD/2 for the measures, supplies and a tap at mid-scale.
proc deck_head {title params} {
    global unit
    return [list "* $title" ".include corner.inc" ".include $unit" $params \
                ".csparam vhalf={vdd/2}" "VDDA VDDA 0 {vdd}" "VHI HI 0 {vdd}" "VTAP TAP 0 0.6"]
}

# Deck lines up to .control for NCOPY mismatch copies of one unit (PARAMS: instance
# parameters) on one set of code lines, set to the first of CODES; VH drives every copy in ADC
# connection, output of copy c on Tc.
proc copies_head {title params ncopy codes} {
    set d [deck_head $title "VH VH 0 0.6"]
    set lines {C1 C2 F0 F1 F2 F3 F4 F5}
    foreach n $lines v [code_nodes [lindex $codes 0]] {
        lappend d "V$n $n 0 [expr {$v eq "HI" ? "{vdd}" : 0}]"
    }
    for {set c 1} {$c <= $ncopy} {incr c} {
        lappend d "XU$c VH TAP 0 HI [join $lines] T$c VDDA 0 tiq_unit $params"
    }
    lappend d ".option rshunt=1e12" ".csparam vddv={vdd}" ".control" "set num_threads=1"
    return $d
}

# control lines that set the code lines to global code G
proc copies_code {g} {
    set d {}
    foreach n {C1 C2 F0 F1 F2 F3 F4 F5} v [code_nodes $g] {
        lappend d "alter V$n dc = [expr {$v eq "HI" ? "\$&vddv" : 0}]"
    }
    return $d
}

# control lines that print "thr G COPY VOLTS" for each copy after a dc sweep of VH (-1: none)
proc copies_read {g ncopy} {
    set d {}
    for {set c 1} {$c <= $ncopy} {incr c} {
        lappend d "let th$c = -1" "meas dc th$c when v(T$c)=\$&vhalf cross=1" "echo thr $g $c \$&th$c"
    }
    return $d
}
