# run.tcl - the clock path deck at one corner, in build/clock/CORNER (outside CI)
#
#   tclsh benches/clock_study/run.tcl CORNER [edges]
#
# CORNER is tt, ss, ff, sf or fs; with edges, the register's setup sweep is left out.
# The corners are the sign-off's (process, passives, supply, temperature).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set corner [lindex $argv 0]
set sweep [expr {[lindex $argv 1] eq "edges" ? 0 : 1}]
source [file join $root benches study_corner.tcl]
set dir [study_dir $root clock $corner]

set fh [open [file join $here clock.sp]]
set body [read $fh]
close $fh
set head [study_head "clock path at $corner" $corner [file join $root cells th_boot.sp]]
set fh [open [file join $dir clock.sp] w]
regsub {setup_sweep=1} $body setup_sweep=$sweep body
puts -nonewline $fh $head[regsub {^[^\n]*\n} $body {}]
close $fh

cd $dir
if {[catch {exec ngspice -b clock.sp > clock.log 2>@1} msg]} { puts stderr "run.tcl: ngspice: $msg" }
set fh [open clock.log]
foreach line [split [read $fh] \n] {
    if {[regexp {^(d_reg|path|lead|track|sample_to|clkb_rise|switch_off|setup|window)} $line]} { puts "$corner $line" }
}
close $fh
