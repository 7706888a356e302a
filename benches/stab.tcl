# stab.tcl - small-step response of each comparator's shunt-feedback first stage G1 (tclsh 8.6).
#
# G1's loop: rppd shunt XRK from Y to G1, NMOS clamps XK1/XK2 and the kick MIM XCN from G1 back
# to X (cells/tiq_unit.sp). Each of the 15 units of cells/tiq_bank.sp, with its own instance
# parameters, in ADC connection (TRIM = 0) at a fixed trim code (N, FINE 32: global code 96;
# the loop is G1's, not the trim's), tap at 0.6 V, its own input source through 50 ohm onto a
# 1.2 pF hold node, OUT into a kit DFF's D pin. Three ngspice runs in $SIGNOFF_DIR:
#  1  DC sweep of the common input, 0.30 to 0.90 V in 2 mV steps: each unit's G1 crossing of
#     VDDA/2 (interpolated).
#  2  DC sweep of +/-1 mV in 20 uV steps about each unit's first estimate: G1's own trip input
#     v0 (the middle of its linear range).
#  3  one transient of 30 units (each unit twice): input at v0, a step of +0.3 mV and of -0.3 mV
#     at 1 ns (20 ps edge), 10 ns; G1 and Y of every unit to stab_tran.txt (wrdata).
# The overshoot over the final move (window 1 .. 9.95 ns) is computed here, by
# scripts/step_measure.tcl. G1's is the figure: the loop's output, a phase-margin stand-in
# (second-order loop: 0 % at >= ~75 deg, 4.3 % at 65 deg, 9.5 % at 60 deg, ~23 % at 45 deg).
# Y's is printed in review only: Y is the loop's summing node, whose response carries G1's own
# output pole as a zero, so it peaks without ringing (units 1-2 at ss: Y 92 %, G1 4 %, no
# second swing) and maps to no phase margin.
# Prints stab.overshoot_pct (the worst G1 over units and both directions), its unit and
# direction, and a review line a unit. Exits non-zero when ngspice fails, a unit or a value is
# missing, G1 moves against its input, or a response still moves at the window's end (peak to
# peak over its last 0.95 ns above 1 % of its move: no final value to measure against).

puts "source: schematic"

proc fail {msg} {
    puts stderr "stab: $msg"
    exit 1
}

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts ngspice_run.tcl]
source [file join $root scripts step_measure.tcl]
set bank [file join $root cells tiq_bank.sp]
if {![file exists $bank]} { fail "missing $bank" }
# the kit's standard cells (OUT's load, a DFF as in the encoder): not in the header
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file exists $stdcells]} { fail "missing $stdcells" }

set nu 15
# trim code N FINE 32: C1 = 1, C2 = 0, F5 only
set code_nodes {HI 0 0 0 0 0 0 HI}
# input step, hold node, timing (s)
set dv 0.0003
set rs 50
set ch 1.2p
set tstep 1e-9
set tedge 20e-12
# a 9 ns window: units 12-15 carry a slow tail (G1 at ss still 1.9 % of its move a ns at 6 ns,
# their overshoot 2.7 points low there); at 10 ns it is 0.2 % a ns
set tstop 10e-9
set tend 9.95e-9
set ttail 9e-9
set tail_max 1.0
# first sweep (V: the trips at N FINE 32 span 0.43 to 0.81 V at ff), the second's half span and step
set vs_lo 0.30
set vs_hi 0.90
set vs_step 0.002
set fine_half 0.001
set fine_step 0.00002
# tighter than the project's 1e-4: Y moves by a few tenths of a mV on 0.6 V (at ss, 1e-6 gave
# every overshoot within 0.05 point of 1e-5, and took 13 % longer)
set options ".option reltol=1e-5 method=gear"

