# ramp_post.tcl - figures of the ramp benches (ramp, ramp500) from the run folder.
#
# Reads the deck's .param lines (samples, lead, samples per LSB, LSB) and the record
# ramp_out.txt that the deck wrote with wrdata (D0..D3, TRIM_DONE, TRIM_FAIL, CLK and the
# ramp source on one linearised scale). The sample instants come from the record: the
# ramp starts when TRIM_DONE rises, the sampling edges are CLK's falling edges after it
# (the first ramp_lead skipped), and each code is read at the falling edge two clocks
# later (latency 1.5 cycles, then half a cycle). Prints function_errors, missing_codes
# and dnl_max_lsb. Any missing or garbled input ends the script with an error (exit 1).
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts adc_measure.tcl]

set dir [adc::run_dir ramp_post]

if {[catch {
    set p [adc::deck_params [file join $dir run.sp] \
               {ramp_lead ramp_nsamp ramp_spl ramp_lsb vddd}]
    set rows [adc::read_wrdata [file join $dir ramp_out.txt] 8]
    set n [expr {int([dict get $p ramp_nsamp])}]
    set lead [expr {int([dict get $p ramp_lead])}]
    set spl [dict get $p ramp_spl]
    set vth [expr {[dict get $p vddd] / 2.0}]
    set ins [adc::sample_instants $rows 7 5 $vth $lead $n]
    set times [dict get $ins read]
    set codes [adc::codes_at $rows 4 $times $vth]
    set tend [lindex $times end]
    set done [expr {[adc::value_at $rows 5 $tend] > $vth}]
    set fail [expr {[adc::value_at $rows 6 $tend] > $vth}]
    # the ramp as sampled: its first and last sample, and its step against LSB / spl
    set v0 [adc::value_at $rows 8 [lindex [dict get $ins sample] 0]]
    set v1 [adc::value_at $rows 8 [lindex [dict get $ins sample] end]]
    set step [expr {($v1 - $v0) / ($n - 1)}]
    set step0 [expr {[dict get $p ramp_lsb] / $spl}]
    if {abs($step - $step0) > 0.02 * $step0} {
        error "ramp step [format %.4g $step] V a sample against [format %.4g $step0] V (LSB / samples per LSB)"
    }
    set hist [adc::histogram $codes 16]
    set dnl [adc::dnl $hist $spl 1 14]
    lassign [adc::worst_abs $dnl] dnl_max at
    set missing [adc::missing $hist]
    set errs [adc::function_errors $done $fail $hist $codes]
} msg]} {
    puts stderr "ramp_post: $msg"
    exit 1
}

puts [format "ramp record: TRIM_DONE at %.2f ns, clock %.4f ns; %d samples from %.2f ns (%.4f V) to %.2f ns (%.4f V), read 2 clocks later" \
    [expr {[dict get $ins tdone] * 1e9}] [expr {[dict get $ins period] * 1e9}] $n \
    [expr {[lindex [dict get $ins sample] 0] * 1e9}] $v0 [expr {[lindex [dict get $ins sample] end] * 1e9}] $v1]
puts "ramp record: trim done=$done fail=$fail at the last read"
puts "histogram codes 0..15: $hist"
set i 1
set line "DNL codes 1..14 (LSB):"
foreach d $dnl { append line [format " %d:%+.3f" $i $d]; incr i }
puts $line
puts "missing codes: [expr {[llength $missing] ? $missing : {none}}]; steps down: [adc::step_downs $codes]"
puts "codes: $codes"
puts "function_errors = $errs"
puts "missing_codes = [llength $missing]"
puts [format "dnl_max_lsb = %.4f" $dnl_max]
puts "dnl_worst_code = [expr {$at + 1}]"
