# trimosc.tcl - study deck writer: one tiq_unit in TRIM connection, settling after a code change
# usage: tclsh trimosc.tcl OUTDECK "PARAMS" CODE VTH
#   The tap from a source at VTH + 1 mV through 940 ohm (a ladder tap's resistance, the end tap
#   of cells/ladder.sp) with 16 fF (tap and wire, without the ladder's 150 fF tap MIMs: the case
#   of design notes, item 54); TRIM = 1. The unit starts at code CODE - 8
#   (threshold well above the tap) and steps to CODE at 5 ns (30 ps edges on the fine lines).
#   Counts OUT's crossings of VDD/2 from 10 to 60 ns (0 or 1: settled; more: it rings or
#   oscillates) and prints the last crossing's time.
lassign $argv deck params code vth
source [file join [file dirname [info script]] common.tcl]
set d [deck_head "trimosc - tiq_unit in TRIM connection after a code change (written by trimosc.tcl)" ".param vt=$vth"]
set n0 [code_nodes [expr {$code - 8}]]
set n1 [code_nodes $code]
set names {C1 C2 F0 F1 F2 F3 F4 F5}
foreach nm $names a $n0 b $n1 {
    set va [expr {$a eq "HI" ? "{vdd}" : 0}]
    set vb [expr {$b eq "HI" ? "{vdd}" : 0}]
    lappend d "V$nm $nm 0 PWL(0 $va 5n $va 5.03n $vb)"
}
lappend d "VT vt 0 {vt + 0.001}" "RT vt TAPX 940" "CT TAPX 0 16f"
lappend d "XU 0 TAPX HI 0 [join $names] OUT VDDA 0 tiq_unit $params"
lappend d ".save v(OUT) v(TAPX) v(XU.X) v(XU.G1)"
lappend d ".option method=gear"
lappend d ".control" "set num_threads=1" "tran 10p 60n 0 50p"
lappend d "let n = 0" "let tl = 0" "let k = 0" "let vv = v(OUT)" "let tt = time" "let m = length(tt)"
lappend d "while k < m - 1" "if tt\[k\] > 10e-9" "if (vv\[k\] - vhalf)*(vv\[k+1\] - vhalf) < 0" "let n = n + 1" "let tl = tt\[k\]" "end" "end" "let k = k + 1" "end"
lappend d "let tln = tl*1e9" "echo osc crossings \$&n last_ns \$&tln"
lappend d "meas tran x_pp pp v(XU.X) from=40n to=60n" "let xpp = x_pp*1e3" "echo osc x_pp_mv \$&xpp"
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
