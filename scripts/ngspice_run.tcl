# ngspice_run.tcl - writes an ngspice deck from its lines and runs it in batch (tclsh 8.6); shared
# by the command benches benches/trim.tcl and benches/stab.tcl.

namespace eval ngrun {}

# Writes DIR/NAME.sp (a title line naming WHO, the script that wrote it, then LINES and the
# control block's end), runs `ngspice -b` on it with its log in DIR/NAME_ngspice.log, and
# returns the wall time in seconds. Throws an error when ngspice fails or OUT does not exist
# afterwards (OUT is deleted first, so a stale file is never read).
proc ngrun::deck {dir who name lines out} {
    lappend lines "quit" ".endc" ".end"
    set t0 [clock milliseconds]
    file delete -force $out
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "* [file rootname [file tail $who]] - $name (written by $who)"
    puts $fh [join $lines \n]
    close $fh
    set log [file join $dir ${name}_ngspice.log]
    if {[catch {exec ngspice -b $deck >& $log} msg]} {
        error "ngspice failed on $name ($msg), see $log"
    }
    if {![file exists $out]} { error "ngspice wrote no $out, see $log" }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}
