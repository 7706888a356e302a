# dynth.tcl - study deck writer: one tiq_unit's threshold during the decision window after a
# full-scale excursion, against its DC threshold at the same code
# usage: tclsh dynth.tcl OUTDECK "PARAMS" CODE VTH
# The unit sits at a far end of full scale (operating point), then VIN steps to its DC threshold
# (VH through 50 + 100 ohm on 1.2 pF, as in resolve.tcl). At each read time after the step the
# fine legs' nodes A0..A5 (between the bit switch and the long devices) are taken from the
# transient, forced there through 1 milliohm, and a DC sweep of VIN gives the threshold with the legs
# in that state. The forcing resistors are 1 Tohm in the transient. Printed: dth_mv, the shift
# from the DC threshold in mV, for each far end and read time; va_mv, the largest leg node's
# distance from its value at the DC threshold.
lassign $argv deck params code vth
source [file join [file dirname [info script]] common.tcl]
set cn [join [code_nodes $code]]
set reads {0.2 0.5 1.0 2.4 5.0}
set d [deck_head "dynth - tiq_unit threshold after a full-scale excursion at code $code (written by dynth.tcl)" ".param vfar=0.48 vfin=0.6"]
lappend d "VIN vin 0 DC {vfin} PWL(0 {vfar} 1n {vfar} 1.05n {vfin})"
lappend d "RS vin vs 50" "RSW vs VH 100" "CH VH 0 1.2p"
lappend d "XU VH TAP 0 HI $cn OUT VDDA 0 tiq_unit $params"
lappend d "VCK ck 0 0" "XD Q QN ck OUT HI VDDA 0 sg13g2_dfrbp_1"
# forcing sources on the legs' nodes (top-level names of the flattened unit's nodes)
for {set b 0} {$b < 6} {incr b} { lappend d "VA$b fa$b 0 0" "RA$b fa$b XU.A$b 1e12" }
lappend d ".save v(VH) v(OUT) v(XU.X) v(XU.Y) v(XU.G1) v(XU.A0) v(XU.A1) v(XU.A2) v(XU.A3) v(XU.A4) v(XU.A5)"
lappend d ".option method=gear"
lappend d ".control" "set num_threads=1"
# kept in the constant plot, made before the first analysis, so that they outlive 'destroy all'
lappend d "let adc = vector(6)*0" "let aval = vector([expr {6*[llength $reads]}])*0"
# DC threshold and the legs' nodes there
lappend d "dc vin [expr {$vth - 0.06}] [expr {$vth + 0.06}] 0.0001" "let vthm = -1" \
    "meas dc vthm when v(OUT)=\$&vhalf cross=1" "echo vth_v \$&vthm" "set vthv = \"\$&vthm\"" "destroy all"
lappend d "alterparam vfin=\$vthv" "alterparam vfar=\$vthv" "reset" "op"
for {set b 0} {$b < 6} {incr b} { lappend d "let adc\[$b\] = v(XU.A$b)" }
lappend d "destroy all"
foreach far {0.48 0.72} {
    lappend d "alterparam vfar=$far" "alterparam vfin=\$vthv" "reset" "tran 5p [expr {1.05 + [lindex $reads end] + 0.1}]n"
    set i 0
    foreach t $reads {
        set tt [expr {1.05 + $t}]
        for {set b 0} {$b < 6} {incr b} {
            lappend d "meas tran am find v(XU.A$b) at=${tt}n" "let aval\[$i\] = am"
            incr i
        }
    }
    lappend d "destroy all"
    set i 0
    foreach t $reads {
        lappend d "let vam = 0"
        for {set b 0} {$b < 6} {incr b} {
            lappend d "let am = aval\[$i\]" "alter VA$b dc = \$&am" "alter RA$b = 1e-3" \
                "let vam = max(vam, abs(am - adc\[$b\]))"
            incr i
        }
        # a threshold outside the sweep prints as 999
        lappend d "dc vin [expr {$vth - 0.1}] [expr {$vth + 0.1}] 0.0001" "let vthf = -1" \
            "meas dc vthf when v(OUT)=\$&vhalf cross=1" "let dth = (vthf - \$vthv)*1000" \
            "if vthf < 0" "let dth = 999" "end" "let vam = vam*1000" \
            "echo far $far t_ns $t dth_mv \$&dth va_mv \$&vam" "destroy all"
        for {set b 0} {$b < 6} {incr b} { lappend d "alter RA$b = 1e12" }
    }
}
lappend d "quit" ".endc" ".end"
set fh [open $deck w]; puts $fh [join $d \n]; close $fh
