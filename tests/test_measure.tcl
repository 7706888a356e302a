# test_measure.tcl - short tests of the project's measurements (scripts/adc_measure.tcl,
# scripts/step_measure.tcl, benches/ramp_post.tcl, benches/power_post.tcl) on inputs with known answers
# in tests/cases/. Prints one line a case and ends on 'measure: N passed, N failed';
# exits 1 when any case failed.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts step_measure.tcl]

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

# --- sample instants from the record: TRIM_DONE's rise and CLK's falling edges
# (tests/cases/run_worst_high: TRIM_DONE at 101 ns, falls at 4n + 2 ns, lead 16)
set rows [adc::read_wrdata [file join $cases run_worst_high ramp_out.txt] 8]
set ins [adc::sample_instants $rows 7 5 0.6 16 288]
check instants.tdone [near [dict get $ins tdone] 101e-9 1e-12] [dict get $ins tdone]
check instants.period [near [dict get $ins period] 4e-9 1e-12] [dict get $ins period]
check instants.first_sample [near [lindex [dict get $ins sample] 0] 166e-9 1e-12] [lindex [dict get $ins sample] 0]
check instants.first_read [near [lindex [dict get $ins read] 0] 174e-9 1e-12] [lindex [dict get $ins read] 0]
check instants.last_read [near [lindex [dict get $ins read] end] [expr {174e-9 + 287 * 4e-9}] 1e-12]
check instants.count [expr {[llength [dict get $ins sample]] == 288 && [llength [dict get $ins read]] == 288}]
check crossings.rise [expr {[adc::crossings {{0 0} {1 1} {2 0} {3 1}} 1 0.5 rise] eq {0.5 2.5}}]
check crossings.fall [expr {[adc::crossings {{0 0} {1 1} {2 0} {3 1}} 1 0.5 fall] eq {1.5}}]
check crossings.from [expr {[adc::crossings {{0 0} {1 1} {2 0} {3 1}} 1 0.5 rise 1.0] eq {2.5}}]
check fails.no_done [throws {adc::sample_instants $rows 7 6 0.6 16 288}]
check fails.too_few_clocks [throws {adc::sample_instants $rows 7 5 0.6 16 400}]
check fails.irregular_clock [throws {adc::sample_instants {{0 0 0} {1 1 1} {2 0 1} {3 1 1} {3.5 0 1} {4 1 1} {5 0 1}} 1 2 0.5 0 2}]
check fails.bad_direction [throws {adc::crossings $rows 7 0.6 up}]

# --- ideal code and code errors
check ideal.mid [expr {[adc::ideal_code 0.6075 0.48 0.015 16] == 8}]
check ideal.edge [expr {[adc::ideal_code 0.4951 0.48 0.015 16] == 1 && [adc::ideal_code 0.4949 0.48 0.015 16] == 0}]
check ideal.clamp_low [expr {[adc::ideal_code 0.40 0.48 0.015 16] == 0}]
check ideal.clamp_high [expr {[adc::ideal_code 0.80 0.48 0.015 16] == 15}]
check fails.ideal_nan [throws {adc::ideal_code nan 0.48 0.015 16}]
check fails.ideal_lsb [throws {adc::ideal_code 0.6 0.48 0 16}]
check codeerr.count [expr {[lindex [adc::code_errors {3 5 1 9} {3 3 4 8} 1] 0] == 2}]
check codeerr.worst_plus_first [expr {[lrange [adc::code_errors {5 0 7} {3 3 7} 1] 1 2] eq {-3 1}}] \
    [adc::code_errors {5 0 7} {3 3 7} 1]
check codeerr.worst_minus_first [expr {[lrange [adc::code_errors {0 5 7} {3 3 7} 1] 1 2] eq {-3 0}}] \
    [adc::code_errors {0 5 7} {3 3 7} 1]
check codeerr.worst_plus_larger [expr {[lrange [adc::code_errors {1 9} {3 3} 1] 1 2] eq {6 1}}]
check codeerr.first_of_equals [expr {[lrange [adc::code_errors {6 0} {3 3} 1] 1 2] eq {3 0}}]
check codeerr.one_off_free [expr {[lindex [adc::code_errors {4 2} {3 3} 1] 0] == 0}]
check fails.codeerr_lengths [throws {adc::code_errors {1 2} {1} 1}]
check fails.codeerr_empty [throws {adc::code_errors {} {} 1}]

# --- held input: the hold node at CLK's next rising edge (tests/cases/power_run: sample i
# taken at 110 + 4i ns holds 0.48 + (7i mod 16 + 0.3) LSB; tracking reads 40 mV higher)
set prows [adc::read_wrdata [file join $cases power_run power_out.txt] 8]
set pins [adc::sample_instants $prows 1 7 0.6 2 64]
check held.first_sample [near [lindex [dict get $pins sample] 0] 110e-9 1e-12]
set held [adc::held_values $prows 1 2 0.6 [dict get $pins sample]]
check held.sample0 [near [lindex $held 0] [expr {0.48 + 0.3 * 0.015}] 1e-9] [lindex $held 0]
check held.sample1 [near [lindex $held 1] [expr {0.48 + 7.3 * 0.015}] 1e-9] [lindex $held 1]
check held.sample12 [near [lindex $held 12] 0.450 1e-9] [lindex $held 12]

