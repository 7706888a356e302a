# check.tcl - `make check`: builds everything from source, runs the project's tests and the
# sign-off, whole, on each configuration in signoff/, and ends on 'check: N passed, N failed'.
#
# A step passes only on its own success line; a missing tool, a crash or an unread result is a
# failure. A test case that fails and is listed in tests/misses.txt (name and reason) is
# counted as failed and printed as a listed miss, but does not fail the run.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set hard 0
set misses {}
if {[file exists tests/misses.txt]} {
    set fh [open tests/misses.txt r]
    foreach line [split [read $fh] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fh
}

proc result {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "check: ok   $name"
    } else {
        incr ::failed
        if {$name in $::misses} {
            puts "check: MISS $name (listed in tests/misses.txt) $detail"
        } else {
            incr ::hard
            puts "check: FAIL $name $detail"
        }
    }
}

# Run a command, echo its output, return {status output}.
proc run {args} {
    puts "check: running $args"
    set st [catch {exec {*}$args 2>@1} out opts]
    puts $out
    if {$st} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} { return [list 1 $out] }
        if {$code eq "NONE"} { return [list 0 $out] }
        return [list 1 $out]
    }
    return [list 0 $out]
}

# Per-case lines 'ok   NAME' / 'FAIL NAME' of a test script, with its summary line.
proc cases {prefix out summary_re} {
    set seen 0
    foreach line [split $out "\n"] {
        if {[regexp {^ok\s+(\S+)} $line -> n]} { result $prefix.$n 1; incr seen }
        if {[regexp {^FAIL\s+(\S+)(.*)$} $line -> n d]} { result $prefix.$n 0 $d; incr seen }
    }
    if {!$seen || ![regexp $summary_re $out]} {
        result $prefix.summary 0 "no case lines or no summary line"
    }
}

# 1. build from source: the controller for d_cosim, and the generated top level
lassign [run make rtl] st out
result build.rtl [expr {$st == 0 && [file exists build/rtl/trim_ctrl_cosim.vvp]}]
file mkdir build/gen
lassign [run tclsh scripts/gen_saltiq.tcl build/gen/saltiq.sp] st out
proc same_text {generated committed} {
    if {![file exists $generated] || ![file exists $committed]} { return 0 }
    set a [open $generated r]; set b [open $committed r]
    set same [expr {[read $a] eq [read $b]}]
    close $a; close $b
    return $same
}
result build.saltiq_generated_matches [expr {$st == 0 && [same_text build/gen/saltiq.sp cells/saltiq.sp]}]

# 2. the project's own tests
lassign [run tclsh tests/test_measure.tcl] st out
cases measure $out {measure: \d+ passed, \d+ failed}
# an Icarus bench prints its own count: each of its checks counts here
proc bench_count {target name} {
    lassign [run make $target] st out
    if {[regexp "$name: (\\d+) passed, (\\d+) failed" $out -> np nf] && $np > 0} {
        incr ::passed $np
        if {$nf > 0 || $st != 0} {
            # result counts one failure itself: the bench's own count stands, or one for a bad exit
            incr ::failed [expr {max($nf, 1) - 1}]
            result $name.run 0 "($nf of its checks failed, exit status $st)"
        }
    } else {
        result $name.run 0 "no count line"
    }
}
bench_count rtl-test trim_ctrl_tb

# 3. sign-off, whole, on each configuration in signoff/ (limits files are included, not run)
foreach cfg [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $cfg]} continue
    lassign [run signoff run $cfg] st out
    set last [lindex [split [string trim $out] "\n"] end]
    set ok [expr {$st == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]}]
    result "signoff.[file rootname [file tail $cfg]]" $ok "($last)"
}

puts "check: $passed passed, $failed failed"
exit [expr {$hard > 0}]
