# step_measure.tcl - overshoot of a node's step response (the stab bench's figure).
#
# Product code (the project's measurement, not a sign-off check). A response is a list of
# {t v} rows in rising t. The step starts at tstep; the window ends at tend. With
#   v0 = v(tstep), vf = v(tend), step = vf - v0 (linear interpolation between rows),
#   overshoot = 100 x (max v - vf) / step        rising step (step > 0)
#             = 100 x (vf - min v) / |step|      falling step (step < 0)
# with the extreme taken over tstep..tend, and 0 when the response never passes vf.
# For a second-order loop the overshoot is exp(-pi zeta / sqrt(1 - zeta^2)): 4.3 % at a
# phase margin of ~65 deg, 16.3 % at ~52 deg, ~23 % at ~45 deg.
# Every procedure throws an error on an empty, short or garbled input, on a window outside the
# record and on a step that never moves: a response that can't be measured is never a zero.

source [file join [file dirname [info script]] adc_measure.tcl]

namespace eval step {}

# Is s a finite real number?
proc step::is_number {s} {
    return [expr {[string is double -strict $s] && ![string match -nocase *nan* $s]
                  && ![string match -nocase *inf* $s]}]
}

# Checks rows (at least nmin of {t v}, finite, t rising); returns their count.
proc step::check_rows {rows {nmin 4}} {
    if {[catch {llength $rows} n]} { error "step: the response is no list" }
    if {$n < $nmin} { error "step: the response holds $n rows, at least $nmin needed" }
    set tp {}
    set i 0
    foreach r $rows {
        if {[catch {llength $r} m] || $m != 2} { error "step: row $i '$r' is no {t v} pair" }
        lassign $r t v
        if {![step::is_number $t] || ![step::is_number $v]} { error "step: row $i '$r' is not numeric" }
        if {$tp ne "" && $t <= $tp} { error "step: row $i: time does not rise ($t after $tp)" }
        set tp $t
        incr i
    }
    return $n
}

# v at instant t, linearly interpolated (adc::value_at on the {t v} rows); t must lie inside the
# rows.
proc step::value_at {rows t} {
    if {[catch {adc::value_at $rows 1 $t} v]} { error "step: instant $t lies outside the response" }
    return $v
}

# {v0 vf step vmax vmin npts}: the levels and extremes of the window tstep..tend. The record
# must start at or before tstep and end at or after tend, with at least 3 rows inside the
# window; the step must be non-zero and at least 10 times the record's spread before tstep.
proc step::levels {rows tstep tend} {
    step::check_rows $rows
    if {![step::is_number $tstep] || ![step::is_number $tend] || $tend <= $tstep} {
        error "step: bad window $tstep .. $tend"
    }
    set v0 [step::value_at $rows $tstep]
    set vf [step::value_at $rows $tend]
    set vmax [expr {max($v0, $vf)}]
    set vmin [expr {min($v0, $vf)}]
    set pmax $v0
    set pmin $v0
    set n 0
    foreach r $rows {
        lassign $r t v
        if {$t < $tstep} {
            set pmax [expr {max($pmax, $v)}]
            set pmin [expr {min($pmin, $v)}]
        } elseif {$t <= $tend} {
            set vmax [expr {max($vmax, $v)}]
            set vmin [expr {min($vmin, $v)}]
            incr n
        }
    }
    if {$n < 3} { error "step: only $n rows inside the window $tstep .. $tend" }
    set s [expr {$vf - $v0}]
    if {$s == 0 || abs($s) <= 1e-9 * max(abs($v0), abs($vf))} {
        error "step: the response never moves ($v0 at $tstep, $vf at $tend)"
    }
    if {abs($s) < 10.0 * ($pmax - $pmin)} {
        error "step: the step ([format %.3g $s]) is under 10 times the spread before it ([format %.3g [expr {$pmax - $pmin}]])"
    }
    return [list $v0 $vf $s $vmax $vmin $n]
}

# Overshoot in % of the final move (rising or falling step).
proc step::overshoot_pct {rows tstep tend} {
    lassign [step::levels $rows $tstep $tend] v0 vf s vmax vmin
    if {$s > 0} { return [expr {100.0 * max($vmax - $vf, 0.0) / $s}] }
    return [expr {100.0 * max($vf - $vmin, 0.0) / -$s}]
}

# Peak-to-peak of the response over tfrom..tend, in % of the step's final move: a response
# still ringing at the window's end has no final value to measure against.
proc step::tail_pct {rows tstep tfrom tend} {
    lassign [step::levels $rows $tstep $tend] v0 vf s
    if {$tfrom <= $tstep || $tfrom >= $tend} { error "step: tail start $tfrom outside $tstep .. $tend" }
    set hi [step::value_at $rows $tfrom]
    set lo $hi
    foreach r $rows {
        lassign $r t v
        if {$t >= $tfrom && $t <= $tend} {
            set hi [expr {max($hi, $v)}]
            set lo [expr {min($lo, $v)}]
        }
    }
    return [expr {100.0 * ($hi - $lo) / abs($s)}]
}

# The worst of name -> value pairs: {value name}, the first of equal values. Throws on an
# empty or non-numeric list.
proc step::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "step: no name/value pairs to compare" }
    set best {}
    foreach {name v} $pairs {
        if {![step::is_number $v]} { error "step: value '$v' of $name is not a number" }
        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $name] }
    }
    return $best
}

# Reads a response file: '#' comments, then rows 't v' (one ngspice wrdata vector).
proc step::read_response {path} {
    if {![file readable $path]} { error "step: no response file $path" }
    set fh [open $path r]
    set rows {}
    set lineno 0
    while {[gets $fh line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2} {
            close $fh
            error "step: $path line $lineno: [llength $f] fields, expected 2"
        }
        lappend rows $f
    }
    close $fh
    if {[catch {step::check_rows $rows} msg]} { error "step: $path: $msg" }
    return $rows
}
