# resolve.tcl - study deck writer: resolve time of one tiq_unit after a full-scale step
# usage: tclsh resolve.tcl OUTDECK "PARAMS" CODE VTH
# VIN (ideal, 50 ps edge) -> 50 ohm source -> 100 ohm stand-in for the T/H switch -> VH, 1.2 pF
# (the hold node with the bank); the unit in ADC connection at trim code CODE, its output on a kit
# DFF's D pin. Rising: VIN 0.48 -> VTH + 15 mV; falling: 0.72 -> VTH - 15 mV. Time from VH's 50 %
# point to OUT crossing VDD/2. Also: the unit's mean supply current over the run; its input
# capacitance (from a step that does not flip it); the flip's extra charge through VH as a move
# of a 1.2 pF node (an estimate of the kick with the source still connected, not a hold run); and
# the ADC mux's Ron x C_in at the threshold (mux_tau_ps).
lassign $argv deck params code vth
source [file join [file dirname [info script]] common.tcl]
set cn [join [code_nodes $code]]
set d [deck_head "resolve - tiq_unit resolve time at code $code, threshold $vth V (written by resolve.tcl)" ".param vfar=0.48 vfin=0.5"]
lappend d "VIN vin 0 DC 0.6 PWL(0 {vfar} 2n {vfar} 2.05n {vfin})"
lappend d "RS vin vs 50" "RSW vs VH 100" "CH VH 0 1.2p"
lappend d "VM VH VHU 0" "XU VHU TAP 0 HI $cn OUT VDDA 0 tiq_unit $params"
lappend d "VCK ck 0 0" "XD Q QN ck OUT HI VDDA 0 sg13g2_dfrbp_1"
lappend d ".save v(VH) v(OUT) i(VDDA) i(VM) v(XU.X)"
lappend d ".option method=gear"
lappend d ".control" "set num_threads=1"
# the unit's threshold at this code: DC sweep around VTH (0.1 mV steps)
lappend d "dc vin [expr {$vth - 0.06}] [expr {$vth + 0.06}] 0.0001" "let vthm = -1" \
    "meas dc vthm when v(OUT)=\$&vhalf cross=1" "echo vth_v \$&vthm" "set vthv = \"\$&vthm\"" "destroy all"
foreach {dir far sg edge} {rise 0.48 1 rise fall 0.72 -1 fall} {
    lappend d "let fin = \$vthv + $sg*0.015" "let mid = ($far + fin)/2" "set fin = \"\$&fin\"" "set mid = \"\$&mid\""
    lappend d "alterparam vfar=$far" "alterparam vfin=\$fin" "reset" "tran 5p 12n"
    lappend d "let tv = -1" "let to = 1" "meas tran tv when v(VH)=\$mid cross=1 from=1.9n"
    lappend d "let to = 12e-9" "meas tran to when v(OUT)=\$&vhalf $edge=1 from=2n"
    lappend d "let tpd = (to - tv)*1e9" "echo $dir tpd_ns \$&tpd"
    lappend d "meas tran iav avg i(VDDA) from=0 to=12n" "echo $dir iavg_ua \$&iav"
    lappend d "meas tran qf integ i(VM) from=1.9n to=11.9n" "set qf_$dir = \"\$&qf\""
    lappend d "destroy all"
}
foreach {dir far sg} {rise 0.48 -1 fall 0.72 1} {
    lappend d "let fin = \$vthv + $sg*0.015" "set fin = \"\$&fin\"" "alterparam vfar=$far" "alterparam vfin=\$fin" "reset" "tran 5p 12n"
    lappend d "meas tran qn integ i(VM) from=1.9n to=11.9n"
    # input capacitance from the step that does not flip the unit; the flip's extra charge
    # (Miller kick less its neutralisation) as a move of a 1.2 pF held node
    lappend d "let cin = qn/(fin - $far)" "let fin2 = \$vthv - $sg*0.015" "let qk = \$qf_$dir - cin*(fin2 - $far)"
    lappend d "let cinf = cin*1e15" "let kick = qk/1.2e-12*1e3" "echo $dir cin_ff \$&cinf kick_mv \$&kick"
    lappend d "destroy all"
}
# the ADC mux's time constant with the input capacitance at the threshold (Miller included): VH
# from an ideal source (source and switch resistors shorted), a 1 mV step across the threshold;
# the lag of X's 50 % point behind VH's is Ron x C_in for a first-order mux
lappend d "let lo = \$vthv - 0.0005" "let hi = \$vthv + 0.0005" "set lo = \"\$&lo\"" \
    "set hi = \"\$&hi\"" "alterparam vfar=\$lo" "alterparam vfin=\$hi" "reset" "alter RS = 1m" \
    "alter RSW = 1m" "tran 1p 3n" "meas tran tvh when v(VH)=\$vthv cross=1 from=1.9n" \
    "meas tran tx when v(XU.X)=\$vthv cross=1 from=1.9n" "let tau = (tx - tvh)*1e12" "echo mux_tau_ps \$&tau"
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
