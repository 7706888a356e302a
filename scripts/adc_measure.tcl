# adc_measure.tcl - Saltiq's own measurements on a converter's output record.
#
# Product code (the project's measurement, not a sign-off check): the sample and read
# instants from the record (TRIM_DONE's rise and the clock), codes from the output
# bits at the read instants, the code histogram of a slow ramp, DNL by code from it,
# missing codes, steps down, the function error count of the ramp row, and the codes
# off the held input's ideal code and an SNDR estimate from the held samples (the power
# bench's function at speed).
# Every procedure throws an error on a missing, short or garbled input: a record
# that can't be measured is never a pass or a zero.
#
# Histogram DNL: on a linear ramp with S samples per LSB, code k collects
# H(k) samples, and  DNL(k) = H(k) / S - 1.

namespace eval adc {}

# Is s a finite real number?
proc adc::is_number {s} {
    return [expr {[string is double -strict $s] && ![string match -nocase *nan* $s]
                  && ![string match -nocase *inf* $s]}]
}

# Read an ngspice `wrdata` table of `nvec` vectors on one scale: each row holds
# nvec pairs "x y", and every pair must carry the same x. Returns a list of rows
# {x y1 .. yn}, in rising x.
proc adc::read_wrdata {path nvec} {
    if {![file readable $path]} { error "adc: no data file $path" }
    set fh [open $path r]
    set rows {}
    set lineno 0
    set lastx {}
    while {[gets $fh line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * $nvec} {
            close $fh
            error "adc: $path line $lineno: [llength $f] fields, expected [expr {2 * $nvec}]"
        }
        foreach v $f {
            if {![adc::is_number $v]} {
                close $fh
                error "adc: $path line $lineno: '$v' is not a number"
            }
        }
        set x [lindex $f 0]
        set row [list $x]
        foreach {xi yi} $f {
            if {abs($xi - $x) > 1e-15 + 1e-9 * abs($x)} {
                close $fh
                error "adc: $path line $lineno: vectors on different scales"
            }
            lappend row $yi
        }
        if {$lastx ne "" && $x <= $lastx} {
            close $fh
            error "adc: $path line $lineno: scale does not rise"
        }
        set lastx $x
        lappend rows $row
    }
    close $fh
    if {[llength $rows] < 2} { error "adc: $path holds fewer than two rows" }
    return $rows
}

# The row index i with x(i) <= t < x(i+1), by bisection; t must lie inside the table.
proc adc::find_row {rows t} {
    set lo 0
    set hi [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $lo 0] || $t > [lindex $rows $hi 0]} {
        error "adc: read instant $t lies outside the record"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $rows $mid 0] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Value of column col (1 = first vector) at instant t, linearly interpolated.
proc adc::value_at {rows col t} {
    set i [adc::find_row $rows $t]
    set r0 [lindex $rows $i]
    set r1 [lindex $rows [expr {min($i + 1, [llength $rows] - 1)}]]
    set x0 [lindex $r0 0]
    set x1 [lindex $r1 0]
    set y0 [lindex $r0 $col]
    set y1 [lindex $r1 $col]
    if {$x1 == $x0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $x0) / ($x1 - $x0)}]
}

