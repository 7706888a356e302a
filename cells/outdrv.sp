* outdrv - registered output drivers for D0..D3
* Kit standard cells on VDDD. Four sg13g2_dfrbpq_1 take the encoder's B0..B3 on CLK rising,
* one clock after the encoder's register (B is valid <= 2.5 ns after that edge at the slow
* corner, inside the 4 ns period), so D holds a code on the next CLK rising edge after B
* settles. RST_N is held low by the top (AND of RST_N and TRIM_DONE) until the search is done,
* so D reads 0 during the search.
* Drivers: sg13g2_buf_4 per bit for 50 fF of pad-side load; the dfrbpq_1 then sees one buf_4
* input (~5 fF) only, and the buffer's output slews in ~0.1 ns into 50 fF at tt.
.subckt outdrv B0 B1 B2 B3 CLK RST_N D0 D1 D2 D3 VDDD VSS
* --- output register (Q CLK D RESET_B VDD VSS)
XFF0 QD0 CLK B0 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF1 QD1 CLK B1 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF2 QD2 CLK B2 RST_N VDDD VSS sg13g2_dfrbpq_1
XFF3 QD3 CLK B3 RST_N VDDD VSS sg13g2_dfrbpq_1
* --- drivers, 50 fF each (X A VDD VSS)
XDRV0 D0 QD0 VDDD VSS sg13g2_buf_4
XDRV1 D1 QD1 VDDD VSS sg13g2_buf_4
XDRV2 D2 QD2 VDDD VSS sg13g2_buf_4
XDRV3 D3 QD3 VDDD VSS sg13g2_buf_4
.ends outdrv
