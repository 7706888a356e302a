* encoder - thermometer register, bubble correction and thermometer-to-binary encoder
* Kit standard cells only (sg13g2_stdcell), on VDDD.
* 1. Register: 15 sg13g2_dfrbpq_1 take T1..T15 on CLK rising, cleared by RST_N low. Their
*    outputs Q1..Q15 (before bubble correction) are ports: the trim controller reads them, so a
*    neighbour's correction can't move a unit's own freeze point.
* 2. Bubble correction: Ck = MAJ(Q(k-1), Qk, Q(k+1)) with Q0 = 1 and Q16 = 0. No majority cell
*    in the kit: MAJ(a,b,c) = NAND2(NAND2(a,b), O21AI(a,b,c)) = ab + c(a+b), two levels, three
*    cells. At the ends C1 = OR2(Q1,Q2) and C15 = AND2(Q14,Q15). A lone bubble is removed; what
*    is left is within 1 LSB of either neighbouring code.
* 3. Thermometer to binary as a binary search of mux2 cells: B3 = C8,
*    B2 = C8 ? C12 : C4, B1 = C8 ? (C12 ? C14 : C10) : (C4 ? C6 : C2), B0 likewise down to the
*    odd bits. A residual bubble then costs at most the step at that level's select, not a
*    spurious MSB as in an OR-of-one-hot ROM.
* Critical path: CLK -> Q (dfrbpq) -> o21ai -> nand2 (C2) -> 3 mux2 levels -> B0.
* Each Qk drives its own DFF's load of up to three majority gates (6 inputs, ~15 fF) plus the
* controller's line; dfrbpq_1 is enough, the top buffers the line to the controller.
.subckt encoder T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK RST_N
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD VSS

* --- thermometer register (Q CLK D RESET_B VDD VSS)
XFF1 Q1 CLK T1 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF2 Q2 CLK T2 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF3 Q3 CLK T3 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF4 Q4 CLK T4 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF5 Q5 CLK T5 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF6 Q6 CLK T6 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF7 Q7 CLK T7 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF8 Q8 CLK T8 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF9 Q9 CLK T9 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF10 Q10 CLK T10 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF11 Q11 CLK T11 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF12 Q12 CLK T12 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF13 Q13 CLK T13 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF14 Q14 CLK T14 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF15 Q15 CLK T15 RST_N VDDD VSS sg13g2_dfrbpq_1
* wire load estimate: each Q net runs to three majority gates and out to the controller
CWQ1 Q1 VSS 3f
CWQ2 Q2 VSS 3f
CWQ3 Q3 VSS 3f
CWQ4 Q4 VSS 3f
CWQ5 Q5 VSS 3f
CWQ6 Q6 VSS 3f
CWQ7 Q7 VSS 3f
CWQ8 Q8 VSS 3f
CWQ9 Q9 VSS 3f
CWQ10 Q10 VSS 3f
CWQ11 Q11 VSS 3f
CWQ12 Q12 VSS 3f
CWQ13 Q13 VSS 3f
CWQ14 Q14 VSS 3f
CWQ15 Q15 VSS 3f

