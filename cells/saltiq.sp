* saltiq - top level of the Saltiq 4-bit 250 MS/s TIQ flash ADC (IHP SG13G2, 1.2 V).
* GENERATED FILE: written by scripts/gen_saltiq.tcl; edit the generator, not this file.
*
* Blocks: th_boot (bootstrapped T/H) -> VH -> tiq_bank (15 TIQ comparators, their taps from
* the rppd ladder) -> encoder (15 DFF, bubble correction, thermometer to binary) -> outdrv.
* The start-up search is trim_ctrl (rtl/trim_ctrl.sv) through d_cosim (trim_ctrl_cosim, a deck
* includes cells/trim_ctrl_cosim.inc). It gives the complements of its C1, C2 and F lines;
* one kit inverter per line on VDDA (the controller's output stage, next to the bank) drives
* each trim gate, so the gates' charge comes from and returns to on-chip supplies and the
* gates swing to VDDA, which the thresholds are trimmed at (second review, case 2). TRIM goes
* through kit buffers on VDDA, since it switches 30 mux gates.
* Supplies: VDDA feeds th_boot, the bank, the trim-line drivers and the decap; VDDD feeds the
* clock tree, encoder, outdrv and the controller. One VSS.
* Wire loads are estimates (plain C, marked) until the layout exists.
.subckt saltiq VIN VREFP VREFN CLK RST_N D0 D1 D2 D3 TRIM_DONE TRIM_FAIL VDDA VDDD VSS

* --- clock tree on VDDD
* CLK high (35 % of the period) tracks. The T/H clock is CLK AND CLK through an rppd-MIM delay,
* so the track starts >= 100 ps after the register edge at every corner while the sampling edge
* skips the delay. XCKR0 is a copy of XCKA with one input tied high, so the register's and the
* T/H's clock edges pass the same cells; CLK_REG clocks 15 + 4 DFFs and the controller's gate,
* and buf_8 keeps its edges near 50 ps.
XCKI  CKI     CLK     VDDD VSS sg13g2_buf_2
XCKR0 CKR     CKI     VDDD VDDD VSS sg13g2_and2_1
XCKR  CLK_REG CKR     VDDD VSS sg13g2_buf_8
XRCKD CKI     CKRC    VSS rppd w=0.5e-6 l=7e-6 b=0  $ ~4 kohm
XCCKD CKRC    VSS cap_cmim w=4u l=4u  $ ~25 fF: lead 118 ps at ff, 214 ps at ss
XCKA  CKA     CKI     CKRC VDDD VSS sg13g2_and2_1
XCKT  CLK_TH  CKA     VDDD VSS sg13g2_buf_4
XCKTB CLKB_TH CKA     VDDD VSS sg13g2_inv_4
CWCKR CLK_REG VSS 40f  $ wire load estimate: clock spine along 19 DFFs
CWCKT CLK_TH  VSS 15f  $ wire load estimate
CWCKB CLKB_TH VSS 15f  $ wire load estimate

* --- reset and outputs' hold: outdrv stays in reset until the search is done
XRB   RST_B   RST_N   VDDD VSS sg13g2_buf_2
XRO   RST_OUT RST_B   DONE_B VDDD VSS sg13g2_and2_1
XDB   DONE_B  DONE    VDDD VSS sg13g2_buf_1
XDO   TRIM_DONE DONE_B VDDD VSS sg13g2_buf_4
XFO   TRIM_FAIL FAIL   VDDD VSS sg13g2_buf_4

* --- controller clock, gated once done (ADC mode): lgcp_1 latches GATE while CLK is low
XGI   GATE    DONE_B  VDDD VSS sg13g2_inv_1
XGC   CLK_CTL CLK_REG GATE VDDD VSS sg13g2_lgcp_1

* --- analog core on VDDA
XTH   VIN VH CLK_TH CLKB_TH VDDA VSS th_boot
CWVH  VH VSS 60f  $ wire load estimate: VH line along 15 units
XLAD  VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS ladder
CWT1 TAP1 VSS 10f  $ wire load estimate
CWT2 TAP2 VSS 10f  $ wire load estimate
CWT3 TAP3 VSS 10f  $ wire load estimate
CWT4 TAP4 VSS 10f  $ wire load estimate
CWT5 TAP5 VSS 10f  $ wire load estimate
CWT6 TAP6 VSS 10f  $ wire load estimate
CWT7 TAP7 VSS 10f  $ wire load estimate
CWT8 TAP8 VSS 10f  $ wire load estimate
CWT9 TAP9 VSS 10f  $ wire load estimate
CWT10 TAP10 VSS 10f  $ wire load estimate
CWT11 TAP11 VSS 10f  $ wire load estimate
CWT12 TAP12 VSS 10f  $ wire load estimate
CWT13 TAP13 VSS 10f  $ wire load estimate
CWT14 TAP14 VSS 10f  $ wire load estimate
CWT15 TAP15 VSS 10f  $ wire load estimate
XBANK VH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TRIMA TRIMBA C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8 C1_9 C1_10 C1_11 C1_12 C1_13 C1_14 C1_15 C2_1 C2_2 C2_3 C2_4 C2_5 C2_6 C2_7 C2_8 C2_9 C2_10 C2_11 C2_12 C2_13 C2_14 C2_15 F1_0 F1_1 F1_2 F1_3 F1_4 F1_5 F2_0 F2_1 F2_2 F2_3 F2_4 F2_5 F3_0 F3_1 F3_2 F3_3 F3_4 F3_5 F4_0 F4_1 F4_2 F4_3 F4_4 F4_5 F5_0 F5_1 F5_2 F5_3 F5_4 F5_5 F6_0 F6_1 F6_2 F6_3 F6_4 F6_5 F7_0 F7_1 F7_2 F7_3 F7_4 F7_5 F8_0 F8_1 F8_2 F8_3 F8_4 F8_5 F9_0 F9_1 F9_2 F9_3 F9_4 F9_5 F10_0 F10_1 F10_2 F10_3 F10_4 F10_5 F11_0 F11_1 F11_2 F11_3 F11_4 F11_5 F12_0 F12_1 F12_2 F12_3 F12_4 F12_5 F13_0 F13_1 F13_2 F13_3 F13_4 F13_5 F14_0 F14_1 F14_2 F14_3 F14_4 F14_5 F15_0 F15_1 F15_2 F15_3 F15_4 F15_5 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDDA VSS tiq_bank
CWQ1 T1 VSS 5f  $ wire load estimate: unit to register
CWQ2 T2 VSS 5f  $ wire load estimate: unit to register
CWQ3 T3 VSS 5f  $ wire load estimate: unit to register
CWQ4 T4 VSS 5f  $ wire load estimate: unit to register
CWQ5 T5 VSS 5f  $ wire load estimate: unit to register
CWQ6 T6 VSS 5f  $ wire load estimate: unit to register
CWQ7 T7 VSS 5f  $ wire load estimate: unit to register
CWQ8 T8 VSS 5f  $ wire load estimate: unit to register
CWQ9 T9 VSS 5f  $ wire load estimate: unit to register
CWQ10 T10 VSS 5f  $ wire load estimate: unit to register
CWQ11 T11 VSS 5f  $ wire load estimate: unit to register
CWQ12 T12 VSS 5f  $ wire load estimate: unit to register
CWQ13 T13 VSS 5f  $ wire load estimate: unit to register
CWQ14 T14 VSS 5f  $ wire load estimate: unit to register
CWQ15 T15 VSS 5f  $ wire load estimate: unit to register

* --- encoder and output drivers on VDDD
XENC  T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK_REG RST_B Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD VSS encoder
XOUT  B0 B1 B2 B3 CLK_REG RST_OUT D0 D1 D2 D3 VDDD VSS outdrv

* --- start-up search: trim_ctrl through d_cosim (digital stand-in for the synthesised logic)
XCTL  CLK_CTL RST_B Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TRIM C1N_1 C1N_2 C1N_3 C1N_4 C1N_5 C1N_6 C1N_7 C1N_8 C1N_9 C1N_10 C1N_11 C1N_12 C1N_13 C1N_14 C1N_15 C2N_1 C2N_2 C2N_3 C2N_4 C2N_5 C2N_6 C2N_7 C2N_8 C2N_9 C2N_10 C2N_11 C2N_12 C2N_13 C2N_14 C2N_15 F1N_0 F1N_1 F1N_2 F1N_3 F1N_4 F1N_5 F2N_0 F2N_1 F2N_2 F2N_3 F2N_4 F2N_5 F3N_0 F3N_1 F3N_2 F3N_3 F3N_4 F3N_5 F4N_0 F4N_1 F4N_2 F4N_3 F4N_4 F4N_5 F5N_0 F5N_1 F5N_2 F5N_3 F5N_4 F5N_5 F6N_0 F6N_1 F6N_2 F6N_3 F6N_4 F6N_5 F7N_0 F7N_1 F7N_2 F7N_3 F7N_4 F7N_5 F8N_0 F8N_1 F8N_2 F8N_3 F8N_4 F8N_5 F9N_0 F9N_1 F9N_2 F9N_3 F9N_4 F9N_5 F10N_0 F10N_1 F10N_2 F10N_3 F10N_4 F10N_5 F11N_0 F11N_1 F11N_2 F11N_3 F11N_4 F11N_5 F12N_0 F12N_1 F12N_2 F12N_3 F12N_4 F12N_5 F13N_0 F13N_1 F13N_2 F13N_3 F13N_4 F13N_5 F14N_0 F14N_1 F14N_2 F14N_3 F14N_4 F14N_5 F15N_0 F15N_1 F15N_2 F15N_3 F15N_4 F15N_5 DONE FAIL trim_ctrl_cosim

* --- trim-line drivers on VDDA: the mux gates swing rail to rail on the bank's own supply;
* one inv_1 per static coarse and fine line (the controller's output stage)
XBTR  TRIMA  TRIM  VDDA VSS sg13g2_buf_2
XBTRB TRIMBA TRIMA VDDA VSS sg13g2_inv_2
XIC1_1 C1_1 C1N_1 VDDA VSS sg13g2_inv_1
XIC2_1 C2_1 C2N_1 VDDA VSS sg13g2_inv_1
XIF1_0 F1_0 F1N_0 VDDA VSS sg13g2_inv_1
XIF1_1 F1_1 F1N_1 VDDA VSS sg13g2_inv_1
XIF1_2 F1_2 F1N_2 VDDA VSS sg13g2_inv_1
XIF1_3 F1_3 F1N_3 VDDA VSS sg13g2_inv_1
XIF1_4 F1_4 F1N_4 VDDA VSS sg13g2_inv_1
XIF1_5 F1_5 F1N_5 VDDA VSS sg13g2_inv_1
XIC1_2 C1_2 C1N_2 VDDA VSS sg13g2_inv_1
XIC2_2 C2_2 C2N_2 VDDA VSS sg13g2_inv_1
XIF2_0 F2_0 F2N_0 VDDA VSS sg13g2_inv_1
XIF2_1 F2_1 F2N_1 VDDA VSS sg13g2_inv_1
XIF2_2 F2_2 F2N_2 VDDA VSS sg13g2_inv_1
XIF2_3 F2_3 F2N_3 VDDA VSS sg13g2_inv_1
XIF2_4 F2_4 F2N_4 VDDA VSS sg13g2_inv_1
XIF2_5 F2_5 F2N_5 VDDA VSS sg13g2_inv_1
XIC1_3 C1_3 C1N_3 VDDA VSS sg13g2_inv_1
XIC2_3 C2_3 C2N_3 VDDA VSS sg13g2_inv_1
XIF3_0 F3_0 F3N_0 VDDA VSS sg13g2_inv_1
XIF3_1 F3_1 F3N_1 VDDA VSS sg13g2_inv_1
XIF3_2 F3_2 F3N_2 VDDA VSS sg13g2_inv_1
XIF3_3 F3_3 F3N_3 VDDA VSS sg13g2_inv_1
XIF3_4 F3_4 F3N_4 VDDA VSS sg13g2_inv_1
XIF3_5 F3_5 F3N_5 VDDA VSS sg13g2_inv_1
XIC1_4 C1_4 C1N_4 VDDA VSS sg13g2_inv_1
XIC2_4 C2_4 C2N_4 VDDA VSS sg13g2_inv_1
XIF4_0 F4_0 F4N_0 VDDA VSS sg13g2_inv_1
XIF4_1 F4_1 F4N_1 VDDA VSS sg13g2_inv_1
XIF4_2 F4_2 F4N_2 VDDA VSS sg13g2_inv_1
XIF4_3 F4_3 F4N_3 VDDA VSS sg13g2_inv_1
XIF4_4 F4_4 F4N_4 VDDA VSS sg13g2_inv_1
XIF4_5 F4_5 F4N_5 VDDA VSS sg13g2_inv_1
XIC1_5 C1_5 C1N_5 VDDA VSS sg13g2_inv_1
XIC2_5 C2_5 C2N_5 VDDA VSS sg13g2_inv_1
XIF5_0 F5_0 F5N_0 VDDA VSS sg13g2_inv_1
XIF5_1 F5_1 F5N_1 VDDA VSS sg13g2_inv_1
XIF5_2 F5_2 F5N_2 VDDA VSS sg13g2_inv_1
XIF5_3 F5_3 F5N_3 VDDA VSS sg13g2_inv_1
XIF5_4 F5_4 F5N_4 VDDA VSS sg13g2_inv_1
XIF5_5 F5_5 F5N_5 VDDA VSS sg13g2_inv_1
XIC1_6 C1_6 C1N_6 VDDA VSS sg13g2_inv_1
XIC2_6 C2_6 C2N_6 VDDA VSS sg13g2_inv_1
XIF6_0 F6_0 F6N_0 VDDA VSS sg13g2_inv_1
XIF6_1 F6_1 F6N_1 VDDA VSS sg13g2_inv_1
XIF6_2 F6_2 F6N_2 VDDA VSS sg13g2_inv_1
XIF6_3 F6_3 F6N_3 VDDA VSS sg13g2_inv_1
XIF6_4 F6_4 F6N_4 VDDA VSS sg13g2_inv_1
XIF6_5 F6_5 F6N_5 VDDA VSS sg13g2_inv_1
XIC1_7 C1_7 C1N_7 VDDA VSS sg13g2_inv_1
XIC2_7 C2_7 C2N_7 VDDA VSS sg13g2_inv_1
XIF7_0 F7_0 F7N_0 VDDA VSS sg13g2_inv_1
XIF7_1 F7_1 F7N_1 VDDA VSS sg13g2_inv_1
XIF7_2 F7_2 F7N_2 VDDA VSS sg13g2_inv_1
XIF7_3 F7_3 F7N_3 VDDA VSS sg13g2_inv_1
XIF7_4 F7_4 F7N_4 VDDA VSS sg13g2_inv_1
XIF7_5 F7_5 F7N_5 VDDA VSS sg13g2_inv_1
XIC1_8 C1_8 C1N_8 VDDA VSS sg13g2_inv_1
XIC2_8 C2_8 C2N_8 VDDA VSS sg13g2_inv_1
XIF8_0 F8_0 F8N_0 VDDA VSS sg13g2_inv_1
XIF8_1 F8_1 F8N_1 VDDA VSS sg13g2_inv_1
XIF8_2 F8_2 F8N_2 VDDA VSS sg13g2_inv_1
XIF8_3 F8_3 F8N_3 VDDA VSS sg13g2_inv_1
XIF8_4 F8_4 F8N_4 VDDA VSS sg13g2_inv_1
XIF8_5 F8_5 F8N_5 VDDA VSS sg13g2_inv_1
XIC1_9 C1_9 C1N_9 VDDA VSS sg13g2_inv_1
XIC2_9 C2_9 C2N_9 VDDA VSS sg13g2_inv_1
XIF9_0 F9_0 F9N_0 VDDA VSS sg13g2_inv_1
XIF9_1 F9_1 F9N_1 VDDA VSS sg13g2_inv_1
XIF9_2 F9_2 F9N_2 VDDA VSS sg13g2_inv_1
XIF9_3 F9_3 F9N_3 VDDA VSS sg13g2_inv_1
XIF9_4 F9_4 F9N_4 VDDA VSS sg13g2_inv_1
XIF9_5 F9_5 F9N_5 VDDA VSS sg13g2_inv_1
XIC1_10 C1_10 C1N_10 VDDA VSS sg13g2_inv_1
XIC2_10 C2_10 C2N_10 VDDA VSS sg13g2_inv_1
XIF10_0 F10_0 F10N_0 VDDA VSS sg13g2_inv_1
XIF10_1 F10_1 F10N_1 VDDA VSS sg13g2_inv_1
XIF10_2 F10_2 F10N_2 VDDA VSS sg13g2_inv_1
XIF10_3 F10_3 F10N_3 VDDA VSS sg13g2_inv_1
XIF10_4 F10_4 F10N_4 VDDA VSS sg13g2_inv_1
XIF10_5 F10_5 F10N_5 VDDA VSS sg13g2_inv_1
XIC1_11 C1_11 C1N_11 VDDA VSS sg13g2_inv_1
XIC2_11 C2_11 C2N_11 VDDA VSS sg13g2_inv_1
XIF11_0 F11_0 F11N_0 VDDA VSS sg13g2_inv_1
XIF11_1 F11_1 F11N_1 VDDA VSS sg13g2_inv_1
XIF11_2 F11_2 F11N_2 VDDA VSS sg13g2_inv_1
XIF11_3 F11_3 F11N_3 VDDA VSS sg13g2_inv_1
XIF11_4 F11_4 F11N_4 VDDA VSS sg13g2_inv_1
XIF11_5 F11_5 F11N_5 VDDA VSS sg13g2_inv_1
XIC1_12 C1_12 C1N_12 VDDA VSS sg13g2_inv_1
XIC2_12 C2_12 C2N_12 VDDA VSS sg13g2_inv_1
XIF12_0 F12_0 F12N_0 VDDA VSS sg13g2_inv_1
XIF12_1 F12_1 F12N_1 VDDA VSS sg13g2_inv_1
XIF12_2 F12_2 F12N_2 VDDA VSS sg13g2_inv_1
XIF12_3 F12_3 F12N_3 VDDA VSS sg13g2_inv_1
XIF12_4 F12_4 F12N_4 VDDA VSS sg13g2_inv_1
XIF12_5 F12_5 F12N_5 VDDA VSS sg13g2_inv_1
XIC1_13 C1_13 C1N_13 VDDA VSS sg13g2_inv_1
XIC2_13 C2_13 C2N_13 VDDA VSS sg13g2_inv_1
XIF13_0 F13_0 F13N_0 VDDA VSS sg13g2_inv_1
XIF13_1 F13_1 F13N_1 VDDA VSS sg13g2_inv_1
XIF13_2 F13_2 F13N_2 VDDA VSS sg13g2_inv_1
XIF13_3 F13_3 F13N_3 VDDA VSS sg13g2_inv_1
XIF13_4 F13_4 F13N_4 VDDA VSS sg13g2_inv_1
XIF13_5 F13_5 F13N_5 VDDA VSS sg13g2_inv_1
XIC1_14 C1_14 C1N_14 VDDA VSS sg13g2_inv_1
XIC2_14 C2_14 C2N_14 VDDA VSS sg13g2_inv_1
XIF14_0 F14_0 F14N_0 VDDA VSS sg13g2_inv_1
XIF14_1 F14_1 F14N_1 VDDA VSS sg13g2_inv_1
XIF14_2 F14_2 F14N_2 VDDA VSS sg13g2_inv_1
XIF14_3 F14_3 F14N_3 VDDA VSS sg13g2_inv_1
XIF14_4 F14_4 F14N_4 VDDA VSS sg13g2_inv_1
XIF14_5 F14_5 F14N_5 VDDA VSS sg13g2_inv_1
XIC1_15 C1_15 C1N_15 VDDA VSS sg13g2_inv_1
XIC2_15 C2_15 C2N_15 VDDA VSS sg13g2_inv_1
XIF15_0 F15_0 F15N_0 VDDA VSS sg13g2_inv_1
XIF15_1 F15_1 F15N_1 VDDA VSS sg13g2_inv_1
XIF15_2 F15_2 F15N_2 VDDA VSS sg13g2_inv_1
XIF15_3 F15_3 F15N_3 VDDA VSS sg13g2_inv_1
XIF15_4 F15_4 F15N_4 VDDA VSS sg13g2_inv_1
XIF15_5 F15_5 F15N_5 VDDA VSS sg13g2_inv_1

* --- decoupling: 40 pF MIM on VDDA (16 x 41 um x 41 um, 2.5 pF each), 5 pF on VDDD so the
* clock tree's edges don't ring on the bench's supply inductance. VDDA's is sized for ripple: the
* TIQ thresholds follow VDDA - VSS, and with 10 pF the clock's 2nd and 3rd harmonics held
* +/-13 mV on it, which moved the start-up search's reads by up to 10 mV (design notes, item 90)
XCDA1 VDDA VSS cap_cmim w=41u l=41u
XCDA2 VDDA VSS cap_cmim w=41u l=41u
XCDA3 VDDA VSS cap_cmim w=41u l=41u
XCDA4 VDDA VSS cap_cmim w=41u l=41u
XCDA5 VDDA VSS cap_cmim w=41u l=41u
XCDA6 VDDA VSS cap_cmim w=41u l=41u
XCDA7 VDDA VSS cap_cmim w=41u l=41u
XCDA8 VDDA VSS cap_cmim w=41u l=41u
XCDA9 VDDA VSS cap_cmim w=41u l=41u
XCDA10 VDDA VSS cap_cmim w=41u l=41u
XCDA11 VDDA VSS cap_cmim w=41u l=41u
XCDA12 VDDA VSS cap_cmim w=41u l=41u
XCDA13 VDDA VSS cap_cmim w=41u l=41u
XCDA14 VDDA VSS cap_cmim w=41u l=41u
XCDA15 VDDA VSS cap_cmim w=41u l=41u
XCDA16 VDDA VSS cap_cmim w=41u l=41u
XCDD1 VDDD VSS cap_cmim w=41u l=41u
XCDD2 VDDD VSS cap_cmim w=41u l=41u
* --- damping: the decaps and the bond wires (1 nH on each of VDDA, VDDD and VSS, 0.5 ohm) form
* tanks that the 250 MHz clock's harmonics excite; undamped they ring from edge to edge (Q ~ 14).
* A series R-C branch of the decap's capacitance per supply, R ~ sqrt(L/C) with L the supply's
* and VSS's wires: 40 pF behind ~6 ohm on VDDA (rppd w = 40 um, l = 0.7 um), 5 pF behind 25 ohm
* on VDDD (w = 10 um; design notes, item 18).
XRDA VDDA DMPA VSS rppd w=40e-6 l=0.7e-6 b=0
XCXA1 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA2 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA3 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA4 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA5 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA6 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA7 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA8 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA9 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA10 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA11 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA12 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA13 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA14 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA15 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XCXA16 DMPA VSS cap_cmim w=41u l=41u  $ VDDA damper: 40 pF behind 6 ohm
XRDD VDDD DMPD VSS rppd w=10e-6 l=0.7e-6 b=0
XCXD1 DMPD VSS cap_cmim w=41u l=41u  $ VDDD damper: 5 pF behind 25 ohm
XCXD2 DMPD VSS cap_cmim w=41u l=41u  $ VDDD damper: 5 pF behind 25 ohm
.ends saltiq