# Output codes at the read instants: bit b is column b+1 (D0 first), 1 above vth.
proc adc::codes_at {rows nbits times vth} {
    set codes {}
    foreach t $times {
        set code 0
        for {set b 0} {$b < $nbits} {incr b} {
            if {[adc::value_at $rows [expr {$b + 1}] $t] > $vth} {
                incr code [expr {1 << $b}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# Read a plain code record: one integer code a line, '#' comments allowed.
proc adc::read_codes {path ncodes} {
    if {![file readable $path]} { error "adc: no code record $path" }
    set fh [open $path r]
    set codes {}
    set lineno 0
    while {[gets $fh line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is integer -strict $line] || $line < 0 || $line >= $ncodes} {
            close $fh
            error "adc: $path line $lineno: '$line' is no code of 0..[expr {$ncodes - 1}]"
        }
        lappend codes $line
    }
    close $fh
    if {[llength $codes] == 0} { error "adc: $path holds no code" }
    return $codes
}

# Histogram: count of each code 0..ncodes-1.
proc adc::histogram {codes ncodes} {
    set h [lrepeat $ncodes 0]
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncodes} {
            error "adc: '$c' is no code of 0..[expr {$ncodes - 1}]"
        }
        lset h $c [expr {[lindex $h $c] + 1}]
    }
    return $h
}

# DNL of codes first..last (inclusive) from a ramp histogram with spl samples per LSB.
# Returns the signed list, in code order.
proc adc::dnl {hist spl first last} {
    if {$spl <= 0} { error "adc: samples per LSB must be positive" }
    if {$first < 0 || $last >= [llength $hist] || $first > $last} {
        error "adc: code span $first..$last outside the histogram"
    }
    set d {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend d [expr {double([lindex $hist $k]) / $spl - 1.0}]
    }
    return $d
}

# Largest magnitude in a list, and the index where it stands (first of equals).
proc adc::worst_abs {values} {
    if {[llength $values] == 0} { error "adc: no value to pick a worst from" }
    set best -1.0
    set at -1
    set i 0
    foreach v $values {
        if {abs($v) > $best} {
            set best [expr {abs($v)}]
            set at $i
        }
        incr i
    }
    return [list $best $at]
}

# Codes of 0..ncodes-1 that never appear.
proc adc::missing {hist} {
    set m {}
    set k 0
    foreach n $hist {
        if {$n == 0} { lappend m $k }
        incr k
    }
    return $m
}

# Places where the code falls on what should be a rising record.
proc adc::step_downs {codes} {
    set n 0
    set prev {}
    foreach c $codes {
        if {$prev ne "" && $c < $prev} { incr n }
        set prev $c
    }
    return $n
}

# Function errors of the ramp row: search not done, search failed, each missing
# code, each step down.
proc adc::function_errors {done fail hist codes} {
    set e 0
    if {!$done} { incr e }
    if {$fail} { incr e }
    incr e [llength [adc::missing $hist]]
    incr e [adc::step_downs $codes]
    return $e
}

# Read .param NAME=VALUE lines of a deck (first definition wins); returns a dict.
# SPICE scale suffixes f p n u m k are understood.
proc adc::deck_params {path names} {
    if {![file readable $path]} { error "adc: no deck $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    foreach name $names {
        if {![regexp -nocase -line "^\\s*\\.param\\s+(?:.*\\s)?${name}\\s*=\\s*(\\S+)" $text -> v]} {
            error "adc: deck $path has no .param $name"
        }
        dict set out $name [adc::spice_number $v]
    }
    return $out
}

proc adc::spice_number {s} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnumk]?)[a-z]*$} $s -> num suf]} {
        error "adc: '$s' is not a SPICE number"
    }
    set suf [string tolower $suf]
    if {$suf eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $scale $suf]}]
}

# Times at which column col (1 = first vector) crosses vth in direction dir (rise or
# fall), linearly interpolated between rows; only crossings at or after tfrom.
proc adc::crossings {rows col vth dir {tfrom -1e99}} {
    if {$dir ni {rise fall}} { error "adc: direction '$dir' is neither rise nor fall" }
    set out {}
    set x0 {}
    foreach r $rows {
        set x [lindex $r 0]
        set y [lindex $r $col]
        if {$y eq ""} { error "adc: the record has no column $col" }
        if {$x0 ne ""} {
            if {$dir eq "rise" ? ($y0 <= $vth && $y > $vth) : ($y0 >= $vth && $y < $vth)} {
                set t [expr {$x0 + ($vth - $y0) * ($x - $x0) / ($y - $y0)}]
                if {$t >= $tfrom} { lappend out $t }
            }
        }
        set x0 $x
        set y0 $y
    }
    return $out
}

# Sample and read instants of a record whose stimulus starts when the search ends.
# tdone: TRIM_DONE's (column donecol) first rise through vth. The sampling edges are
# the clock's (column clkcol) falling edges after tdone: the first `lead` are skipped,
# the next n are the samples, and sample i is read at the falling edge two clocks after
# its own (1.5 cycles to the output register's rising edge, then half a cycle).
# The clock must be regular: every period within 5 % of the first.
# Returns a dict: tdone, period, sample (n times), read (n times).
proc adc::sample_instants {rows clkcol donecol vth lead n} {
    if {$n < 1 || $lead < 0} { error "adc: bad sample count $n or lead $lead" }
    set rises [adc::crossings $rows $donecol $vth rise]
    if {[llength $rises] == 0} { error "adc: TRIM_DONE never rises in the record" }
    set tdone [lindex $rises 0]
    set falls [adc::crossings $rows $clkcol $vth fall $tdone]
    set need [expr {$lead + $n + 2}]
    if {[llength $falls] < $need} {
        error "adc: the record holds [llength $falls] clock falls after TRIM_DONE, $need needed"
    }
    set falls [lrange $falls 0 [expr {$need - 1}]]
    set period [expr {[lindex $falls 1] - [lindex $falls 0]}]
    if {$period <= 0} { error "adc: no clock period in the record" }
    for {set i 1} {$i < $need} {incr i} {
        set p [expr {[lindex $falls $i] - [lindex $falls [expr {$i - 1}]]}]
        if {abs($p - $period) > 0.05 * $period} {
            error "adc: irregular clock in the record (period [format %.4g $p] s against [format %.4g $period] s)"
        }
    }
    set s [lrange $falls $lead [expr {$lead + $n - 1}]]
    set r [lrange $falls [expr {$lead + 2}] [expr {$lead + $n + 1}]]
    return [dict create tdone $tdone period $period sample $s read $r]
}