* --- bubble correction, Ck = MAJ(Q(k-1), Qk, Q(k+1)); ends with Q0 = 1, Q16 = 0
XC1 C1 Q1 Q2 VDDD VSS sg13g2_or2_1
XMX2 XN2 Q1 Q3 VDDD VSS sg13g2_nand2_1
XMO2 XO2 Q1 Q3 Q2 VDDD VSS sg13g2_o21ai_1
XMY2 C2 XN2 XO2 VDDD VSS sg13g2_nand2_1
XMX3 XN3 Q2 Q4 VDDD VSS sg13g2_nand2_1
XMO3 XO3 Q2 Q4 Q3 VDDD VSS sg13g2_o21ai_1
XMY3 C3 XN3 XO3 VDDD VSS sg13g2_nand2_1
XMX4 XN4 Q3 Q5 VDDD VSS sg13g2_nand2_1
XMO4 XO4 Q3 Q5 Q4 VDDD VSS sg13g2_o21ai_1
XMY4 C4 XN4 XO4 VDDD VSS sg13g2_nand2_1
XMX5 XN5 Q4 Q6 VDDD VSS sg13g2_nand2_1
XMO5 XO5 Q4 Q6 Q5 VDDD VSS sg13g2_o21ai_1
XMY5 C5 XN5 XO5 VDDD VSS sg13g2_nand2_1
XMX6 XN6 Q5 Q7 VDDD VSS sg13g2_nand2_1
XMO6 XO6 Q5 Q7 Q6 VDDD VSS sg13g2_o21ai_1
XMY6 C6 XN6 XO6 VDDD VSS sg13g2_nand2_1
XMX7 XN7 Q6 Q8 VDDD VSS sg13g2_nand2_1
XMO7 XO7 Q6 Q8 Q7 VDDD VSS sg13g2_o21ai_1
XMY7 C7 XN7 XO7 VDDD VSS sg13g2_nand2_1
XMX8 XN8 Q7 Q9 VDDD VSS sg13g2_nand2_1
XMO8 XO8 Q7 Q9 Q8 VDDD VSS sg13g2_o21ai_1
XMY8 B3 XN8 XO8 VDDD VSS sg13g2_nand2_1
XMX9 XN9 Q8 Q10 VDDD VSS sg13g2_nand2_1
XMO9 XO9 Q8 Q10 Q9 VDDD VSS sg13g2_o21ai_1
XMY9 C9 XN9 XO9 VDDD VSS sg13g2_nand2_1
XMX10 XN10 Q9 Q11 VDDD VSS sg13g2_nand2_1
XMO10 XO10 Q9 Q11 Q10 VDDD VSS sg13g2_o21ai_1
XMY10 C10 XN10 XO10 VDDD VSS sg13g2_nand2_1
XMX11 XN11 Q10 Q12 VDDD VSS sg13g2_nand2_1
XMO11 XO11 Q10 Q12 Q11 VDDD VSS sg13g2_o21ai_1
XMY11 C11 XN11 XO11 VDDD VSS sg13g2_nand2_1
XMX12 XN12 Q11 Q13 VDDD VSS sg13g2_nand2_1
XMO12 XO12 Q11 Q13 Q12 VDDD VSS sg13g2_o21ai_1
XMY12 C12 XN12 XO12 VDDD VSS sg13g2_nand2_1
XMX13 XN13 Q12 Q14 VDDD VSS sg13g2_nand2_1
XMO13 XO13 Q12 Q14 Q13 VDDD VSS sg13g2_o21ai_1
XMY13 C13 XN13 XO13 VDDD VSS sg13g2_nand2_1
XMX14 XN14 Q13 Q15 VDDD VSS sg13g2_nand2_1
XMO14 XO14 Q13 Q15 Q14 VDDD VSS sg13g2_o21ai_1
XMY14 C14 XN14 XO14 VDDD VSS sg13g2_nand2_1
XC15 C15 Q14 Q15 VDDD VSS sg13g2_and2_1
* C8 is B3 itself: it also selects the top mux of B2, B1 and B0 (three select loads)

* --- thermometer to binary, mux2: X A0 A1 S (X = S ? A1 : A0)
XB2   B2  C4  C12 B3  VDDD VSS sg13g2_mux2_1
XB1L  M1L C2  C6  C4  VDDD VSS sg13g2_mux2_1
XB1H  M1H C10 C14 C12 VDDD VSS sg13g2_mux2_1
XB1   B1  M1L M1H B3  VDDD VSS sg13g2_mux2_1
XB0A  M0A C1  C3  C2  VDDD VSS sg13g2_mux2_1
XB0B  M0B C5  C7  C6  VDDD VSS sg13g2_mux2_1
XB0C  M0C C9  C11 C10 VDDD VSS sg13g2_mux2_1
XB0D  M0D C13 C15 C14 VDDD VSS sg13g2_mux2_1
XB0L  M0L M0A M0B C4  VDDD VSS sg13g2_mux2_1
XB0H  M0H M0C M0D C12 VDDD VSS sg13g2_mux2_1
XB0   B0  M0L M0H B3  VDDD VSS sg13g2_mux2_1
.ends encoder
