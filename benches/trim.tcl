# trim.tcl - start-up trim search of the comparator bank, on transistors (tclsh 8.6).
#
# Writes one ngspice deck into $SIGNOFF_DIR: ladder (VREFP 0.72 V, VREFN 0.48 V) + tiq_bank,
# VDDA = {vdd}, every code line a DC source of 0 or {vdd}. The .control block runs the same
# search as rtl/trim_ctrl.sv as a loop of operating points: a global step s = 0..191 (range H
# for s < 64, then N, then L; FINE = s mod 64); every unit not frozen gets the global code; unit k
# freezes on code s at the first s with reads r(s) = 1 and r(s+1) = 1 and is set back to code s.
# Then TRIM = 0 and one DC sweep of the common input VH (ADC connection) gives the trimmed
# thresholds, and a second sweep with every unit at (N, FINE 32) the untrimmed ones.
# Prints trim.err_max_lsb, trim.range_end_hits, trim.untrimmed_c08_mv and review lines.
# Exits non-zero when ngspice fails or any value is missing.

puts "source: schematic"

proc fail {msg} {
    puts stderr "trim: $msg"
    exit 1
}

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set root [file normalize [file join [file dirname [info script]] ..]]
set bank [file join $root cells tiq_bank.sp]
if {![file exists $bank]} { fail "missing $bank" }

set nu 15
set vrefp 0.72
set vrefn 0.48
set lsb [expr {($vrefp - $vrefn) / 16.0}]
# sweeps of the common input (linear interpolation of OUT between points: error <= half a step).
# Trimmed: 0.5 mV steps, L(1) - 2.7 LSB to L(15) + 2.7 LSB. Untrimmed: 1 mV steps over a window
# wide enough for the corner shift (+/-75 mV) and mismatch.
set vh_lo 0.455
set vh_hi 0.745
set vh_step 0.0005
set vu_lo 0.380
set vu_hi 0.820
set vu_step 0.001

# ---------------------------------------------------------------- deck
set d {}
lappend d "* trim - start-up trim search of tiq_bank on the ladder (written by benches/trim.tcl)"
lappend d ".include $::env(SIGNOFF_HEADER)"
lappend d ".include $::env(SIGNOFF_NETLIST)"
lappend d ".include $bank"
lappend d "VDDA VDDA 0 {vdd}"
lappend d "VREFP VREFP 0 $vrefp"
lappend d "VREFN VREFN 0 $vrefn"
set taps {}
for {set k 1} {$k <= $nu} {incr k} { lappend taps TAP$k }
lappend d "XL VREFP VREFN [join $taps] 0 ladder"
lappend d "VH VH 0 0.6"
lappend d "VTRIM TRIM 0 {vdd}"
lappend d "VTRIMB TRIMB 0 0"
set c1 {}; set c2 {}; set f {}; set t {}
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "VC1_$k C1_$k 0 0"
    lappend d "VC2_$k C2_$k 0 0"
    lappend c1 C1_$k
    lappend c2 C2_$k
    lappend t T$k
    for {set b 0} {$b < 6} {incr b} {
        lappend d "VF${k}_$b F${k}_$b 0 0"
        lappend f F${k}_$b
    }
}
lappend d "XB VH [join $taps] TRIM TRIMB [join $c1] [join $c2] [join $f] [join $t] VDDA 0 tiq_bank"
set sv {}
for {set k 1} {$k <= $nu} {incr k} { lappend sv v(T$k) v(TAP$k) }
lappend d ".save [join $sv]"
# the bank starts from scratch at every step; direct Newton iterations never converge there, so
# go straight to gmin stepping (saves ~40 % of the search time)
lappend d ".option noopiter"

