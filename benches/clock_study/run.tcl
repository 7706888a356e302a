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
set corners {
    tt {tt typ typ 1.20 27}
    ss {ss wcs wcs 1.14 0}
    ff {ff bcs bcs 1.26 70}
    sf {sf wcs bcs 1.20 0}
    fs {fs bcs wcs 1.20 70}
}
if {![dict exists $corners $corner]} { puts stderr "run.tcl: unknown corner '$corner'"; exit 1 }
lassign [dict get $corners $corner] mos res cap vdd temp
set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
set dir [file join $root build clock $corner]
file mkdir $dir
file copy -force /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir

set fh [open [file join $here clock.sp]]
set body [read $fh]
close $fh
set head "* clock path at $corner\n"
append head ".lib $models/cornerMOSlv.lib mos_$mos\n"
append head ".lib $models/cornerRES.lib res_$res\n"
append head ".lib $models/cornerCAP.lib cap_$cap\n"
append head ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
append head ".include [file join $root cells th_boot.sp]\n"
append head ".option reltol=1e-4 method=gear\n.temp $temp\n.param vdd=$vdd\n.param vddd=$vdd\n"
set fh [open [file join $dir clock.sp] w]
regsub {setup_sweep=1} $body setup_sweep=$sweep body
puts -nonewline $fh $head[regsub {^[^\n]*\n} $body {}]
close $fh

cd $dir
set env(PDK_ROOT) /opt/pdk
set env(PDK) ihp-sg13g2
if {[catch {exec ngspice -b clock.sp > clock.log 2>@1} msg]} { puts stderr "run.tcl: ngspice: $msg" }
set fh [open clock.log]
foreach line [split [read $fh] \n] {
    if {[regexp {^(d_reg|path|lead|track|sample_to|clkb_rise|switch_off|setup|window)} $line]} { puts "$corner $line" }
}
close $fh
