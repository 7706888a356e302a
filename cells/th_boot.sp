* th_boot - bootstrapped NMOS track-and-hold on a MIM hold capacitor
*
* CLK high = track, CLK falling takes the sample, CLK low = hold. CLK/CLKB come from kit clock
* buffers on VDDD (CLKB = inverse).
* Hold (CLKB high): MBB pulls the boost cap's bottom plate BB to VSS, MCT (PMOS, gate G = 0)
*   charges its top plate BT to VDDA; MOFF/MOFFC pull the switch gate G to VSS; MPU holds P (the
*   gate of MCONN) at VDDA so MCONN is off.
* Track (CLK high): MPD pulls P to BB (still at VSS), MCONN joins BT to G, G rises, MIN joins BB
*   to VIN, so G = VIN + ~VDDA (the boost cap's charge, less sharing with G's parasitics). MP9
*   then ties P to BB = VIN, so MCONN sees |Vgs| ~ VDDA, not VIN + VDDA. MCT is off (gate = BT).
* Pedestal: XCC from CLKB cancels most of XMS's turn-off charge (MIM to MIM, so the overlap part
*   tracks over corners; the channel part does not: +2.5 mV at ss, -6 mV at ff, bench figures).
* Settled, every device sees |Vgs|, |Vds| <= ~VDDA (peaks 1.32 V): G reaches ~1.85 V only across
*   MOFFC's drain (gate at VDDA), and the PMOS devices on BT have their n-well on BT (the highest
*   node they see). At the start of track BB dips to ~ -0.17 V for ~0.1 ns, so XMPD/XMPU see
*   up to ~1.37 V for that time at tt 1.2 V (open: more at ff 1.26 V).
* Start-up: with the boost cap empty and CLK low, MCT/MBB charge it in the first hold; with CLK
*   high during the ramp, MCT (gate G near 0) still charges BT and the first hold resets all.
.subckt th_boot VIN VH CLK CLKB VDDA VSS
* --- main switch: Ron ~90 ohm at Vgs = 1.08 V (tt); (90 + 50 ohm source) x ~0.65 pF hold node
*     ~ 90 ps (1.7 GHz). W kept to 10 um: its turn-off charge (-20 mV on VH before XCC) and
*     the part of it that XCC does not track grow with W
XMS   VIN G VH VSS sg13_lv_nmos w=10u l=0.13u ng=4
* --- hold capacitor: 13 x 13 um MIM ~ 0.25 pF; with the bank (~0.4 pF) the hold node >= 0.5 pF
XCH   VH VSS cap_cmim w=13u l=13u
* --- pedestal compensation: CLKB rises as G falls and puts back on VH the charge that XMS's
*     channel and overlap take off it (~ -20 mV uncompensated at tt); 3.3 x 3.3 um MIM ~ 16 fF,
*     sized at tt from the bench (~80 % of its 1.2 V x Cc reaches VH before XMS is off)
XCC   VH CLKB cap_cmim w=3.3u l=3.3u
* --- boost capacitor: 22 x 22 um MIM ~ 0.73 pF, ~11x the ~65 fF on G and BT, so G - VIN
*     >= 0.9 VDDA at the top of the range at ss (20 x 20 um gave 0.899 VDDA at ss 1.14 V 0 C);
*     bottom plate (m) on BB, the driven side
XCB   BT BB cap_cmim w=22u l=22u
* --- boost cap charge in hold: MBB + MCT ~ 0.5 kohm x 0.73 pF, > 5 tau in the 2 ns hold
XMBB  BB CLKB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMCT  VDDA G BT BT sg13_lv_pmos w=6u l=0.13u ng=2
* --- track: BT to G; 3 um (6 um first): a slower G rise lets XMIN catch BB (BB floats between
*     XMBB off and XMIN on and is pulled below VSS as G takes charge); the track phase is 2 ns
XMCONN G P BT BT sg13_lv_pmos w=3u l=0.13u
* --- track: VIN to BB; 8 um so BB's dip at the start of track stays ~ -0.17 V (4 um: -0.27 V,
*     with 1.46 V across XMPD's gate for ~0.1 ns)
XMIN  VIN G BB VSS sg13_lv_nmos w=8u l=0.13u ng=4
* --- MCONN gate: MPD starts the track (P to BB), MP9 keeps P = BB = VIN while G is high,
*     MPU holds P at VDDA in hold. MP9 minimum: it fights MPU at the start of hold
XMPD  P CLK BB VSS sg13_lv_nmos w=1u l=0.13u
XMP9  P G BB VSS sg13_lv_nmos w=0.3u l=0.13u
XMPU  P CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u
* --- turn-off: MOFFC (gate VDDA) keeps MOFF's Vds <= VDDA - Vt while G ~ 1.9 V; 6 um each,
*     so G falls through VIN + Vt in a few tens of ps (sampling instant nearly input-free)
XMOFFC G VDDA N1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMOFF  N1 CLKB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
.ends th_boot
