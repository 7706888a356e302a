# run.tcl - th_boot's track-start dip, turn-off kick and pedestal on a MIM load (outside CI)
#
#   tclsh benches/hold_study/run.tcl CORNER [CELL]
#
# CORNER is tt, ss, ff, sf, fs or fs_low (fs at 1.14 V, 70 C); CELL is a th_boot netlist,
# cells/th_boot.sp by default. Runs in build/hold/CORNER, one input level after another.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set corner [lindex $argv 0]
set cell [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root cells th_boot.sp]}]]
set corners {
    tt {tt typ typ 1.20 27}
    ss {ss wcs wcs 1.14 0}
    ff {ff bcs bcs 1.26 70}
    sf {sf wcs bcs 1.20 0}
    fs {fs bcs wcs 1.20 70}
    fs_low {fs bcs wcs 1.14 70}
}
if {![dict exists $corners $corner]} { puts stderr "run.tcl: unknown corner '$corner'"; exit 1 }
if {![file exists $cell]} { puts stderr "run.tcl: no cell '$cell'"; exit 1 }
lassign [dict get $corners $corner] mos res cap vdd temp
set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
set dir [file join $root build hold $corner]
file mkdir $dir
file copy -force /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir

set fh [open [file join $here hold.sp]]
set body [read $fh]
close $fh
set body [regsub {^[^\n]*\n} $body {}]

cd $dir
set env(PDK_ROOT) /opt/pdk
set env(PDK) ihp-sg13g2
set failed 0
foreach level {0.48 0.60 0.72} {
    set head "* hold at $corner, VIN $level V\n"
    append head ".lib $models/cornerMOSlv.lib mos_$mos\n"
    append head ".lib $models/cornerRES.lib res_$res\n"
    append head ".lib $models/cornerCAP.lib cap_$cap\n"
    append head ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    append head ".include $cell\n"
    append head ".option reltol=1e-4 method=gear\n.temp $temp\n.param vdd=$vdd\n.param vddd=$vdd\n"
    set deck hold_$level.sp
    set fh [open $deck w]
    puts -nonewline $fh $head[regsub {\.param vlev=0\.6} $body ".param vlev=$level"]
    close $fh
    catch {exec ngspice -b $deck > hold_$level.log 2>@1}
    set fh [open hold_$level.log]
    set found 0
    foreach line [split [read $fh] \n] {
        if {[string match "hold vin *" $line]} { puts "$corner $line"; set found 1 }
    }
    close $fh
    if {!$found} { puts stderr "run.tcl: no figures in [file join $dir hold_$level.log]"; set failed 1 }
}
exit $failed
