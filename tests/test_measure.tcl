# test_measure.tcl - short tests of the project's ramp measurement
# (scripts/adc_measure.tcl and benches/ramp_post.tcl) on inputs with known answers
# in tests/cases/. Prints one line a case and ends on 'measure: N passed, N failed';
# exits 1 when any case failed.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts adc_measure.tcl]

set passed 0
set failed 0
proc check {name cond {detail ""}} {
    if {$cond} {
        incr ::passed
        puts "ok   $name"
    } else {
        incr ::failed
        puts "FAIL $name $detail"
    }
}
proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }
proc throws {script} { expr {[catch {uplevel 1 $script}] == 1} }

proc record {name} {
    set c [adc::read_codes [file join $::cases $name] 16]
    set h [adc::histogram $c 16]
    return [list $c $h [adc::dnl $h 16 1 14]]
}

# --- ideal ramp: 32 samples in each end code, 16 in each of codes 1..14
lassign [record codes_ideal.txt] c h d
check ideal.count [expr {[llength $c] == 288}]
check ideal.histogram [expr {$h eq [list 32 {*}[lrepeat 14 16] 32]}] $h
check ideal.dnl_zero [near [lindex [adc::worst_abs $d] 0] 0.0]
check ideal.no_missing [expr {[llength [adc::missing $h]] == 0}]
check ideal.no_step_down [expr {[adc::step_downs $c] == 0}]
check ideal.no_function_error [expr {[adc::function_errors 1 0 $h $c] == 0}]

# --- known DNL with its sign: T6 up 0.75 LSB gives DNL(5) = +0.75, DNL(6) = -0.75.
# A factor of 2 (0.375 or 1.5) or a swapped sign fails these.
lassign [record codes_dnl_sign.txt] c h d
check dnl.code5_plus [near [lindex $d 4] 0.75] [lindex $d 4]
check dnl.code6_minus [near [lindex $d 5] -0.75] [lindex $d 5]
check dnl.others_zero [expr {[near [lindex $d 3] 0] && [near [lindex $d 6] 0]}]
check dnl.max [near [lindex [adc::worst_abs $d] 0] 0.75]

# --- the worst is found whichever end of the code range it lies in
lassign [record codes_worst_low.txt] c h d
lassign [adc::worst_abs $d] w at
check worst.low_value [near $w 0.75] $w
check worst.low_code [expr {$at + 1 == 2}] [expr {$at + 1}]
check worst.low_signs [expr {[near [lindex $d 1] -0.75] && [near [lindex $d 10] 0.25]}]
lassign [record codes_worst_high.txt] c h d
lassign [adc::worst_abs $d] w at
check worst.high_value [near $w 0.75] $w
check worst.high_code [expr {$at + 1 == 11}] [expr {$at + 1}]
check worst.high_signs [expr {[near [lindex $d 10] 0.75] && [near [lindex $d 1] -0.25]}]
lassign [adc::worst_abs {0.2 -0.9 0.5}] w at
check worst.negative_first [expr {[near $w 0.9] && $at == 1}]
lassign [adc::worst_abs {0.5 0.9 -0.2}] w at
check worst.positive_first [expr {[near $w 0.9] && $at == 1}]
lassign [adc::worst_abs {-0.3 0.1 0.7}] w at
check worst.last [expr {[near $w 0.7] && $at == 2}]

# --- a missing code and a step down each count as function errors
lassign [record codes_missing7.txt] c h d
check missing.code7 [expr {[adc::missing $h] eq {7}}] [adc::missing $h]
check missing.dnl [expr {[near [lindex $d 6] -1.0] && [near [lindex $d 7] 1.0]}]
check missing.function_errors [expr {[adc::function_errors 1 0 $h $c] == 1}]
lassign [record codes_stepdown.txt] c h d
check stepdown.count [expr {[adc::step_downs $c] == 1}]
check stepdown.function_errors [expr {[adc::function_errors 1 0 $h $c] == 1}]
check stepdown.search_flags [expr {[adc::function_errors 0 1 $h $c] == 3}]

# --- codes from the bit table at read instants: bit order and read edge
set rows [adc::read_wrdata [file join $cases wrdata_small.txt] 3]
check table.codes [expr {[adc::codes_at $rows 3 {0.5e-9 2.5e-9 4.5e-9} 0.6] eq {1 4 6}}] \
    [adc::codes_at $rows 3 {0.5e-9 2.5e-9 4.5e-9} 0.6]
check table.interpolated [near [adc::value_at $rows 1 1.25e-9] 0.9 1e-12]
check table.outside_fails [throws {adc::codes_at $rows 3 {6e-9} 0.6}]

# --- missing or garbled inputs must fail
check fails.no_code_file [throws {adc::read_codes [file join $cases no_such_file.txt] 16}]
check fails.garbled_code [throws {adc::read_codes [file join $cases codes_garbled.txt] 16}]
check fails.code_out_of_range [throws {adc::read_codes [file join $cases codes_out_of_range.txt] 16}]
foreach f {wrdata_garbled wrdata_short_row wrdata_two_scales wrdata_nan} {
    check fails.$f [throws {adc::read_wrdata [file join $cases $f.txt] 3}]
}
check fails.no_table [throws {adc::read_wrdata [file join $cases no_such_file.txt] 3}]
check fails.empty_worst [throws {adc::worst_abs {}}]
check fails.bad_span [throws {adc::dnl [lrepeat 16 16] 16 1 16}]

# --- the post script on whole run folders
proc post {dir} {
    set ::env(SIGNOFF_DIR) [file join $::cases $dir]
    set rc [catch {exec tclsh [file join $::root benches ramp_post.tcl] 2>@1} out]
    return [list $rc $out]
}
proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return ""
}
lassign [post run_worst_high] rc out
check post.runs [expr {$rc == 0}] $out
check post.function_errors [expr {[figure $out function_errors] eq "0"}]
check post.missing_codes [expr {[figure $out missing_codes] eq "0"}]
check post.dnl_max [expr {[figure $out dnl_max_lsb] ne "" && [near [figure $out dnl_max_lsb] 0.75 1e-4]}] \
    [figure $out dnl_max_lsb]
check post.worst_code [expr {[figure $out dnl_worst_code] eq "11"}]
lassign [post run_failed] rc out
check post.failed_search_counts [expr {$rc == 0 && [figure $out function_errors] eq "1"}] $out
lassign [post run_no_record] rc out
check post.no_record_fails [expr {$rc != 0 && [figure $out dnl_max_lsb] eq ""}] $out
lassign [post run_no_param] rc out
check post.no_param_fails [expr {$rc != 0 && [figure $out dnl_max_lsb] eq ""}] $out
lassign [post no_such_run] rc out
check post.no_folder_fails [expr {$rc != 0}] $out

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
