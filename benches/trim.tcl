# trim.tcl - start-up trim search of the comparator bank, on transistors (tclsh 8.6).
#
# Three ngspice runs in $SIGNOFF_DIR, each on the ladder (VREFP 0.72 V, VREFN 0.48 V, both
# offset together by VOFF, 0 unless swept) and tiq_bank, VDDA = {vdd}, every code line a
# source of 0 or {vdd}:
#  A  the search of rtl/trim_ctrl.sv on DC reads r(s), global code s = 0..191 (range H for
#     s < 64, then N, then L; FINE = s mod 64). In DC the units are independent (no gate current:
#     the taps do not move with the codes), so a DC sweep of the global code (the code lines
#     decoded from one swept bench source, each range in Gray order: one line flips a step)
#     gives every unit's reads at every code of a range, one range a sweep in the walk's order
#     until every unit has armed (a range the walk never reaches is not read; TRIM_STEP_TABLE=1
#     reads all three), and the
#     controller's two passes are applied to them here: the walk (codes 3, 7, .. 191, each
#     range's last code for four clocks; a unit arms on two consecutive walk reads of 1 in one
#     range, the second is its window's top hi) and the
#     bisection of the window max(hi - 31, first code of hi's range) .. hi in five probes: the
#     DC code. Also the DR5 check (every unit reads 0 at H FINE 0 and 1 at L FINE 63: its tap
#     in range). Then the untrimmed thresholds, every unit at (N, FINE 32), from one DC sweep
#     of the common input VH in ADC connection.
#  B  the clocked re-read (R3, RV2): one transient of the bisection at the controller's timing
#     (250 MHz, 30 ps edges on the code lines): each unit holds its window's top for two clocks,
#     then takes its probe codes for six clocks each and is read where the controller reads it,
#     at the register edges after four and five clocks (just before them); a probe reads 1 only
#     if both reads are 1. The probes are the DC path's; where a clocked decision differs, the
#     path is rebuilt from that probe on and the transient is run again (up to four runs). The
#     code the consistent path ends on is the unit's trimmed code; a unit still inconsistent
#     after the last run keeps its last path's code, and is said so. The walk is not re-read:
#     its lag (1 to 7 codes at one code a clock, the first cut) only moves the window, and the
#     review prints the margin the window leaves below each crossing.
#  C  thresholds: TRIM connection, one DC sweep of VOFF per code set (every unit at its clocked
#     code + j, j = -2..2), each unit's threshold = its tap + VOFF at its output's crossing: the
#     local fine steps at the freeze point and the search's lag in mV. With TRIM_STEP_TABLE=1 in
#     the environment, every code 0..191 too (the step table of DR1/DR2: ~192 sweeps, a run
#     outside CI, at tt and ff). Last, the trimmed thresholds in ADC connection from one DC sweep
#     of VH (the row's figure).
# Prints trim.err_max_lsb, trim.range_end_hits, trim.untrimmed_c08_mv, the lag and step
# figures, and review lines. Exits non-zero when ngspice fails or any value is missing.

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
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts ngspice_run.tcl]
set bank [file join $root cells tiq_bank.sp]
if {![file exists $bank]} { fail "missing $bank" }
set table [expr {[info exists ::env(TRIM_STEP_TABLE)] && $::env(TRIM_STEP_TABLE) eq "1"}]

set nu 15
set nsteps 192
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
# the controller (rtl/trim_ctrl.sv): clock, walk codes, window, probes and their reads
set tclk 4e-9
set g_first 3
set stride 4
set dwell 4
set win 32
set nprobe 5
set pclk 6
set lead 2
set nruns 4
set tmaxB 250p
# local thresholds: codes c - jl .. c + jl around each unit's clocked freeze code c; VOFF
# sweeps of 0.2 mV (interpolated crossings)
set jl 2
set voff_step 0.0002

# ---------------------------------------------------------------- deck pieces
# code s of the global search -> levels of C1, C2, F0..F5 (H: C1 C2, N: C1, L: none)
proc code_levels {s} {
    global vdd
    set rg [expr {$s / 64}]
    set fi [expr {$s % 64}]
    set l [list [expr {$rg <= 1 ? $vdd : 0}] [expr {$rg == 0 ? $vdd : 0}]]
    for {set b 0} {$b < 6} {incr b} { lappend l [expr {(($fi >> $b) & 1) ? $vdd : 0}] }
    return $l
}
proc code_name {s} {
    if {$s < 0 || $s >= $::nsteps} { return "--" }
    return [format "%s%02d" [lindex {H N L} [expr {$s / 64}]] [expr {$s % 64}]]
}
set srcnames {}
for {set k 1} {$k <= $nu} {incr k} {
    set n [list vc1_$k vc2_$k]
    for {set b 0} {$b < 6} {incr b} { lappend n vf${k}_$b }
    dict set srcnames $k $n
}
# control lines that set unit k to code s
proc set_code {k s} {
    set out {}
    foreach src [dict get $::srcnames $k] lv [code_levels $s] { lappend out "alter $src dc = $lv" }
    return $out
}

