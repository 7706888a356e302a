* th_boot - bootstrapped NMOS track-and-hold on a MIM hold capacitor
*
* CLK high = track, CLK falling takes the sample, CLK low = hold. CLK/CLKB come from kit clock
* buffers on VDDD (CLKB = inverse).
* Hold (CLKB high): MBB/MBB2 pull the boost cap's bottom plate BB to VSS, MCT (PMOS, gate G = 0)
*   charges its top plate BT to VDDA; MOFF/MOFFC pull the switch gate G to VSS; MPU (gate N1 = 0)
*   holds P (the gate of MCONN) at VDDA so MCONN is off.
* Track (CLK high): MPD pulls P down to BB (it overpowers MPU, whose gate N1 is still low), MCONN
*   joins BT to G, G rises, N1 follows G up to VDDA - Vt and turns MPU off, MIN joins BB to VIN,
*   so G = VIN + ~0.92 VDDA (the boost cap's charge, less sharing with G's parasitics). MP9 then
*   ties P to BB = VIN, so MCONN sees |Vgs| ~ VDDA, not VIN + VDDA. MCT is off (gate = BT).
* Sampling edge: BB is pulled down only once G has fallen (MBB2's gate NB = not N1), so MIN is off
*   first; with one CLKB-gated device, MBB pulled BB down while MIN still joined it to VIN, VIN
*   dipped through its 50 ohm at the sampling instant, and the pedestal moved by -12 mV from ss
*   to ff and by 1.3 mV over the input range (th_boot bench).
* Device voltages (review R5): settled, every device sees |Vgs|, |Vgd|, |Vds| <= VDDA; G reaches
*   VIN + VDDA only across MOFFC's drain (gate at VDDA), and the PMOS devices on BT have their
*   n-well on BT. Edges: XCBB keeps BB from dipping below VSS while G takes its charge at the
*   start of track (the first cell's BB went to -0.15 V, and with it P: 1.40 V across MPD at
*   ff); MPU gated by N1 instead of CLK takes CLK's rising edge off P (P rose to 1.33 V at ff);
*   XCD cancels the kick that CLKB's falling edge puts on N1 and G through MOFF (G went to
*   -0.06 V with BT at VDDA: 1.37 V across MCT). The bench prints the largest as vmax_dev_v.
* Pedestal: XCC from CLKB cancels most of XMS's turn-off charge (MIM to MIM, so the overlap part
*   tracks over corners; the channel part does not: it moves ~ -8.5 mV from ss to ff).
* Start-up: with the boost cap empty and CLK low, MCT/MBB charge it in the first hold; with CLK
*   high during the ramp, MCT (gate G near 0) still charges BT and the first hold resets all.
.subckt th_boot VIN VH CLK CLKB VDDA VSS
* --- main switch: (Ron + 50 ohm source) x (~1.3 pF hold node with a 0.8 pF bank) <= 159 ps
*     (1 GHz) at every corner, ss the slowest (149 ps): Ron ~ 45 ohm at Vgs = 1.05 V. 26 um
*     (10 um on the 0.7 pF node of the first bank; 22 um gave 160 ps at ss)
XMS   VIN G VH VSS sg13_lv_nmos w=26u l=0.13u ng=8
* --- hold capacitor: 17.3 x 17.3 um MIM ~ 0.45 pF (>= 0.4 pF at bcs); with a 0.8 pF bank and
*     60 fF of wire the hold node is ~1.31 pF: kT/C 60 uV rms at 70 C, and a bank kick of
*     q fC moves VH by q/1.31 mV
XCH   VH VSS cap_cmim w=17.3u l=17.3u
* --- pedestal compensation: CLKB rises as G falls and puts back on VH the charge that XMS's
*     channel and overlap take off it; 6.05 x 6.05 um MIM ~ 55 fF, centred between ss (+5.2 mV)
*     and ff (-6.0 mV) from the bench
XCC   VH CLKB cap_cmim w=6.05u l=6.05u
* --- boost capacitor: 37 x 37 um MIM ~ 2.0 pF, ~10x the ~200 fF on G and BT (the 26 um switch,
*     MIN, MCT, MCONN, MOFFC), so G - VIN >= 0.908 VDDA at the top of the range at every corner
*     (35 x 35 um with the faster gate's larger devices: 0.899 at ff); bottom plate (m) on BB,
*     the driven side
XCB   BT BB cap_cmim w=37u l=37u
* --- BB to VSS, 14 x 14 um MIM ~ 0.29 pF: BB floats between MBB off and MIN on while G takes
*     its charge from BT; this cap holds it near VSS (dip -0.15 V -> -0.05 V at ff) until MIN
*     catches it. Charged from VIN each track, emptied by MBB each hold; it does not divide the
*     boost, but it loads VIN in track (12 um: the dip put 1.32 V across MPD at ff)
XCBB  BB VSS cap_cmim w=14u l=14u
* --- boost cap charge in hold: MBB + MBB2 + MCT ~ 0.5 kohm x 2.0 pF at ss; the 2.6 ns hold
*     leaves BT - BB well inside the gate drive's margin at ss; MBB2 waits for NB (G low, MIN off)
XMBB  BB CLKB M1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMBB2 M1 NB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMCT  VDDA G BT BT sg13_lv_pmos w=10u l=0.13u ng=2
* --- NB = not N1 on VDDA: high once G (and N1 with it) has fallen below ~0.5 V. Its level in
*     track does not matter (MBB is off then), so N1's VDDA - Vt ceiling at ss is no concern
XIBP  NB N1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XIBN  NB N1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- track: BT to G; 12 um, so that G settles 0.33 ns after CLK at ss (0.46 ns with 6 um) and
*     the 35 % track keeps ~6 time constants after it. XCP holds the deeper BB dip it causes
XMCONN G P BT BT sg13_lv_pmos w=12u l=0.13u ng=2
* --- track: VIN to BB; 28 um, so that BB and XCBB follow VIN while G rises
XMIN  VIN G BB VSS sg13_lv_nmos w=28u l=0.13u ng=8
* --- MCONN gate: MPD starts the track (P to BB), MP9 keeps P = BB = VIN while G is high, MPU
*     holds P at VDDA in hold. MPU's gate is N1 (low in hold, VDDA - Vt in track), not CLK, so
*     CLK's rising edge kicks P only through MPD; MPD 3 um overpowers MPU 1 um at the start of
*     track. MP9 minimum: it fights MPU at the start of hold
XMPD  P CLK BB VSS sg13_lv_nmos w=3u l=0.13u
XMP9  P G BB VSS sg13_lv_nmos w=0.3u l=0.13u
XMPU  P N1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* --- P to VDDA, 3.6 x 3.6 um MIM ~ 19 fF: divides the kick of CLK's edge through MPD, and
*     with the 12 um MCONN keeps BB's dip near -0.04 V (MPD 1.31 V at ff)
XCP   P VDDA cap_cmim w=3.6u l=3.6u
* --- turn-off: MOFFC (gate VDDA) keeps MOFF's Vds <= VDDA - Vt while G ~ 1.9 V; MOFFC ~3x
*     MOFF, so N1 stays up while G is high and MOFFC's Vds stays under 1.32 V as MOFF pulls N1
*     down (12 / 6 um: 1.33 V at sf 1.2 V 0 C, the slow NMOS lagging); G falls through VIN + Vt
*     in a few tens of ps. MOFF 10 um overpowers the 12 um MCONN, still on until MPU lifts P
*     (5 um: the pedestal moved to -15 mV at ff); MOFFC 18 um keeps its Vds under 1.32 V
*     against it (14 um: 1.324 V at ss)
XMOFFC G VDDA N1 VSS sg13_lv_nmos w=18u l=0.13u ng=4
XMOFF  N1 CLKB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* --- CLK to N1, 1.5 x 1.5 um MIM ~ 3.5 fF: CLK rises as CLKB falls, and puts back on N1 and G
*     the charge that MOFF's gate overlap takes off them (G stays >= -0.02 V)
XCD   N1 CLK cap_cmim w=1.5u l=1.5u
.ends th_boot