# --- the post scripts on whole run folders
proc post {dir {script ramp_post.tcl}} {
    set ::env(SIGNOFF_DIR) [file join $::cases $dir]
    set rc [catch {exec tclsh [file join $::root benches $script] 2>@1} out]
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
foreach dir {run_no_record run_no_param run_not_done run_short run_wrong_slope no_such_run} {
    lassign [post $dir] rc out
    check post.fails.$dir [expr {$rc != 0 && [figure $out dnl_max_lsb] eq ""}] $out
}
lassign [post power_run power_post.tcl] rc out
check power_post.runs [expr {$rc == 0}] $out
check power_post.code_errors [expr {[figure $out code_errors] eq "3"}] [figure $out code_errors]
check power_post.worst [regexp {worst code error -3 \(sample 20,} $out] $out
# tests/cases/power_run by hand: 59 samples 0.2 LSB below their code's centre, the code errors
# and out-of-range samples off by more: 14.752 dB
check power_post.sndr [expr {[figure $out sndr_est_db] ne "" && [near [figure $out sndr_est_db] 14.752 1e-3]}] \
    [figure $out sndr_est_db]
foreach dir {power_no_record power_not_done power_short no_such_run} {
    lassign [post $dir power_post.tcl] rc out
    check power_post.fails.$dir [expr {$rc != 0 && [figure $out code_errors] eq "" && [figure $out sndr_est_db] eq ""}] $out
}

# --- SNDR estimate. A sine sampled at 0, 90, 180 and 270 degrees, 0.6 V +/- 0.1 V: held
# 0.6, 0.7, 0.6, 0.5 V read as codes 8, 14, 8, 1, whose centres are off by +7.5, -2.5, +7.5 and
# +2.5 mV, so 10 log10(0.005 / 31.25e-6) = 22.041 dB. Codes taken as c - 0.5, a lost mean or a
# lost lower edge each move it by more than 1 dB.
set held {0.6 0.7 0.6 0.5}
set codes {8 14 8 1}
set known [expr {10 * log10(160.0)}]
set s [adc::sndr_est_db $held $codes 0.48 0.015]
check sndr.four_points [near $s $known 1e-6] $s
check sndr.order_free [near [adc::sndr_est_db [lreverse $held] [lreverse $codes] 0.48 0.015] $known 1e-6]
set e [adc::code_centre_errors $held $codes 0.48 0.015]
check sndr.error_signs [expr {[near [lindex $e 0] 0.0075 1e-12] && [near [lindex $e 1] -0.0025 1e-12]}] $e
# a coherent full-scale sine (1951 cycles in 4096 samples) on a 10-bit quantiser of the same
# span: 6.02 x 10 + 1.76 = 61.96 dB for a uniform error, which a 10-bit quantiser meets to
# ~0.1 dB; half or twice the LSB would read 6 dB off
set held {}
set codes {}
set lsb10 [expr {0.24 / 1024}]
for {set n 0} {$n < 4096} {incr n} {
    set v [expr {0.6 + 0.12 * sin(2 * acos(-1) * 1951 * $n / 4096.0 + 0.3)}]
    lappend held $v
    lappend codes [expr {max(0, min(1023, int(floor(($v - 0.48) / $lsb10))))}]
}
set s [adc::sndr_est_db $held $codes 0.48 $lsb10]
check sndr.sine_10bit [near $s 61.96 0.2] $s

# --- the largest error from the code centre, whichever order it comes in
lassign [adc::worst_abs [adc::code_centre_errors {0.6 0.5} {8 1} 0.48 0.015]] w at
check sndr.worst_second [expr {[near $w 0.0075 1e-12] && $at == 0}] "$w $at"
lassign [adc::worst_abs [adc::code_centre_errors {0.5 0.6} {1 8} 0.48 0.015]] w at
check sndr.worst_first [expr {[near $w 0.0075 1e-12] && $at == 1}] "$w $at"
lassign [adc::worst_abs [adc::code_centre_errors {0.51 0.6} {1 9} 0.48 0.015]] w at
check sndr.worst_negative [expr {[near $w 0.0225 1e-12] && $at == 1}] "$w $at"

# --- missing or garbled inputs, and records that can't give a figure
check fails.sndr_empty [throws {adc::sndr_est_db {} {} 0.48 0.015}]
check fails.sndr_lengths [throws {adc::sndr_est_db {0.5 0.6} {1} 0.48 0.015}]
check fails.sndr_garbled_held [throws {adc::sndr_est_db {0.5 x} {1 8} 0.48 0.015}]
check fails.sndr_nan_held [throws {adc::sndr_est_db {0.5 nan} {1 8} 0.48 0.015}]
check fails.sndr_garbled_code [throws {adc::sndr_est_db {0.5 0.6} {1 8.5} 0.48 0.015}]
check fails.sndr_negative_code [throws {adc::sndr_est_db {0.5 0.6} {1 -1} 0.48 0.015}]
check fails.sndr_lsb [throws {adc::sndr_est_db {0.5 0.6} {1 8} 0.48 0}]
check fails.sndr_one_sample [throws {adc::sndr_est_db {0.5} {1} 0.48 0.015}]
check fails.sndr_flat_input [throws {adc::sndr_est_db {0.6 0.6} {8 8} 0.48 0.015}]
check fails.sndr_no_error [throws {adc::sndr_est_db {0.5025 0.6075} {1 8} 0.48 0.015}]

# --- step overshoot (scripts/step_measure.tcl) on second-order responses written by
# tests/cases/make_step_cases.tcl: step at 1 ns, window to 5.95 ns. Known overshoot
# 100 exp(-pi zeta / sqrt(1 - zeta^2)): 16.30 % at zeta 0.5, 4.32 % at 1/sqrt(2). A tolerance
# of 0.1 point catches a factor of 2, a swapped sign (a falling step read as rising gives 0)
# and a final value taken at the wrong end.
proc overshoot {name {tstep 1e-9} {tend 5.95e-9}} {
    return [step::overshoot_pct [step::read_response [file join $::cases $name]] $tstep $tend]
}
set os16 [expr {100 * exp(-acos(-1) * 0.5 / sqrt(0.75))}]
set os4 [expr {100 * exp(-acos(-1))}]
set o [overshoot step_zeta050_rise.txt]
check step.zeta050_rise [near $o $os16 0.1] $o
set o [overshoot step_zeta071_rise.txt]
check step.zeta071_rise [near $o $os4 0.1] $o
set o [overshoot step_zeta071_fall.txt]
check step.zeta071_fall [near $o $os4 0.1] $o
set o [overshoot step_zeta050_fall.txt]
check step.zeta050_fall [near $o $os16 0.1] $o
set o [overshoot step_zeta200_rise.txt]
check step.overdamped_zero [near $o 0.0 1e-6] $o
set rows [step::read_response [file join $cases step_zeta071_fall.txt]]
lassign [step::levels $rows 1e-9 5.95e-9] v0 vf s
check step.fall_levels [expr {[near $v0 0.58 1e-9] && [near $s -0.0005 1e-7]}] "$v0 $s"
set rows [step::read_response [file join $cases step_zeta050_rise.txt]]
check step.settled_tail [expr {[step::tail_pct $rows 1e-9 5e-9 5.95e-9] < 0.1}] [step::tail_pct $rows 1e-9 5e-9 5.95e-9]
set rows [step::read_response [file join $cases step_zeta002_rise.txt]]
check step.ringing_tail [expr {[step::tail_pct $rows 1e-9 5e-9 5.95e-9] > 50}] [step::tail_pct $rows 1e-9 5e-9 5.95e-9]

# --- the worst of two units, given in either order, and its name
set a [overshoot step_zeta071_rise.txt]
set b [overshoot step_zeta050_fall.txt]
lassign [step::worst [list "unit 3 rising" $a "unit 9 falling" $b]] w at
check worst_step.second [expr {[near $w $os16 0.1] && $at eq "unit 9 falling"}] "$w $at"
lassign [step::worst [list "unit 9 falling" $b "unit 3 rising" $a]] w at
check worst_step.first [expr {[near $w $os16 0.1] && $at eq "unit 9 falling"}] "$w $at"
lassign [step::worst {"unit 1" 5.0 "unit 2" 5.0}] w at
check worst_step.first_of_equals [expr {$at eq "unit 1"}] $at

# --- empty, short, garbled or missing responses, windows outside the record and a step that
# never moves must fail
check fails.step_empty [throws {step::overshoot_pct {} 1e-9 5.95e-9}]
check fails.step_short [throws {overshoot step_short.txt}]
check fails.step_short_rows [throws {step::overshoot_pct {{0 0.57} {1e-9 0.57} {2e-9 0.572}} 1e-9 2e-9}]
foreach f {step_garbled step_odd_row step_backwards} {
    check fails.$f [throws {overshoot $f.txt}]
}
check fails.step_no_file [throws {overshoot no_such_file.txt}]
check fails.step_flat [throws {overshoot step_flat.txt}]
check fails.step_window_past_end [throws {overshoot step_zeta050_rise.txt 1e-9 7e-9}]
check fails.step_window_before_start [throws {overshoot step_zeta050_rise.txt -1e-9 5.95e-9}]
check fails.step_window_reversed [throws {overshoot step_zeta050_rise.txt 5e-9 1e-9}]
check fails.step_garbled_row [throws {step::overshoot_pct {{0 0.57} {1e-9 0.57} {2e-9 x} {3e-9 0.572} {4e-9 0.572}} 1e-9 4e-9}]
check fails.step_not_pairs [throws {step::overshoot_pct {{0 0.57 1} {1e-9 0.57} {2e-9 0.572} {3e-9 0.572}} 1e-9 3e-9}]
check fails.step_worst_empty [throws {step::worst {}}]
check fails.step_worst_garbled [throws {step::worst {"unit 1" x}}]

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