# Run A's sweep order: index n = 0..191 reads global code sweep_code(n), the codes of each range
# in Gray order (H and L from FINE 0, N backwards from FINE 32, so that a range change flips only
# the coarse lines): every step of the sweep flips one code line. Newton then starts each point
# from a neighbour that differs in one leg, where a step of the binary count (up to six legs at
# once) often failed into gmin stepping (ss 1.14 V: 43 of 192 points, ~77 iterations a point in
# binary order against ~42 in this one); the reads are the same.
proc sweep_code {n} {
    set rg [expr {$n / 64}]
    set x [expr {$n % 64}]
    return [expr {64 * $rg + (($x ^ ($x >> 1)) ^ ($rg == 1 ? 32 : 0))}]
}
proc sweep_index {s} {
    for {set n 0} {$n < $::nsteps} {incr n} { if {[sweep_code $n] == $s} { return $n } }
    fail "no sweep index for code $s"
}
# bit b of the sweep index floor(v(vs)), and bit b of its Gray code (b < 5), as B-source expressions
proc nbit {b} {
    return "(floor(v(vs) / [expr {1 << $b}]) - 2 * floor(v(vs) / [expr {2 << $b}]))"
}
proc gray_bit {b} {
    return "abs([nbit $b] - [nbit [expr {$b + 1}]])"
}

# the circuit; pwl: dict unit -> list of 8 PWL point lists (run B), "decoded" for code lines
# decoded from the bench source VS (volts = global code s, run A), empty for DC sources
proc circuit {pwl} {
    global nu vrefp vrefn bank
    set d {}
    lappend d ".include $::env(SIGNOFF_HEADER)"
    lappend d ".include $::env(SIGNOFF_NETLIST)"
    lappend d ".include $bank"
    lappend d "VDDA VDDA 0 {vdd}"
    lappend d "VOFF VO 0 0"
    lappend d "VREFP VREFP VO $vrefp"
    lappend d "VREFN VREFN VO $vrefn"
    set taps {}
    for {set k 1} {$k <= $nu} {incr k} { lappend taps TAP$k }
    lappend d "XL VREFP VREFN [join $taps] 0 ladder"
    lappend d "VH VH 0 0.6"
    if {$pwl eq "decoded"} { lappend d "VS vs 0 0.25" }
    lappend d "VTRIM TRIM 0 {vdd}"
    lappend d "VTRIMB TRIMB 0 0"
    set c1 {}; set c2 {}; set f {}; set t {}
    for {set k 1} {$k <= $nu} {incr k} {
        set nodes [list C1_$k C2_$k]
        for {set b 0} {$b < 6} {incr b} { lappend nodes F${k}_$b }
        foreach src [dict get $::srcnames $k] node $nodes i {0 1 2 3 4 5 6 7} {
            if {$pwl eq "decoded"} {
                # sweep index n = floor(v(vs)) -> code sweep_code(n): C1 below L, C2 in H only;
                # FINE = gray(x), x = n mod 64, with bit 5 inverted in N: bit b of gray(x) is
                # bit b XOR bit b+1 of x (of n, whose low six bits are x's)
                set e [lindex [list "v(vs) < 127.5 ? 1 : 0" "v(vs) < 63.5 ? 1 : 0" \
                    [gray_bit 0] [gray_bit 1] [gray_bit 2] [gray_bit 3] [gray_bit 4] \
                    "abs([nbit 5] - (v(vs) > 63.5 \&\& v(vs) < 127.5 ? 1 : 0))"] $i]
                lappend d "B[string range $src 1 end] $node 0 V = {vdd} * ($e)"
            } elseif {[dict exists $pwl $k]} {
                lappend d "[string toupper $src] $node 0 PWL([lindex [dict get $pwl $k] $i])"
            } else {
                lappend d "[string toupper $src] $node 0 0"
            }
        }
        lappend c1 C1_$k
        lappend c2 C2_$k
        lappend t T$k
        for {set b 0} {$b < 6} {incr b} { lappend f F${k}_$b }
    }
    lappend d "XB VH [join $taps] TRIM TRIMB [join $c1] [join $c2] [join $f] [join $t] VDDA 0 tiq_bank"
    set sv {}
    for {set k 1} {$k <= $nu} {incr k} { lappend sv v(T$k) v(TAP$k) }
    lappend d ".save [join $sv]"
    # the bank starts from scratch at every step; direct Newton iterations never converge
    # there, so go straight to gmin stepping (saves ~40 % of the search time)
    lappend d ".option noopiter"
    return $d
}

