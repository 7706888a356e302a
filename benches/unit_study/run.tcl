# run.tcl - runs one study deck of benches/unit_study in its own folder (outside CI)
#
#   tclsh run.tcl codes   CORNER NAME "PARAMS" "CODES" LO HI STEP   thresholds at trim codes
#   tclsh run.tcl carry   CORNER NAME "PARAMS" N "CODES" LO HI STEP thresholds of N mismatch copies
#   tclsh run.tcl margins CORNER NAME "PARAMS" N TAP "CODES"        the same, two-pass sweeps about TAP
#   tclsh run.tcl trimosc CORNER NAME "PARAMS" CODE VTH             TRIM-mode settling, ringing
#   tclsh run.tcl resolve CORNER NAME "PARAMS" CODE VTH             resolve time, C_in, kick
#   tclsh run.tcl stab    CORNER NAME "PARAMS" CODE VTH             first-stage step response
#   tclsh run.tcl power   CORNER NAME "PARAMS" CODE VTH             mean current over the sine
#   tclsh run.tcl dynth   CORNER NAME "PARAMS" CODE VTH             threshold after an excursion
#   tclsh run.tcl sens    CORNER NAME                               plain-TIQ sensitivity
#
# CORNER is tt, ss, ss126, ss_mm, ff, sf or fs (corner_CORNER.inc: models, temperature, supply;
# the _mm ones with the kit's mismatch library, _mm114 and _mm126 at those supplies); PARAMS are
# tiq_unit instance parameters (a unit's lines of cells/tiq_bank.sp); CODE is the global trim
# code g = 64 range + FINE. The run folder is build/us/NAME_CORNER; the deck's result lines are
# printed. One ngspice process, one thread.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set kind [lindex $argv 0]
lassign [lrange $argv 1 2] corner name
set dir [file join $root build us ${name}_$corner]
file mkdir $dir
file copy -force /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir
file copy -force [file join $here corner_$corner.inc] [file join $dir corner.inc]
set env(PDK_ROOT) /opt/pdk
set env(PDK) ihp-sg13g2
switch -- $kind {
    codes {
        lassign [lrange $argv 3 end] params codes lo hi step
        exec tclsh [file join $here codes.tcl] [file join $dir codes.sp] $params $codes $lo $hi $step
        set deck codes.sp; set pat {^thr }
    }
    carry {
        lassign [lrange $argv 3 end] params ncopy codes lo hi step
        exec tclsh [file join $here carry.tcl] [file join $dir carry.sp] $params $ncopy $codes $lo $hi $step
        set deck carry.sp; set pat {^thr }
    }
    margins {
        lassign [lrange $argv 3 end] params ncopy tap codes
        exec tclsh [file join $here margins.tcl] [file join $dir margins.sp] $params $ncopy $tap $codes
        set deck margins.sp; set pat {^thr }
    }
    trimosc {
        lassign [lrange $argv 3 end] params code vth
        exec tclsh [file join $here trimosc.tcl] [file join $dir trimosc.sp] $params $code $vth
        set deck trimosc.sp; set pat {^osc }
    }
    resolve - stab - power - dynth {
        lassign [lrange $argv 3 end] params code vth
        exec tclsh [file join $here $kind.tcl] [file join $dir $kind.sp] $params $code $vth
        set deck $kind.sp; set pat {^(vth_v|rise|fall|G1|Y|v_g1mid|iavg|mux_tau|far)}
    }
    sens {
        file copy -force [file join $here sens.sp] $dir
        set deck sens.sp; set pat {^k }
    }
    default { puts stderr "run.tcl: unknown kind $kind"; exit 1 }
}
cd $dir
if {[catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1} msg]} {
    puts stderr "run.tcl: ngspice: $msg"
}
set fh [open [file rootname $deck].log]
foreach line [split [read $fh] \n] { if {[regexp $pat $line]} { puts $line } }
close $fh