# Held input of each sample: column vcol at the clock's (column clkcol) first rising
# edge after the sampling edge. The T/H holds until its own clock, which follows the
# pad's rising edge through the clock tree, starts the next track.
proc adc::held_values {rows clkcol vcol vth sample_times} {
    if {[llength $sample_times] == 0} { error "adc: no sample instant" }
    set rises [adc::crossings $rows $clkcol $vth rise [lindex $sample_times 0]]
    set out {}
    set j 0
    foreach t $sample_times {
        while {$j < [llength $rises] && [lindex $rises $j] <= $t} { incr j }
        if {$j >= [llength $rises]} { error "adc: no rising clock edge after the sample at $t" }
        lappend out [adc::value_at $rows $vcol [lindex $rises $j]]
    }
    return $out
}

# Ideal code of a held input: floor((v - vlo) / lsb), clamped to 0..ncodes-1.
proc adc::ideal_code {v vlo lsb ncodes} {
    if {![adc::is_number $v]} { error "adc: held input '$v' is not a number" }
    if {$lsb <= 0} { error "adc: the LSB must be positive" }
    set c [expr {int(floor(($v - $vlo) / $lsb))}]
    return [expr {max(0, min($ncodes - 1, $c))}]
}

# Samples whose code is off its ideal code by more than `limit` codes. Returns
# {count worst at}: worst is the signed error (code - ideal) of largest magnitude
# (the first of equals), at its sample index.
proc adc::code_errors {codes ideal limit} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $ideal]} {
        error "adc: [llength $codes] codes against [llength $ideal] ideal codes"
    }
    set n 0
    set worst 0
    set at -1
    set i 0
    foreach c $codes k $ideal {
        set e [expr {$c - $k}]
        if {abs($e) > $limit} { incr n }
        if {$at < 0 || abs($e) > abs($worst)} {
            set worst $e
            set at $i
        }
        incr i
    }
    return [list $n $worst $at]
}

# Error of each sample against its code's centre: (code + 0.5) lsb + vlo - held.
proc adc::code_centre_errors {held codes vlo lsb} {
    if {[llength $held] == 0 || [llength $held] != [llength $codes]} {
        error "adc: [llength $held] held values against [llength $codes] codes"
    }
    if {![adc::is_number $vlo] || ![adc::is_number $lsb] || $lsb <= 0} {
        error "adc: bad code scale (lower edge '$vlo', LSB '$lsb')"
    }
    set out {}
    foreach v $held c $codes {
        if {![adc::is_number $v]} { error "adc: held input '$v' is not a number" }
        if {![string is integer -strict $c] || $c < 0} { error "adc: '$c' is no code" }
        lappend out [expr {($c + 0.5) * $lsb + $vlo - $v}]
    }
    return $out
}

# SNDR estimate in dB from held samples and their codes: the held samples' power about
# their mean over the mean square of the code-centre error. A record too short for a mean,
# or one whose input or error does not move, can't be measured.
proc adc::sndr_est_db {held codes vlo lsb} {
    set err [adc::code_centre_errors $held $codes $vlo $lsb]
    set n [llength $held]
    if {$n < 2} { error "adc: $n held sample, at least 2 needed" }
    set mean 0.0
    foreach v $held { set mean [expr {$mean + $v / $n}] }
    set signal 0.0
    set noise 0.0
    foreach v $held e $err {
        set signal [expr {$signal + ($v - $mean) ** 2 / $n}]
        set noise [expr {$noise + $e ** 2 / $n}]
    }
    if {$signal <= 0} { error "adc: the held input does not move" }
    if {$noise <= (1e-9 * $lsb) ** 2} { error "adc: no error power" }
    return [expr {10.0 * log10($signal / $noise)}]
}

# The run folder of a post script ($SIGNOFF_DIR); WHO names the script in the error. A post
# run without it stops with exit 1.
proc adc::run_dir {who} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$who: SIGNOFF_DIR is not set"
        exit 1
    }
    return $::env(SIGNOFF_DIR)
}