# Writes deck NAME (LINES, then the control block's end), runs it, and returns its wall time in
# seconds (scripts/ngspice_run.tcl); a failed run or a missing OUT ends the bench.
proc run_deck {name lines out} {
    if {[catch {ngrun::deck $::dir benches/trim.tcl $name $lines $out} t]} { fail $t }
    return $t
}

proc read_result {out} {
    set fh [open $out r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines end] ne "end"} { fail "result file $out is incomplete" }
    return [lrange $lines 0 end-1]
}

# One DC sweep; each unit's crossing of VDDA/2 (-1 when it never crosses) is written to the
# result file as '<tag> <unit> <value>'.
proc sweep {tag src lo hi step} {
    global nu out
    set d {}
    lappend d "dc $src $lo $hi $step"
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d "let x$k = -1"
        lappend d "meas dc x$k when v(T$k)=\$&vhalf cross=1"
        lappend d "echo $tag $k \$&x$k >> $out"
        lappend d "let x$k = -1"
    }
    lappend d "destroy all"
    return $d
}

# The walk on reads r (a list over codes 0..191): {armed hi lo}; a unit never armed holds L63.
# Walk codes g_first, + stride, .. 191, each range's last code dwell times; in DC its reads
# there are equal, so a dwell is a pair of reads of that code.
proc walk {r} {
    global g_first stride win nsteps dwell
    set seq {}
    for {set w $g_first} {$w < $nsteps} {incr w $stride} {
        lappend seq $w
        if {$w % 64 == 63} { for {set i 1} {$i < $dwell} {incr i} { lappend seq $w } }
    }
    for {set i 1} {$i < [llength $seq]} {incr i} {
        set w [lindex $seq $i]
        set wp [lindex $seq [expr {$i - 1}]]
        if {[lindex $r $wp] && [lindex $r $w] && $wp / 64 == $w / 64} {
            set base [expr {64 * ($w / 64)}]
            return [list 1 $w [expr {max($w - ($win - 1), $base)}]]
        }
    }
    return [list 0 [expr {$nsteps - 1}] [expr {$nsteps - 1}]]
}
# The bisection of lo..hi as rtl/trim_ctrl.sv runs it: a probe at the window's middle (rounded
# down) reads 1 -> hi = probe, else lo = probe + 1; nprobe probes, a window of one code holds.
# Decisions come from FORCED (a list, probe by probe, where given) and then from reads r.
# Returns {code0 dec0 code1 dec1 .. final}: each probe's code and decision (- when the window
# had closed), then the code it ends on.
proc bisect {r lo hi forced} {
    global nprobe
    set path {}
    for {set p 0} {$p < $nprobe} {incr p} {
        set m [expr {($lo + $hi) >> 1}]
        if {$lo < $hi} {
            set d [expr {$p < [llength $forced] ? [lindex $forced $p] : [lindex $r $m]}]
            if {$d} { set hi $m } else { set lo [expr {$m + 1}] }
        } else {
            set d -
        }
        lappend path $m $d
    }
    lappend path $lo
    return $path
}

