# dstudy.tcl - one or a few transients of the delay bench's circuit (benches/delay.sp: th_boot,
# whole bank, ladder, encoder DFFs), units at fixed trim codes
# (outside CI; a study of resolve time and kick in hold)
#
#   tclsh dstudy.tcl RUNSP NAME "CODES" "RUNS" [SAVE]
#
# RUNSP: a run.sp written by `signoff sim signoff/saltiq.toml delay --corner C` (its header sets
# the corner; its cells.spice beside it gives th_boot, ladder, encoder and kit cells); tiq_unit
# and tiq_bank are taken from cells/ (or from the files in UNIT and BANK). CODES: 15 global codes (g = 64
# range + FINE, as printed by the delay bench). RUNS: a list of {unit dir} (dir 1 rising from
# 0.48 V, -1 falling from 0.72 V); each unit's threshold is first measured by a DC sweep of the
# references in TRIM connection at the given codes, then the step goes 1 LSB past it. A run
# {unit dir VFIN VFAR} steps from VFAR to VFIN (volts) instead: VFAR = VFIN is a run with no step,
# in which no unit flips (the T/H's own turn-off on VH through the muxes).
# SAVE: extra nodes to write (wrdata w_RUN_UNIT_EDGE, RUN counted from 0) for each run. Folder: build/us/NAME.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lassign $argv runsp name codes runs save
set src [file dirname [file normalize $runsp]]
set dir [file join $root build us $name]
file mkdir $dir
file copy -force [file join $src .. .. .. spice .spiceinit] $dir
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return [split $t \n] }
# kit and other cells without the generated tiq_unit
set out {}; set skip 0
foreach l [slurp [file join $src cells.spice]] {
    if {[string match ".subckt tiq_unit *" $l]} { set skip 1 }
    if {!$skip} { lappend out $l }
    if {[string match ".ends tiq_unit*" $l]} { set skip 0 }
}
set h [open [file join $dir cells.spice] w]; puts $h [join $out \n]; close $h
set out {}; set skip 0
foreach l [slurp $runsp] {
    if {[string match ".include cells.spice" $l]} {
        # BANK / UNIT in the environment: other netlists of tiq_bank / tiq_unit (variants under study)
        set bank [expr {[info exists ::env(BANK)] ? $::env(BANK) : "$root/cells/tiq_bank.sp"}]
        set unit [expr {[info exists ::env(UNIT)] ? $::env(UNIT) : "$root/cells/tiq_unit.sp"}]
        lappend out $l ".include $unit" ".include $bank"
        continue
    }
    if {[string match ".subckt tiq_bank *" $l]} { set skip 1 }
    if {[string match ".control*" $l]} { break }
    if {!$skip} { lappend out $l }
    if {[string match ".ends tiq_bank*" $l]} { set skip 0 }
}
if {$save ne ""} { lappend out ".save [join $save { }]" }
lappend out ".control" "let vdd = vdda_v" "let lsb = 0.015" "set vh2 = \"\$&vhalf\""
# code lines: apply every unit's code (alter of the bench's per-unit sources)
proc setcodes {codes} {
    set t {}
    set k 1
    foreach g $codes {
        set rg [expr {$g / 64}]; set fi [expr {$g % 64}]
        set c1 [expr {$rg > 1 ? 0 : 1}]; set c2 [expr {$rg < 1 ? 1 : 0}]
        lappend t "alter vc1_$k dc = [expr {$c1}]*vdd" "alter vc2_$k dc = [expr {$c2}]*vdd"
        for {set b 0} {$b < 6} {incr b} {
            lappend t "let gb = [expr {($fi >> $b) & 1}]*vdd" "alter vf${b}_$k dc = \$&gb"
        }
        incr k
    }
    return $t
}
lappend out "alter vtr dc = \$&vdd" "alter ven dc = 0"
foreach l [setcodes $codes] { lappend out [string map {"*vdd" "*\$&vdd"} $l] }
set us [lsort -unique [lmap r $runs {lindex $r 0}]]
# the delay bench saves only taps 1, 8 and 15
set i [lsearch -exact $out ".control"]
set out [linsert $out $i ".save [join [lmap u $us {string cat "v(tap$u)"}] { }]"]
lappend out "dc vsh -0.06 0.06 0.5m"
foreach u $us {
    lappend out "meas dc m$u find v(tap$u) when v(t$u)=\$vh2 cross=1" "set thv$u = \"\$&m$u\"" \
        "echo \"threshold unit $u \$thv$u\""
}
lappend out "destroy all"
set n 0
foreach r $runs {
    lassign $r u d vfin vfar
    set vf [expr {$d > 0 ? 0.48 : 0.72}]; set edge [expr {$d > 0 ? "rise" : "fall"}]
    if {$vfar ne ""} { set vf $vfar }
    set vt [expr {$vfin ne "" ? $vfin : "\$thv$u + ($d)*lsb"}]
    lappend out "let vt = $vt" "let vmid = ($vf + vt)/2" \
        "alterparam vfar = $vf" "alterparam vfin = \$&vt" "reset"
    foreach l [setcodes $codes] { lappend out [string map {"*vdd" "*\$&vdd"} $l] }
    lappend out "tran 20p 6.5n" "let t_vh = 0" \
        "meas tran t_vh when v(vh)=\$&vmid cross=last from=1.45n to=2.5n" \
        "let t_out = 6.5e-9" \
        "meas tran t_out when v(t$u)=\$vh2 $edge=1 from=1.5n to=6.5n" \
        "let tpd = (t_out - t_vh)*1e9" \
        "meas tran t_sw when v(xth.g)=v(vh) fall=1 from=2.5n to=6.5n" \
        "let t_ref = t_sw + 50e-12" \
        "meas tran vh0 find v(vh) at=\$&t_ref" \
        "meas tran vhmax max v(vh) from=\$&t_ref to=6.5n" \
        "meas tran vhmin min v(vh) from=\$&t_ref to=6.5n" \
        "let kick = 1000*max(vhmax - vh0, vh0 - vhmin)" \
        "echo \"RES unit $u $edge tpd \$&tpd ns kick \$&kick mV vh0 \$&vh0 tref \$&t_ref\""
    if {$save ne ""} { lappend out "wrdata w_${n}_${u}_$edge [join $save { }]" }
    lappend out "destroy all"
    incr n
}
lappend out ".endc" ".end"
set h [open [file join $dir d.sp] w]; puts $h [join $out \n]; close $h
set env(PDK_ROOT) /opt/pdk
set env(PDK) ihp-sg13g2
cd $dir
catch {exec ngspice -b d.sp > d.log 2>@1}
foreach l [slurp d.log] { if {[regexp {^(RES|threshold)} $l]} { puts $l } }