# ---------------------------------------------------------------- control: the search
set out [file join $dir trim_out.txt]
file delete -force $out
lappend d ".control"
lappend d "set num_threads=1"
lappend d "let vdd = $vdd"
lappend d "let vhalf = vdd/2"
for {set k 1} {$k <= $nu} {incr k} {
    # frz: frozen; p: previous read; code: final code; r0: read at s = 0
    lappend d "let frz$k = 0" "let p$k = 0" "let code$k = 191" "let rs0_$k = -1"
}
lappend d "let pc1 = 0" "let pc2 = 0" "let nfrz = 0"
for {set b 0} {$b < 6} {incr b} { lappend d "let pb$b = 0" }
lappend d "let s = 0"
lappend d "while s < 192"
lappend d "  let rg = floor(s/64)"
lappend d "  let fi = s - 64*rg"
lappend d "  let gc1 = vdd"
lappend d "  if rg > 1.5"
lappend d "    let gc1 = 0"
lappend d "  end"
lappend d "  let gc2 = 0"
lappend d "  if rg < 0.5"
lappend d "    let gc2 = vdd"
lappend d "  end"
for {set b 0} {$b < 6} {incr b} {
    set w [expr {1 << $b}]
    lappend d "  let gb$b = vdd*(floor(fi/$w) - 2*floor(fi/[expr {2*$w}]))"
}
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "  if frz$k < 0.5"
    lappend d "    alter vc1_$k dc = \$&gc1"
    lappend d "    alter vc2_$k dc = \$&gc2"
    for {set b 0} {$b < 6} {incr b} { lappend d "    alter vf${k}_$b dc = \$&gb$b" }
    lappend d "  end"
}
lappend d "  op"
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "  let r$k = floor(v(T$k)/vdd + 0.5)"
    lappend d "  if s < 0.5"
    lappend d "    let rs0_$k = r$k"
    lappend d "  end"
    lappend d "  if frz$k < 0.5"
    lappend d "    if p$k + r$k > 1.5"
    lappend d "      let frz$k = 1"
    lappend d "      let code$k = s - 1"
    lappend d "      alter vc1_$k dc = \$&pc1"
    lappend d "      alter vc2_$k dc = \$&pc2"
    for {set b 0} {$b < 6} {incr b} { lappend d "      alter vf${k}_$b dc = \$&pb$b" }
    lappend d "    end"
    lappend d "    let p$k = r$k"
    lappend d "  end"
}
# the controller ends when every unit is frozen
set sum {}
for {set k 1} {$k <= $nu} {incr k} { lappend sum frz$k }
lappend d "  let nfrz = [join $sum +]"
lappend d "  let pc1 = gc1" "  let pc2 = gc2"
for {set b 0} {$b < 6} {incr b} { lappend d "  let pb$b = gb$b" }
lappend d "  destroy all"
lappend d "  let s = s + 1"
lappend d "  if nfrz > [expr {$nu - 0.5}]"
lappend d "    break"
lappend d "  end"
lappend d "end"
# taps as loaded in TRIM mode, with the final codes applied
lappend d "op"
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "let tapv$k = v(TAP$k)"
    lappend d "echo code $k \$&code$k \$&frz$k \$&rs0_$k \$&tapv$k >> $out"
}
lappend d "destroy all"
# One DC sweep of the common input VH (ADC connection); each unit's threshold is where its output
# crosses VDDA/2 (-1 when it never does), written to the result file as '<tag> <unit> <volts>'.
proc threshold_sweep {tag var lo hi step} {
    global d nu out
    lappend d "dc vh $lo $hi $step"
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d "let $var$k = -1"
        lappend d "meas dc $var$k when v(T$k)=\$&vhalf cross=1"
        lappend d "echo $tag $k \$&$var$k >> $out"
    }
}
# trimmed thresholds, ADC connection
lappend d "alter vtrim dc = 0"
lappend d "alter vtrimb dc = \$&vdd"
threshold_sweep trimmed thr $vh_lo $vh_hi $vh_step
lappend d "destroy all"
# untrimmed thresholds: every unit at (N, FINE 32)
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "alter vc1_$k dc = \$&vdd" "alter vc2_$k dc = 0"
    for {set b 0} {$b < 5} {incr b} { lappend d "alter vf${k}_$b dc = 0" }
    lappend d "alter vf${k}_5 dc = \$&vdd"
}
threshold_sweep untrimmed uthr $vu_lo $vu_hi $vu_step
lappend d "echo end >> $out"
lappend d "quit"
lappend d ".endc"
lappend d ".end"