# ---------------------------------------------------------------- A: the DC search
# One range a sweep, in the order the walk meets them (H, N, L); the deck stops sweeping once
# every unit has armed (two walk reads of 1 in one range: a pair of consecutive walk codes, or
# the range's last code, where the walk dwells), since the walk, the window and every probe
# (and every probe the re-read may rebuild) of an armed unit lie in its arming range. A range
# left out reads "-" here; L FINE 63 (DR5) is then read on its own. TRIM_STEP_TABLE=1 sweeps
# all three ranges.
set out [file join $dir trimA_out.txt]
set readsf {}
for {set rg 0} {$rg < 3} {incr rg} {
    lappend readsf [file join $dir trimA_reads[lindex {H N L} $rg].txt]
    file delete -force [lindex $readsf end]
}
set d [circuit decoded]
lappend d ".control"
lappend d "set num_threads=1"
lappend d "let vdd = $vdd"
lappend d "let vhalf = vdd/2"
set vt {}
for {set k 1} {$k <= $nu} {incr k} { lappend vt v(T$k) ; lappend d "set armed$k = 0" }
lappend d "set swept2 = 0"
# walk codes of one range, with their sweep indices within the range
proc walk_idx {rg c} { return [expr {[sweep_index [expr {64 * $rg + $c}]] - 64 * $rg}] }
set vth [expr {$vdd / 2.0}]
set ind ""
for {set rg 0} {$rg < 3} {incr rg} {
    # the sweep index n at n + 0.25 V (clear of the decoders' steps)
    lappend d "${ind}dc vs [expr {64 * $rg + 0.25}] [expr {64 * $rg + 63.25}] 1"
    lappend d "${ind}wrdata [lindex $readsf $rg] [join $vt]"
    if {$rg == 2} { lappend d "${ind}set swept2 = 1"; break }
    lappend d "${ind}let nfree = 0"
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d "${ind}let arm = v(T$k)\[[walk_idx $rg 63]\] gt $vth"
        for {set c $g_first} {$c + $stride < 64} {incr c $stride} {
            lappend d "${ind}let arm = arm or ((v(T$k)\[[walk_idx $rg $c]\] gt $vth) and (v(T$k)\[[walk_idx $rg [expr {$c + $stride}]]\] gt $vth))"
        }
        lappend d "${ind}if arm > 0.5" "${ind}  set armed$k = 1" "${ind}end"
        lappend d "${ind}if \$armed$k = 0" "${ind}  let nfree = nfree + 1" "${ind}end"
    }
    lappend d [expr {$table ? "${ind}if 1" : "${ind}if nfree > 0.5"}]
    append ind "  "
    lappend d "${ind}destroy all"
}
for {set rg 0} {$rg < 2} {incr rg} {
    set ind [string range $ind 2 end]
    lappend d "${ind}end"
}
lappend d "if \$swept2 = 0"
lappend d "  dc vs [expr {[sweep_index [expr {$nsteps - 1}]] + 0.25}] [expr {[sweep_index [expr {$nsteps - 1}]] + 0.25}] 1"
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "  let y = v(T$k)" "  echo l63 $k \$&y >> $out"
}
lappend d "  destroy all"
lappend d "end"
# untrimmed thresholds, ADC connection: every unit at (N, FINE 32)
lappend d "alter vs dc = [expr {[sweep_index 96] + 0.25}]"
lappend d "alter vtrim dc = 0"
lappend d "alter vtrimb dc = \$&vdd"
lappend d {*}[sweep untrimmed vh $vu_lo $vu_hi $vu_step]
lappend d "echo end >> $out"
set tA [run_deck trimA $d $out]
set l63 {}
foreach line [read_result $out] {
    set w [regexp -all -inline {\S+} $line]
    switch -- [lindex $w 0] {
        untrimmed { set res(uthr,[lindex $w 1]) [lindex $w 2] }
        l63 {
            if {![adc::is_number [lindex $w 2]]} { fail "run A: no L63 read in '$line'" }
            dict set l63 [lindex $w 1] [lindex $w 2]
        }
        default { fail "garbled line in run A: $line" }
    }
}
# rows in sweep order -> reads by code; "-" where a range was left out
set byc [lrepeat $nsteps {}]
set nswept 0
for {set rg 0} {$rg < 3} {incr rg} {
    set f [lindex $readsf $rg]
    if {![file exists $f]} {
        if {$rg == 0 || [file exists [lindex $readsf 2]]} { fail "run A wrote no $f" }
        continue
    }
    if {[catch {set rows [adc::read_wrdata $f $nu]} msg]} { fail "run A reads: $msg" }
    if {[llength $rows] != 64} { fail "run A: [llength $rows] code reads in $f, 64 expected" }
    set n [expr {64 * $rg}]
    foreach row $rows {
        if {abs([lindex $row 0] - ($n + 0.25)) > 1e-6} { fail "run A: row $n holds index [lindex $row 0]" }
        lset byc [sweep_code $n] $row
        incr n
    }
    incr nswept
}
if {$nswept < 3 && [dict size $l63] != $nu} { fail "run A: L63 read for [dict size $l63] units, $nu expected" }
if {$nswept == 3 && [dict size $l63] != 0} { fail "run A: L63 read alone although L was swept" }
set res(rangesA) $nswept
for {set k 1} {$k <= $nu} {incr k} {
    set r {}
    foreach row $byc { lappend r [expr {$row eq "" ? "-" : [lindex $row $k] > $vdd / 2.0}] }
    if {$nswept < 3} { lset r end [expr {[dict get $l63 $k] > $vdd / 2.0}] }
    set res(dcreads,$k) $r
    # the controller's passes on the DC reads
    if {[catch {walk $r} wk]} { fail "unit $k: the walk met a code run A did not read ($wk)" }
    lassign $wk res(frz,$k) res(hi,$k) res(lo,$k)
    if {[catch {bisect $r $res(lo,$k) $res(hi,$k) {}} res(path,$k)]} { fail "unit $k: the bisection met a code run A did not read" }
    set res(dc,$k) [lindex $res(path,$k) end]
    set res(rs0,$k) [lindex $r 0]
    set res(rl63,$k) [lindex $r end]
    if {![info exists res(uthr,$k)]} { fail "unit $k: no untrimmed threshold from run A" }
    if {$res(uthr,$k) < 0} { fail "unit $k: no untrimmed threshold crossing" }
}

