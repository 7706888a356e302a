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
source [file join $root benches study_corner.tcl]
if {![file exists $cell]} { puts stderr "run.tcl: no cell '$cell'"; exit 1 }
set dir [study_dir $root hold $corner]

set fh [open [file join $here hold.sp]]
set body [read $fh]
close $fh
set body [regsub {^[^\n]*\n} $body {}]

cd $dir
set failed 0
foreach level {0.48 0.60 0.72} {
    set head [study_head "hold at $corner, VIN $level V" $corner $cell]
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