# ---------------------------------------------------------------- the units' parameters
# The XUk instance lines of tiq_bank and their '+' continuation lines: every word after the
# subcircuit name must be name=value.
proc read_bank {path} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set params [dict create]
    set cur ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^xu(\d+)\s} $line -> k]} {
            set k [scan $k %d]
            if {[dict exists $params $k]} { fail "unit $k is instantiated twice in $path" }
            set w [regexp -all -inline {\S+} $line]
            set i [lsearch -exact -nocase $w tiq_unit]
            if {$i < 0} { fail "$path: XU$k is no tiq_unit instance" }
            dict set params $k [lrange $w [expr {$i + 1}] end]
            set cur $k
        } elseif {[string index $line 0] eq "+" && $cur ne ""} {
            dict lappend params $cur {*}[regexp -all -inline {\S+} [string range $line 1 end]]
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            set cur ""
        }
    }
    dict for {k p} $params {
        foreach w $p {
            if {![regexp {^[a-z][a-z0-9]*=[0-9.eE+-]+[a-z]*$} $w]} {
                fail "$path: unit $k: '$w' is no parameter"
            }
        }
    }
    return $params
}
set params [read_bank $bank]
for {set k 1} {$k <= $nu} {incr k} {
    if {![dict exists $params $k]} { fail "unit $k (XU$k) is missing from $bank" }
    if {[llength [dict get $params $k]] == 0} { fail "unit $k has no parameters in $bank" }
}

# ---------------------------------------------------------------- decks
# The circuit: one instance a unit of UNITS ({name k src}), input src into 50 ohm and the hold
# node, G1 and Y saved.
proc circuit {units} {
    global params code_nodes rs ch
    set d {}
    lappend d ".include $::env(SIGNOFF_HEADER)"
    lappend d ".include $::env(SIGNOFF_NETLIST)"
    lappend d ".include $::stdcells"
    lappend d "VDDA VDDA 0 {vdd}" "VHI HI 0 {vdd}" "VTAP TAP 0 0.6" "VCK CK 0 0"
    set sv {}
    foreach u $units {
        lassign $u n k src
        lappend d "* unit $k"
        lappend d $src
        lappend d "RS$n IN$n VH$n $rs" "CH$n VH$n 0 $ch"
        lappend d "X$n VH$n TAP 0 HI [join $code_nodes] OUT$n VDDA 0 tiq_unit [dict get $params $k]"
        lappend d "XD$n Q$n QN$n CK OUT$n HI VDDA 0 sg13g2_dfrbp_1"
        lappend sv v(x$n.g1) v(x$n.y)
    }
    lappend d ".save [join $sv]" $::options
    return [list $d $sv]
}

# Writes deck NAME (LINES, then the control block's end), runs it, and returns its wall time in
# seconds (scripts/ngspice_run.tcl); a failed run or a missing OUT ends the bench.
proc run_deck {name lines out} {
    if {[catch {ngrun::deck $::dir benches/stab.tcl $name $lines $out} t]} { fail $t }
    return $t
}

# One DC sweep of VS; each unit's input is VS + off(k). Returns each unit's G1 crossing of
# VDDA/2 (rising: G1 follows X through two inversions), as an input voltage.
proc trip_sweep {name offs lo hi step} {
    global nu dir vdd
    set units {}
    for {set k 1} {$k <= $nu} {incr k} {
        lappend units [list u$k $k "VIN$k INu$k VS [lindex $offs [expr {$k - 1}]]"]
    }
    lassign [circuit $units] d sv
    lappend d "VS VS 0 0.6"
    set out [file join $dir ${name}_dc.txt]
    lappend d ".control" "set num_threads=1" "dc VS $lo $hi $step" "wrdata $out [join [lrange $sv 0 end] { }]"
    set t [run_deck $name $d $out]
    set rows [adc::read_wrdata $out [expr {2 * $nu}]]
    set x {}
    for {set k 1} {$k <= $nu} {incr k} {
        set c [adc::crossings $rows [expr {2 * $k - 1}] [expr {$vdd / 2.0}] rise]
        if {[llength $c] == 0} { fail "$name: G1 of unit $k never crosses VDDA/2 in $lo .. $hi V" }
        lappend x [expr {[lindex $c 0] + [lindex $offs [expr {$k - 1}]]}]
    }
    return [list $x $t]
}