# ---------------------------------------------------------------- B: the clocked re-read
# Unit k holds hi (L63 when never armed) from 0, takes probe p's code at (lead + pclk p) tclk
# (30 ps edges) and is read at pclk - 2 and pclk - 1 clocks after it, 10 ps before the edge.
proc run_b {name} {
    global nu res tclk lead pclk nprobe dir vdd
    set pwl {}
    for {set k 1} {$k <= $nu} {incr k} {
        set pts [lrepeat 8 {}]
        set prev [code_levels $res(hi,$k)]
        for {set i 0} {$i < 8} {incr i} { lset pts $i [list 0 [lindex $prev $i]] }
        for {set p 0} {$p < $nprobe} {incr p} {
            set lv [code_levels [lindex $res(path,$k) [expr {2 * $p}]]]
            set t [expr {($lead + $pclk * $p) * $tclk}]
            for {set i 0} {$i < 8} {incr i} {
                if {[lindex $lv $i] != [lindex $prev $i]} {
                    lset pts $i [concat [lindex $pts $i] [list [format %.4e $t] [lindex $prev $i] \
                        [format %.4e [expr {$t + 30e-12}]] [lindex $lv $i]]]
                }
            }
            set prev $lv
        }
        dict set pwl $k $pts
    }
    set out [file join $dir ${name}_reads.txt]
    set d [circuit $pwl]
    lappend d ".control"
    lappend d "set num_threads=1"
    # Step limit 250 ps: without one ngspice held every step to min(tstep, span/50) = 100 ps
    # (~1460 points); the steps are LTE-controlled within it, the code edges are breakpoints.
    # Against a 50 ps limit the reads at the read instants moved by <= 4 mV (0.5 mV with the
    # 100 ps limit, 14 mV with 500 ps; ss 1.14 V, the trimB1 deck). The run ends at the last
    # probe's last read (the sixth clock of the last probe is never read).
    lappend d "tran 100p [format %.4e [expr {($lead + $pclk * ($nprobe - 1) + $pclk - 1) * $tclk + 20e-12}]] 0 $::tmaxB"
    set vt {}
    for {set k 1} {$k <= $nu} {incr k} { lappend vt v(T$k) }
    lappend d "wrdata $out [join $vt]"
    set t [run_deck $name $d $out]
    if {[catch {set rows [adc::read_wrdata $out $nu]} msg]} { fail "run $name record: $msg" }
    # clocked decisions, probe by probe
    for {set k 1} {$k <= $nu} {incr k} {
        set res(cdec,$k) {}
        for {set p 0} {$p < $nprobe} {incr p} {
            set t0 [expr {($lead + $pclk * $p) * $tclk}]
            set dd 1
            foreach c [list [expr {$pclk - 2}] [expr {$pclk - 1}]] {
                if {[catch {adc::value_at $rows $k [expr {$t0 + $c * $tclk - 10e-12}]} v]} { fail "run $name: $v" }
                if {$v <= $vdd / 2.0} { set dd 0 }
            }
            lappend res(cdec,$k) $dd
        }
    }
    return $t
}
set tB 0
set lagmax 0
for {set k 1} {$k <= $nu} {incr k} { set res(inwin,$k) 0 }
for {set run 1} {$run <= $nruns} {incr run} {
    set tB [expr {$tB + [run_b trimB$run]}]
    set res(runsB) $run
    set again 0
    for {set k 1} {$k <= $nu} {incr k} {
        # the first probe whose clocked decision differs from the path's
        set forced {}
        set differ 0
        for {set p 0} {$p < $nprobe} {incr p} {
            set pd [lindex $res(path,$k) [expr {2 * $p + 1}]]
            if {$pd eq "-"} { break }
            set cd [lindex $res(cdec,$k) $p]
            lappend forced $cd
            if {$cd != $pd} { set differ 1; break }
        }
        set res(inwin,$k) [expr {!$differ}]
        if {$differ && $run < $nruns} {
            if {[catch {bisect $res(dcreads,$k) $res(lo,$k) $res(hi,$k) $forced} res(path,$k)]} {
                fail "unit $k: the rebuilt bisection met a code run A did not read"
            }
            set again 1
        }
    }
    if {!$again} { break }
}
set wmargin 999
for {set k 1} {$k <= $nu} {incr k} {
    set res(clk,$k) [lindex $res(path,$k) end]
    set res(lag,$k) [expr {$res(clk,$k) - $res(dc,$k)}]
    if {abs($res(lag,$k)) > abs($lagmax)} { set lagmax $res(lag,$k) }
    set pr {}
    for {set p 0} {$p < $nprobe} {incr p} {
        set pd [lindex $res(path,$k) [expr {2 * $p + 1}]]
        if {$pd eq "-"} { break }
        lappend pr "[code_name [lindex $res(path,$k) [expr {2 * $p}]]]:[lindex $res(cdec,$k) $p]"
    }
    set res(reads,$k) [join $pr " "]
    # codes of window below the DC code: room for the walk's lag in the whole circuit
    if {$res(frz,$k) && $res(lo,$k) > 64 * ($res(hi,$k) / 64)} {
        set wmargin [expr {min($wmargin, $res(dc,$k) - $res(lo,$k))}]
    }
}

