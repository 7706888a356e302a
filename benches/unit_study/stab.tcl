# stab.tcl - study deck writer: small-signal step response of a unit's shunt-feedback first stage
# usage: tclsh stab.tcl OUTDECK "PARAMS" CODE VTH
# The input sits at the unit's threshold (found by a DC sweep around VTH) and steps by +0.3 mV
# (50 ohm, 1.2 pF hold node, 20 ps edge): G1 stays in its linear range. Prints the overshoot of G1
# and of Y over their final moves (a phase-margin stand-in: 0 % for >= ~75 deg, 4.3 % at 65 deg,
# 9.5 % at 60 deg for a second-order loop).
lassign $argv deck params code vth
source [file join [file dirname [info script]] common.tcl]
set cn [join [code_nodes $code]]
set d [deck_head "stab - tiq_unit first-stage step response at code $code (written by stab.tcl)" ".param v0=0.6 dv=0.0003"]
lappend d "VIN vin 0 DC 0.6 PWL(0 {v0} 1n {v0} 1.02n {v0+dv})" "RS vin VH 50" "CH VH 0 1.2p"
lappend d "XU VH TAP 0 HI $cn OUT VDDA 0 tiq_unit $params"
lappend d "VCK ck 0 0" "XD Q QN ck OUT HI VDDA 0 sg13g2_dfrbp_1"
lappend d ".save v(XU.Y) v(XU.G1) v(OUT)" ".option method=gear reltol=1e-5"
lappend d ".control" "set num_threads=1"
# the input where G1 sits at its own trip (the middle of its linear range)
lappend d "dc vin [expr {$vth - 0.03}] [expr {$vth + 0.03}] 0.00005" "let vg = -1" \
    "meas dc vg when v(XU.G1)=\$&vhalf cross=1" "echo v_g1mid \$&vg" "set vg = \"\$&vg\"" "destroy all"
lappend d "alterparam v0=\$vg" "reset" "tran 2p 6n"
foreach n {G1 Y} {
    lappend d "meas tran a$n find v(XU.$n) at=0.99n" "meas tran z$n find v(XU.$n) at=5.9n"
    lappend d "meas tran mx$n max v(XU.$n) from=1n to=5.9n" "meas tran mn$n min v(XU.$n) from=1n to=5.9n"
    lappend d "let step$n = z$n - a$n" "let os$n = 100*max(mx$n - z$n, 0)/abs(step$n)" \
        "if step$n < 0" "  let os$n = 100*max(z$n - mn$n, 0)/abs(step$n)" "end"
    lappend d "let sm = step$n*1e3" "echo $n step_mv \$&sm overshoot_pct \$&os$n"
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
