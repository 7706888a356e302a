# gen_saltiq.tcl - writes cells/saltiq.sp, the Saltiq top level, from the block list below.
#
# The top is 15-fold repetitive (one unit's trim lines: C1, C2, F0..F5 buffers each), so it is
# generated; the comments it writes carry the reasons for the sizes. Run from the project root:
#   tclsh scripts/gen_saltiq.tcl            (rewrites cells/saltiq.sp)
# The generated file is committed beside this script and says so in its first lines.
set out [expr {[llength $argv] ? [lindex $argv 0] : "cells/saltiq.sp"}]
set units 15
set bits 6

proc range {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }
set U [range 1 $units]

set t {}
proc w {args} { global t; append t [join $args " "] "\n" }

w "* saltiq - top level of the Saltiq 4-bit 250 MS/s TIQ flash ADC (IHP SG13G2, 1.2 V)."
w "* GENERATED FILE: written by scripts/gen_saltiq.tcl; edit the generator, not this file."
w "*"
w "* Blocks: th_boot (bootstrapped T/H) -> VH -> tiq_bank (15 TIQ comparators, their taps from"
w "* the rppd ladder) -> encoder (15 DFF, bubble correction, thermometer to binary) -> outdrv."
w "* The start-up search is trim_ctrl (rtl/trim_ctrl.sv) through d_cosim (trim_ctrl_cosim, a deck"
w "* includes cells/trim_ctrl_cosim.inc). It gives the complements of its C1, C2 and F lines;"
w "* one kit inverter per line on VDDA (the controller's output stage, next to the bank) drives"
w "* each trim gate, so the gates' charge comes from and returns to on-chip supplies and the"
w "* gates swing to VDDA, which the thresholds are trimmed at (second review, case 2). TRIM goes"
w "* through kit buffers on VDDA, since it switches 30 mux gates."
w "* Supplies: VDDA feeds th_boot, the bank, the trim-line drivers and the decap; VDDD feeds the"
w "* clock tree, encoder, outdrv and the controller. One VSS."
w "* Wire loads are estimates (plain C, marked) until the layout exists."
w ".subckt saltiq VIN VREFP VREFN CLK RST_N D0 D1 D2 D3 TRIM_DONE TRIM_FAIL VDDA VDDD VSS"
w ""
w "* --- clock tree on VDDD"
w "* CLK high (35 % of the period) tracks. The T/H clock is CLK AND CLK through an rppd-MIM delay,"
w "* so the track starts >= 100 ps after the register edge at every corner while the sampling edge"
w "* skips the delay. XCKR0 is a copy of XCKA with one input tied high, so the register's and the"
w "* T/H's clock edges pass the same cells; CLK_REG clocks 15 + 4 DFFs and the controller's gate,"
w "* and buf_8 keeps its edges near 50 ps."
w "XCKI  CKI     CLK     VDDD VSS sg13g2_buf_2"
w "XCKR0 CKR     CKI     VDDD VDDD VSS sg13g2_and2_1"
w "XCKR  CLK_REG CKR     VDDD VSS sg13g2_buf_8"
w "XRCKD CKI     CKRC    VSS rppd w=0.5e-6 l=7e-6 b=0  $ ~4 kohm"
w "XCCKD CKRC    VSS cap_cmim w=4u l=4u  $ ~25 fF: lead 118 ps at ff, 214 ps at ss"
w "XCKA  CKA     CKI     CKRC VDDD VSS sg13g2_and2_1"
w "XCKT  CLK_TH  CKA     VDDD VSS sg13g2_buf_4"
w "XCKTB CLKB_TH CKA     VDDD VSS sg13g2_inv_4"
w "CWCKR CLK_REG VSS 40f  $ wire load estimate: clock spine along 19 DFFs"
w "CWCKT CLK_TH  VSS 15f  $ wire load estimate"
w "CWCKB CLKB_TH VSS 15f  $ wire load estimate"
w ""
w "* --- reset and outputs' hold: outdrv stays in reset until the search is done"
w "XRB   RST_B   RST_N   VDDD VSS sg13g2_buf_2"
w "XRO   RST_OUT RST_B   DONE_B VDDD VSS sg13g2_and2_1"
w "XDB   DONE_B  DONE    VDDD VSS sg13g2_buf_1"
w "XDO   TRIM_DONE DONE_B VDDD VSS sg13g2_buf_4"
w "XFO   TRIM_FAIL FAIL   VDDD VSS sg13g2_buf_4"
w ""
w "* --- controller clock, gated once done (ADC mode): lgcp_1 latches GATE while CLK is low"
w "XGI   GATE    DONE_B  VDDD VSS sg13g2_inv_1"
w "XGC   CLK_CTL CLK_REG GATE VDDD VSS sg13g2_lgcp_1"
w ""
w "* --- analog core on VDDA"
w "XTH   VIN VH CLK_TH CLKB_TH VDDA VSS th_boot"
w "CWVH  VH VSS 60f  $ wire load estimate: VH line along 15 units"
set taps [lmap k $U {format TAP$k}]
w "XLAD  VREFP VREFN $taps VSS ladder"
foreach k $U { w "CWT$k TAP$k VSS 10f  $ wire load estimate" }
set c1 [lmap k $U {format C1_$k}]
set c2 [lmap k $U {format C2_$k}]
set f {}
foreach k $U { foreach b [range 0 [expr {$bits - 1}]] { lappend f F${k}_$b } }
set tk [lmap k $U {format T$k}]
w "XBANK VH $taps TRIMA TRIMBA $c1 $c2 $f $tk VDDA VSS tiq_bank"
foreach k $U { w "CWQ$k T$k VSS 5f  $ wire load estimate: unit to register" }
w ""
w "* --- encoder and output drivers on VDDD"
set qk [lmap k $U {format Q$k}]
w "XENC  $tk CLK_REG RST_B $qk B0 B1 B2 B3 VDDD VSS encoder"
w "XOUT  B0 B1 B2 B3 CLK_REG RST_OUT D0 D1 D2 D3 VDDD VSS outdrv"
w ""
w "* --- start-up search: trim_ctrl through d_cosim (digital stand-in for the synthesised logic)"
set c1n [lmap k $U {format C1N_$k}]
set c2n [lmap k $U {format C2N_$k}]
set fn {}
foreach k $U { foreach b [range 0 [expr {$bits - 1}]] { lappend fn F${k}N_$b } }
w "XCTL  CLK_CTL RST_B $qk TRIM $c1n $c2n $fn DONE FAIL trim_ctrl_cosim"
w ""
w "* --- trim-line drivers on VDDA: the mux gates swing rail to rail on the bank's own supply;"
w "* one inv_1 per static coarse and fine line (the controller's output stage)"
w "XBTR  TRIMA  TRIM  VDDA VSS sg13g2_buf_2"
w "XBTRB TRIMBA TRIMA VDDA VSS sg13g2_inv_2"
foreach k $U {
    w "XIC1_$k C1_$k C1N_$k VDDA VSS sg13g2_inv_1"
    w "XIC2_$k C2_$k C2N_$k VDDA VSS sg13g2_inv_1"
    foreach b [range 0 [expr {$bits - 1}]] {
        w "XIF${k}_$b F${k}_$b F${k}N_$b VDDA VSS sg13g2_inv_1"
    }
}
w ""
w "* --- decoupling: 40 pF MIM on VDDA (16 x 41 um x 41 um, 2.5 pF each), 5 pF on VDDD so the"
w "* clock tree's edges don't ring on the bench's supply inductance. VDDA's is sized for ripple: the"
w "* TIQ thresholds follow VDDA - VSS, and with 10 pF the clock's 2nd and 3rd harmonics held"
w "* +/-13 mV on it, which moved the start-up search's reads by up to 10 mV (design notes, item 90)"
foreach i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} { w "XCDA$i VDDA VSS cap_cmim w=41u l=41u" }
foreach i {1 2} { w "XCDD$i VDDD VSS cap_cmim w=41u l=41u" }
w "* --- damping: the decaps and the bond wires (1 nH on each of VDDA, VDDD and VSS, 0.5 ohm) form"
w "* tanks that the 250 MHz clock's harmonics excite; undamped they ring from edge to edge (Q ~ 14)."
w "* A series R-C branch of the decap's capacitance per supply, R ~ sqrt(L/C) with L the supply's"
w "* and VSS's wires: 40 pF behind ~6 ohm on VDDA (rppd w = 40 um, l = 0.7 um), 5 pF behind 25 ohm"
w "* on VDDD (w = 10 um; design notes, item 18)."
w "XRDA VDDA DMPA VSS rppd w=40e-6 l=0.7e-6 b=0"
foreach i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} { w "XCXA$i DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm" }
w "XRDD VDDD DMPD VSS rppd w=10e-6 l=0.7e-6 b=0"
foreach i {1 2} { w "XCXD$i DMPD VSS cap_cmim w=41u l=41u  $ VDDD damper: 5 pF behind 25 ohm" }
w ".ends saltiq"

set fh [open $out w]
puts -nonewline $fh $t
close $fh
puts "gen_saltiq: wrote $out"
