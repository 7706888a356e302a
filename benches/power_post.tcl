# power_post.tcl - the power bench's function at speed, from the run folder.
#
# Reads the deck's .param lines (samples, settling clocks, ideal code's lower edge and LSB)
# and the record power_out.txt (CLK, the hold node xdut.vh, D0..D3, TRIM_DONE, TRIM_FAIL on
# the simulator's time points). The sampling edges are CLK's falling edges after TRIM_DONE's
# rise (the first pw_lead skipped); each sample's held input is the hold node at CLK's next
# rising edge (the T/H's own clock starts the next track later), its ideal code
# floor((V_held - pw_vlo) / pw_lsb) clamped to 0..15, and its code is read from D0..D3 at the
# falling edge two clocks after the sampling edge (latency 1.5 cycles, then half a cycle).
# Prints code_errors: samples whose code is off the ideal code by more than 1, and
# sndr_est_db: the held samples' power about their mean over the mean square of
# (code + 0.5) LSB + pw_vlo - held (an ideal quantiser reads ~25.7 dB on these 64 samples).
# Any missing or garbled input ends the script with an error (exit 1).
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts adc_measure.tcl]

set dir [adc::run_dir power_post]

if {[catch {
    set p [adc::deck_params [file join $dir run.sp] {pw_nsamp pw_lead pw_vlo pw_lsb vddd}]
    # columns: 1 CLK, 2 VH, 3..6 D0..D3, 7 TRIM_DONE, 8 TRIM_FAIL
    set rows [adc::read_wrdata [file join $dir power_out.txt] 8]
    set n [expr {int([dict get $p pw_nsamp])}]
    set lead [expr {int([dict get $p pw_lead])}]
    set vth [expr {[dict get $p vddd] / 2.0}]
    set ins [adc::sample_instants $rows 1 7 $vth $lead $n]
    set held [adc::held_values $rows 1 2 $vth [dict get $ins sample]]
    set ideal {}
    foreach v $held { lappend ideal [adc::ideal_code $v [dict get $p pw_vlo] [dict get $p pw_lsb] 16] }
    # D0..D3 are columns 3..6: codes_at reads bit b from column b + 1, so drop CLK and VH
    set drows {}
    foreach r $rows { lappend drows [list [lindex $r 0] {*}[lrange $r 3 6]] }
    set codes [adc::codes_at $drows 4 [dict get $ins read] $vth]
    lassign [adc::code_errors $codes $ideal 1] nerr worst at
    set errs [adc::code_centre_errors $held $codes [dict get $p pw_vlo] [dict get $p pw_lsb]]
    lassign [adc::worst_abs $errs] emax eat
    set sndr [adc::sndr_est_db $held $codes [dict get $p pw_vlo] [dict get $p pw_lsb]]
    set sndr_ideal [adc::sndr_est_db $held $ideal [dict get $p pw_vlo] [dict get $p pw_lsb]]
} msg]} {
    puts stderr "power_post: $msg"
    exit 1
}

puts [format "power record: TRIM_DONE at %.2f ns, clock %.4f ns; %d samples from %.2f ns" \
    [expr {[dict get $ins tdone] * 1e9}] [expr {[dict get $ins period] * 1e9}] $n \
    [expr {[lindex [dict get $ins sample] 0] * 1e9}]]
set line "sample held_mV ideal code:"
foreach v $held k $ideal c $codes { append line [format " %.1f/%d/%d" [expr {$v * 1e3}] $k $c] }
puts $line
puts [format "worst code error %+d (sample %d, held %.2f mV)" $worst $at [expr {[lindex $held $at] * 1e3}]]
puts [format "largest error from the code centre %.2f mV (sample %d)" [expr {$emax * 1e3}] $eat]
puts [format "the same held samples on ideal codes: %.3f dB" $sndr_ideal]
puts "code_errors = $nerr"
puts [format "sndr_est_db = %.3f" $sndr]