# ---------------------------------------------------------------- 1, 2: G1's trip inputs
lassign [trip_sweep stab_dc1 [lrepeat $nu 0] $vs_lo $vs_hi $vs_step] v1 t1
lassign [trip_sweep stab_dc2 $v1 -$fine_half $fine_half $fine_step] v0 t2

# ---------------------------------------------------------------- 3: the steps
set units {}
set resp {}
for {set k 1} {$k <= $nu} {incr k} {
    set a [format %.7f [lindex $v0 [expr {$k - 1}]]]
    foreach dir_ {up dn} sg {1 -1} {
        set b [format %.7f [expr {$a + $sg * $dv}]]
        set n ${dir_}$k
        lappend units [list $n $k "VIN$n IN$n 0 DC $a PWL(0 $a $tstep $a [expr {$tstep + $tedge}] $b)"]
        lappend resp $n
    }
}
lassign [circuit $units] d sv
set out [file join $dir stab_tran.txt]
lappend d ".control" "set num_threads=1" "tran 2p $tstop 0 10p" "wrdata $out [join $sv { }]"
set t3 [run_deck stab_tran $d $out]
set rows [adc::read_wrdata $out [llength $sv]]

# {t v} rows of column col
proc column {rows col} {
    set r {}
    foreach row $rows { lappend r [list [lindex $row 0] [lindex $row $col]] }
    return $r
}

set col 1
set worst {}
set worst_y {}
foreach n $resp {
    set k [string range $n 2 end]
    set way [expr {[string match up* $n] ? "rising" : "falling"}]
    foreach node {G1 Y} {
        set r [column $rows $col]
        incr col
        if {[catch {step::levels $r $tstep $tend} lv]} { fail "unit $k $way $node: $lv" }
        if {[catch {step::overshoot_pct $r $tstep $tend} os]} { fail "unit $k $way $node: $os" }
        if {[catch {step::tail_pct $r $tstep $ttail $tend} tl]} { fail "unit $k $way $node: $tl" }
        set res($n,$node) $os
        set mv($n,$node) [expr {1e3 * [lindex $lv 2]}]
        set tail($n,$node) $tl
        if {$node eq "G1"} { lappend worst "unit $k $way" $os } else { lappend worst_y "unit $k $way" $os }
    }
    # G1 follows the input (two inversions): a G1 step against it is a broken bench or unit
    set sg [expr {[string match up* $n] ? 1 : -1}]
    if {$sg * $mv($n,G1) <= 0} { fail "unit $k $way: G1 moved [format %+.3f $mv($n,G1)] mV against the input" }
}

for {set k 1} {$k <= $nu} {incr k} {
    puts [format "stab.review unit %2d trip %.3f mV  rising: G1 %5.1f %% (%+.3f mV) Y %5.1f %% (%+.3f mV)  falling: G1 %5.1f %% (%+.3f mV) Y %5.1f %% (%+.3f mV)  tail %.2f %%" \
        $k [expr {1e3 * [lindex $v0 [expr {$k - 1}]]}] \
        $res(up$k,G1) $mv(up$k,G1) $res(up$k,Y) $mv(up$k,Y) \
        $res(dn$k,G1) $mv(dn$k,G1) $res(dn$k,Y) $mv(dn$k,Y) \
        [expr {max($tail(up$k,G1), $tail(up$k,Y), $tail(dn$k,G1), $tail(dn$k,Y))}]]
}
puts [format "stab.review run times: trip sweeps %.1f s + %.1f s, steps %.1f s" $t1 $t2 $t3]
set ring {}
foreach n $resp {
    foreach node {G1 Y} {
        if {$tail($n,$node) > $tail_max} { lappend ring "$n $node [format %.2f $tail($n,$node)] %" }
    }
}
if {[llength $ring]} { fail "still moving at the window's end (peak to peak over the last 0.95 ns): [join $ring {, }]" }
lassign [step::worst $worst_y] wy aty
puts [format "stab.review worst Y (summing node, not the figure): %.2f %%, %s" $wy $aty]
lassign [step::worst $worst] w at
puts [format "stab.review worst G1: %.2f %%, %s" $w $at]
puts [format "overshoot_pct = %.2f" $w]