# ---------------------------------------------------------------- C: thresholds
set out [file join $dir trimC_out.txt]
set d [circuit {}]
lappend d ".control"
lappend d "set num_threads=1"
lappend d "let vdd = $vdd"
lappend d "let vhalf = vdd/2"
# taps as loaded in TRIM mode at the clocked codes, VOFF = 0
for {set k 1} {$k <= $nu} {incr k} { lappend d {*}[set_code $k $res(clk,$k)] }
lappend d "op"
for {set k 1} {$k <= $nu} {incr k} {
    lappend d "let tapv$k = v(TAP$k)" "echo tap $k \$&tapv$k >> $out"
}
lappend d "destroy all"
# local thresholds around the clocked freeze code: VOFF from 4 mV below to 4 mV above the
# expected crossing, steps of up to 3.5 mV a code, widened by the largest lag either way
set lagpos 0
set lagneg 0
for {set k 1} {$k <= $nu} {incr k} {
    set lagpos [expr {max($lagpos, $res(lag,$k))}]
    set lagneg [expr {min($lagneg, $res(lag,$k))}]
}
for {set j -$jl} {$j <= $jl} {incr j} {
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d {*}[set_code $k [expr {max(0, min($nsteps - 1, $res(clk,$k) + $j))}]]
    }
    set lo [expr {-0.004 - 0.0035 * (max($j, 0) + $lagpos)}]
    set hi [expr {0.004 + 0.0035 * (max(-$j, 0) - $lagneg)}]
    lappend d {*}[sweep local$j voff $lo $hi $voff_step]
}
# thresholds at the DC freeze codes, where the lag is beyond the local codes
set far 0
for {set k 1} {$k <= $nu} {incr k} { if {abs($res(lag,$k)) > $jl} { set far 1 } }
if {$far} {
    for {set k 1} {$k <= $nu} {incr k} { lappend d {*}[set_code $k $res(dc,$k)] }
    # a DC freeze code reads 1 at the tap: its threshold lies within a step below it
    lappend d {*}[sweep dccode voff -0.005 0.002 $voff_step]
}
if {$table} {
    # every code 0..191, every unit at the same code; VOFF window from the last code's
    # crossings (thresholds fall as the code rises), wide again after a unit is lost
    lappend d "let wlo = -0.2" "let whi = 0.2" "let s = 0"
    lappend d "while s < $nsteps"
    lappend d "  let rg = floor(s/64)"
    lappend d "  let fi = s - 64*rg"
    lappend d "  let gc1 = vdd*(rg lt 1.5)"
    lappend d "  let gc2 = vdd*(rg lt 0.5)"
    for {set b 0} {$b < 6} {incr b} {
        set w [expr {1 << $b}]
        lappend d "  let gb$b = vdd*(floor(fi/$w) - 2*floor(fi/[expr {2*$w}]))"
    }
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d "  alter vc1_$k dc = \$&gc1" "  alter vc2_$k dc = \$&gc2"
        for {set b 0} {$b < 6} {incr b} { lappend d "  alter vf${k}_$b dc = \$&gb$b" }
    }
    lappend d "  dc voff \$&wlo \$&whi 0.2m"
    lappend d "  let nlo = 1" "  let nhi = -1" "  let lost = 0"
    for {set k 1} {$k <= $nu} {incr k} {
        lappend d "  let x$k = -9"
        lappend d "  meas dc x$k when v(T$k)=\$&vhalf cross=1"
        lappend d "  echo table $k \$&s \$&x$k >> $out"
        lappend d "  if x$k < -8"
        lappend d "    let lost = 1"
        lappend d "  else"
        lappend d "    if x$k < nlo"
        lappend d "      let nlo = x$k"
        lappend d "    end"
        lappend d "    if x$k > nhi"
        lappend d "      let nhi = x$k"
        lappend d "    end"
        lappend d "  end"
        lappend d "  let x$k = -9"
    }
    lappend d "  let wlo = nlo - 0.006"
    lappend d "  let whi = nhi + 0.0015"
    # the next code starts a range: the coarse switch may step the threshold up
    lappend d "  let nb = s - 64*floor(s/64)"
    lappend d "  if nb > 62.5"
    lappend d "    let lost = 1"
    lappend d "  end"
    lappend d "  if lost > 0.5"
    lappend d "    let wlo = -0.2"
    lappend d "    let whi = 0.2"
    lappend d "  end"
    lappend d "  destroy all"
    lappend d "  let s = s + 1"
    lappend d "end"
}
# trimmed thresholds, ADC connection, at the clocked codes
for {set k 1} {$k <= $nu} {incr k} { lappend d {*}[set_code $k $res(clk,$k)] }
lappend d "alter vtrim dc = 0"
lappend d "alter vtrimb dc = \$&vdd"
lappend d {*}[sweep trimmed vh $vh_lo $vh_hi $vh_step]
lappend d "echo end >> $out"
set tC [run_deck trimC $d $out]
foreach line [read_result $out] {
    set w [regexp -all -inline {\S+} $line]
    lassign $w tag k v
    switch -glob -- $tag {
        tap     { set res(tap,$k) $v }
        local*  { set res([string range $tag 5 end],$k) $v }
        dccode  { set res(xdc,$k) $v }
        trimmed { set res(thr,$k) $v }
        table   { lassign $w - k s v; set tab($k,[expr {int(round($s))}]) $v }
        default { fail "garbled line in run C: $line" }
    }
}

