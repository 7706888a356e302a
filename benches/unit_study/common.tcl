# common.tcl - shared by the study deck writers (power.tcl, resolve.tcl, stab.tcl, codes.tcl)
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