set deck [file join $dir trim.sp]
set fh [open $deck w]
puts $fh [join $d \n]
close $fh

# ---------------------------------------------------------------- run
set log [file join $dir trim_ngspice.log]
if {[catch {exec ngspice -b $deck >& $log} msg]} {
    fail "ngspice failed ($msg), see $log"
}
if {![file exists $out]} { fail "ngspice wrote no $out, see $log" }

# ---------------------------------------------------------------- parse
set fh [open $out r]
set lines [split [string trim [read $fh]] \n]
close $fh
if {[lindex $lines end] ne "end"} { fail "result file is incomplete" }
foreach line $lines {
    set w [regexp -all -inline {\S+} $line]
    switch -- [lindex $w 0] {
        code {
            lassign $w - k code frz rs0 tap
            set res(code,$k) [expr {int(round($code))}]
            set res(frz,$k) [expr {int(round($frz))}]
            set res(rs0,$k) [expr {int(round($rs0))}]
            set res(tap,$k) $tap
        }
        trimmed   { set res(thr,[lindex $w 1]) [lindex $w 2] }
        untrimmed { set res(uthr,[lindex $w 1]) [lindex $w 2] }
        end {}
        default { fail "garbled line: $line" }
    }
}
set ranges {H N L}
set errmax 0.0
set hits 0
set tapmax 0.0
set trimmed_err {}
for {set k 1} {$k <= $nu} {incr k} {
    foreach key {code frz rs0 tap thr uthr} {
        if {![info exists res($key,$k)]} { fail "unit $k: no $key" }
        if {![string is double -strict $res($key,$k)]} { fail "unit $k: $key not a number" }
    }
    if {$res(thr,$k) < 0 || $res(uthr,$k) < 0} { fail "unit $k: no threshold crossing" }
    set lk [expr {$vrefn + $k * $lsb}]
    set e [expr {abs($res(thr,$k) - $lk) / $lsb}]
    if {$e > $errmax} { set errmax $e }
    set te [expr {abs($res(tap,$k) - $lk) * 1e3}]
    if {$te > $tapmax} { set tapmax $te }
    set code $res(code,$k)
    set fine [expr {$code % 64}]
    set rng [lindex $ranges [expr {$code / 64}]]
    set hit [expr {!$res(frz,$k) || $fine == 0}]
    incr hits $hit
    set review($k) [format "trim.review unit %2d code %s%02d (s=%3d)%s read_H0=%d L(k)=%.1f mV tap=%.2f mV trimmed=%.2f mV (%+.3f LSB) untrimmed=%.2f mV (%+.1f mV)" \
        $k $rng $fine $code [expr {$hit ? " RANGE-END" : ""}] $res(rs0,$k) [expr {$lk*1e3}] \
        [expr {$res(tap,$k)*1e3}] [expr {$res(thr,$k)*1e3}] [expr {($res(thr,$k)-$lk)/$lsb}] \
        [expr {$res(uthr,$k)*1e3}] [expr {($res(uthr,$k)-$lk)*1e3}]]
}
for {set k 1} {$k <= $nu} {incr k} { puts $review($k) }
puts [format "trim.review tap error max %.3f mV (ladder as loaded, TRIM mode)" $tapmax]
puts [format "err_max_lsb = %.4f" $errmax]
puts [format "range_end_hits = %d" $hits]
puts [format "untrimmed_c08_mv = %.3f" [expr {$res(uthr,8) * 1e3}]]
exit 0
