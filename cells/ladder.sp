* ladder - reference ladder for the 15 comparator taps
* 16 equal rppd segments between VREFN and VREFP: TAPk = VREFN + k (VREFP - VREFN)/16.
* Each segment w = 3 um, l = 11.3 um (33.9 um2 >= 30 um2): rppd sheet 1.5 % scaled by area gives
* sigma(R)/R ~ 0.26 %, so a mid tap's error stays <= 0.3 mV (3 sigma) on 240 mV.
* R ~ 260 ohm/sq * 11.3/3.006 + 2 * 35e-6/3e-6 ~ 1.0 kohm a segment, 16 kohm in all: ~15 uA
* from the reference pins. The bulk terminal of every segment is the substrate, VSS.
.subckt ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 VSS
XR1  VREFN TAP1  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR2  TAP1  TAP2  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR3  TAP2  TAP3  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR4  TAP3  TAP4  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR5  TAP4  TAP5  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR6  TAP5  TAP6  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR7  TAP6  TAP7  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR8  TAP7  TAP8  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR9  TAP8  TAP9  VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR10 TAP9  TAP10 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR11 TAP10 TAP11 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR12 TAP11 TAP12 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR13 TAP12 TAP13 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR14 TAP13 TAP14 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR15 TAP14 TAP15 VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
XR16 TAP15 VREFP VSS rppd w=3e-6 l=11.3e-6 b=0 m=1
* Tap decoupling: a 10 x 10 um MIM (~150 fF) from each tap to VSS. In TRIM connection each
* comparator's X hangs on its tap; without it the ~1 kohm taps let units 1-4 kick each other
* through the string and ring at ~600 MHz at fs (trim bench).
XCD1 TAP1 VSS cap_cmim w=10e-6 l=10e-6
XCD2 TAP2 VSS cap_cmim w=10e-6 l=10e-6
XCD3 TAP3 VSS cap_cmim w=10e-6 l=10e-6
XCD4 TAP4 VSS cap_cmim w=10e-6 l=10e-6
XCD5 TAP5 VSS cap_cmim w=10e-6 l=10e-6
XCD6 TAP6 VSS cap_cmim w=10e-6 l=10e-6
XCD7 TAP7 VSS cap_cmim w=10e-6 l=10e-6
XCD8 TAP8 VSS cap_cmim w=10e-6 l=10e-6
XCD9 TAP9 VSS cap_cmim w=10e-6 l=10e-6
XCD10 TAP10 VSS cap_cmim w=10e-6 l=10e-6
XCD11 TAP11 VSS cap_cmim w=10e-6 l=10e-6
XCD12 TAP12 VSS cap_cmim w=10e-6 l=10e-6
XCD13 TAP13 VSS cap_cmim w=10e-6 l=10e-6
XCD14 TAP14 VSS cap_cmim w=10e-6 l=10e-6
XCD15 TAP15 VSS cap_cmim w=10e-6 l=10e-6
.ends ladder