# ---------------------------------------------------------------- figures
set ranges {H N L}
set errmax 0.0
set hits 0
set tapmax 0.0
set dr5 0
set stepmax 0.0
set stepmax_at ""
set upmax 0.0
set lagmv_max 0.0
set nowin 0
for {set k 1} {$k <= $nu} {incr k} {
    if {abs($res(lag,$k)) <= $jl} { set res(xdc,$k) $res([expr {-$res(lag,$k)}],$k) }
    foreach key {tap thr xdc} {
        if {![info exists res($key,$k)] || ![string is double -strict $res($key,$k)]} { fail "unit $k: no $key" }
    }
    if {$res(thr,$k) < 0} { fail "unit $k: no trimmed threshold crossing" }
    set lk [expr {$vrefn + $k * $lsb}]
    set e [expr {abs($res(thr,$k) - $lk) / $lsb}]
    if {$e > $errmax} { set errmax $e }
    set te [expr {abs($res(tap,$k) - $lk) * 1e3}]
    if {$te > $tapmax} { set tapmax $te }
    set code $res(clk,$k)
    set fine [expr {$code % 64}]
    set hit [expr {!$res(frz,$k) || $fine == 0 || !$res(inwin,$k) && $code == $nsteps - 1}]
    incr hits $hit
    set okdr5 [expr {$res(rs0,$k) == 0 && $res(rl63,$k) == 1}]
    if {!$okdr5} { incr dr5 }
    if {!$res(inwin,$k)} { incr nowin }
    # local thresholds (mV, tap + VOFF crossing) and fine steps at codes c-jl .. c+jl
    set thl {}
    for {set j -$jl} {$j <= $jl} {incr j} {
        if {![info exists res($j,$k)]} { fail "unit $k: no local threshold at $j" }
        set x $res($j,$k)
        set cj [expr {$code + $j}]
        lappend thl [expr {($cj < 0 || $cj >= $nsteps || $x == -1) ? "" : ($res(tap,$k) + $x) * 1e3}]
    }
    set steps {}
    for {set i 0} {$i < 2 * $jl} {incr i} {
        set a [lindex $thl $i]
        set b [lindex $thl [expr {$i + 1}]]
        if {$a eq "" || $b eq ""} { lappend steps ""; continue }
        set st [expr {$a - $b}]
        lappend steps $st
        if {$st > $stepmax} { set stepmax $st; set stepmax_at "unit $k [code_name [expr {$code - $jl + $i}]]->[code_name [expr {$code - $jl + $i + 1}]]" }
        if {-$st > $upmax} { set upmax [expr {-$st}] }
    }
    set res(steps,$k) $steps
    set thc [lindex $thl $jl]
    set lagmv [expr {$res(xdc,$k) == -1 || $thc eq "" ? "n/a" : ($res(tap,$k) + $res(xdc,$k)) * 1e3 - $thc}]
    if {$lagmv ne "n/a" && abs($lagmv) > abs($lagmv_max)} { set lagmv_max $lagmv }
    set fstep [lindex $steps [expr {$jl - 1}]]
    set review($k) [format "trim.review unit %2d DC %s clocked %s (lag %+d codes, %s mV)%s%s reads H0=%d L63=%d%s L(k)=%.1f mV tap=%.2f mV trimmed=%.2f mV (%+.3f LSB) step into freeze %s mV untrimmed=%.2f mV (%+.1f mV)" \
        $k [code_name $res(dc,$k)] [code_name $code] $res(lag,$k) \
        [expr {$lagmv eq "n/a" ? "n/a" : [format %+.2f $lagmv]}] \
        [expr {$res(inwin,$k) ? "" : " NOT-SETTLED"}] [expr {$hit ? " RANGE-END" : ""}] \
        $res(rs0,$k) $res(rl63,$k) [expr {$okdr5 ? "" : " DR5-FAIL"}] [expr {$lk*1e3}] \
        [expr {$res(tap,$k)*1e3}] [expr {$res(thr,$k)*1e3}] [expr {($res(thr,$k)-$lk)/$lsb}] \
        [expr {$fstep eq "" ? "n/a" : [format %.2f $fstep]}] \
        [expr {$res(uthr,$k)*1e3}] [expr {($res(uthr,$k)-$lk)*1e3}]]
}
for {set k 1} {$k <= $nu} {incr k} { puts $review($k) }
for {set k 1} {$k <= $nu} {incr k} {
    set l [format "trim.local unit %2d codes %s..%s thresholds (mV):" $k \
        [code_name [expr {$res(clk,$k) - $jl}]] [code_name [expr {$res(clk,$k) + $jl}]]]
    for {set j -$jl} {$j <= $jl} {incr j} {
        set x $res($j,$k)
        if {$x == -1} { append l " --" } else { append l [format " %.2f" [expr {($res(tap,$k) + $x) * 1e3}]] }
    }
    puts "$l; window [code_name $res(lo,$k)]..[code_name $res(hi,$k)], clocked probes: $res(reads,$k)"
    if {$k == 8 || $k == 1 || $k == 15} {
        # the DC reads of the search, a character a code, H00..L63
        puts [format "trim.dcreads unit %2d H00..L63: %s" $k [join $res(dcreads,$k) ""]]
    }
}
if {$table} {
    set tmax 0.0
    set tmax_at ""
    set tup 0.0
    set tup_at ""
    set tmiss 0
    for {set k 1} {$k <= $nu} {incr k} {
        set l [format "trim.table unit %2d thresholds (mV) at codes H00..L63:" $k]
        set prev ""
        for {set s 0} {$s < $nsteps} {incr s} {
            if {![info exists tab($k,$s)]} { fail "unit $k: no table entry at code $s" }
            set x $tab($k,$s)
            if {$x < -8} { append l " --"; incr tmiss; set prev ""; continue }
            set th [expr {($res(tap,$k) + $x) * 1e3}]
            append l [format " %.2f" $th]
            # a fine step: within a range (the coarse switch H63 -> N00 is no fine step)
            if {$prev ne "" && $s % 64 != 0} {
                set st [expr {$prev - $th}]
                if {$st > $tmax} { set tmax $st; set tmax_at "unit $k [code_name [expr {$s - 1}]]->[code_name $s]" }
                if {-$st > $tup} { set tup [expr {-$st}]; set tup_at "unit $k [code_name [expr {$s - 1}]]->[code_name $s]" }
            }
            set prev $th
        }
        puts $l
    }
    puts [format "trim.table largest fine step %.3f mV (%s); largest step up %.3f mV (%s); %d thresholds outside the sweep" \
        $tmax $tmax_at $tup [expr {$tup_at eq "" ? "none" : $tup_at}] $tmiss]
    puts [format "table_step_max_mv = %.4f" $tmax]
    puts [format "table_step_up_mv = %.4f" $tup]
}
puts [format "trim.review tap error max %.3f mV (ladder as loaded, TRIM mode)" $tapmax]
puts [format "trim.review largest fine step within %d codes of the freeze %.3f mV (%s); largest step up %.3f mV" \
    $jl $stepmax $stepmax_at $upmax]
puts [format "trim.review run times: DC search (%d of 3 ranges) and untrimmed sweep %.1f s, clocked re-read %.1f s (%d run(s)), thresholds %.1f s" $res(rangesA) $tA $tB $res(runsB) $tC]
if {$nowin} { puts "trim.review $nowin unit(s) with a clocked decision still differing after $nruns runs of the re-read: the last path's code is kept" }
puts [expr {$wmargin == 999 ? "trim.review window margin: every window starts on its range's first code" : \
    "trim.review window margin: at least $wmargin code(s) of window below a DC code (room for the walk's lag)"}]
puts [format "lag_codes_max = %d" $lagmax]
puts [format "lag_mv_max = %.4f" $lagmv_max]
puts [format "step_max_mv = %.4f" $stepmax]
puts [format "step_up_mv = %.4f" $upmax]
puts "dr5_errors = $dr5"
puts [format "err_max_lsb = %.4f" $errmax]
puts [format "range_end_hits = %d" $hits]
puts [format "untrimmed_c08_mv = %.3f" [expr {$res(uthr,8) * 1e3}]]
exit 0
