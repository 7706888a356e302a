# ramp_post.tcl - figures of the ramp benches (ramp, ramp500) from the run folder.
#
# Reads the deck's .param lines (read instants, samples per LSB) and the record
# ramp_out.txt that the deck wrote with wrdata (D0..D3, TRIM_DONE, TRIM_FAIL on one
# linearised scale), then prints function_errors, missing_codes and dnl_max_lsb.
# Any missing or garbled input ends the script with an error (exit 1).
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts adc_measure.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "ramp_post: SIGNOFF_DIR is not set"
    exit 1
}
set dir $::env(SIGNOFF_DIR)

if {[catch {
    set p [adc::deck_params [file join $dir run.sp] \
               {ramp_tread0 ramp_tclk ramp_nsamp ramp_spl vddd}]
    set rows [adc::read_wrdata [file join $dir ramp_out.txt] 6]
    set n [expr {int([dict get $p ramp_nsamp])}]
    set t0 [dict get $p ramp_tread0]
    set tc [dict get $p ramp_tclk]
    set vth [expr {[dict get $p vddd] / 2.0}]
    set times {}
    for {set i 0} {$i < $n} {incr i} { lappend times [expr {$t0 + $i * $tc}] }
    set codes [adc::codes_at $rows 4 $times $vth]
    set tend [lindex $times end]
    set done [expr {[adc::value_at $rows 5 $tend] > $vth}]
    set fail [expr {[adc::value_at $rows 6 $tend] > $vth}]
    set hist [adc::histogram $codes 16]
    set dnl [adc::dnl $hist [dict get $p ramp_spl] 1 14]
    lassign [adc::worst_abs $dnl] dnl_max at
    set missing [adc::missing $hist]
    set errs [adc::function_errors $done $fail $hist $codes]
} msg]} {
    puts stderr "ramp_post: $msg"
    exit 1
}

puts "ramp record: $n samples read, trim done=$done fail=$fail"
puts "histogram codes 0..15: $hist"
set i 1
set line "DNL codes 1..14 (LSB):"
foreach d $dnl { append line [format " %d:%+.3f" $i $d]; incr i }
puts $line
puts "missing codes: [expr {[llength $missing] ? $missing : {none}}]; steps down: [adc::step_downs $codes]"
puts "function_errors = $errs"
puts "missing_codes = [llength $missing]"
puts [format "dnl_max_lsb = %.4f" $dnl_max]
puts "dnl_worst_code = [expr {$at + 1}]"
