* sens - TIQ threshold versus PMOS/NMOS width ratio at L = 0.13 um (study deck, outside CI)
* Run with run.tcl (it supplies corner.inc). 13 plain TIQs, NMOS 0.3/0.13 um, PMOS 0.3 x e^(k/2)
* um; each threshold is the input at which its output crosses VDD/2 (k > 7: one finger over
* 10 um, outside the model's range: discard). Sensitivity = d(threshold)/d ln(wp), in mV per e-fold.
.include corner.inc
VDD VDD 0 {vdd}
VX X 0 0.6
.param wn0=0.3u
XP0 Y0 X VDD VDD sg13_lv_pmos w={wn0*exp(0)} l=0.13u
XN0 Y0 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP1 Y1 X VDD VDD sg13_lv_pmos w={wn0*exp(0.5)} l=0.13u
XN1 Y1 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP2 Y2 X VDD VDD sg13_lv_pmos w={wn0*exp(1.0)} l=0.13u
XN2 Y2 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP3 Y3 X VDD VDD sg13_lv_pmos w={wn0*exp(1.5)} l=0.13u
XN3 Y3 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP4 Y4 X VDD VDD sg13_lv_pmos w={wn0*exp(2.0)} l=0.13u
XN4 Y4 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP5 Y5 X VDD VDD sg13_lv_pmos w={wn0*exp(2.5)} l=0.13u
XN5 Y5 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP6 Y6 X VDD VDD sg13_lv_pmos w={wn0*exp(3.0)} l=0.13u
XN6 Y6 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP7 Y7 X VDD VDD sg13_lv_pmos w={wn0*exp(3.5)} l=0.13u
XN7 Y7 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP8 Y8 X VDD VDD sg13_lv_pmos w={wn0*exp(4.0)} l=0.13u
XN8 Y8 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP9 Y9 X VDD VDD sg13_lv_pmos w={wn0*exp(4.5)} l=0.13u
XN9 Y9 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP10 Y10 X VDD VDD sg13_lv_pmos w={wn0*exp(5.0)} l=0.13u
XN10 Y10 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP11 Y11 X VDD VDD sg13_lv_pmos w={wn0*exp(5.5)} l=0.13u
XN11 Y11 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
XP12 Y12 X VDD VDD sg13_lv_pmos w={wn0*exp(6.0)} l=0.13u
XN12 Y12 X 0 0 sg13_lv_nmos w={wn0} l=0.13u
.control
set num_threads=1
dc vx 0.3 0.9 0.5m
let vh = vdd/2
let k = 0
while k < 13
  let t = -1
  meas dc t when v(Y{$&k})=vh cross=1
  let it = 0
  echo "k $&k vm $&t"
  let k = k + 1
end
quit
.endc
.end
