// trim_ctrl_cosim - flat-port wrapper of trim_ctrl for ngspice's d_cosim (Icarus, ivlng).
// d_cosim maps one input vector and one output vector onto the module's ports in declaration
// order, bit by bit; scalar ports keep that order unambiguous:
//   inputs  q1..q15 rst_n clk
//   outputs trim c1_1..c1_15 c2_1..c2_15 f1_0..f1_5 .. f15_0..f15_5 done fail
// (fk_b = unit k's FINE bit b). The timescale is required by d_cosim.

`timescale 1ns/1ps

module trim_ctrl_cosim (
    input  wire q1,
    input  wire q2,
    input  wire q3,
    input  wire q4,
    input  wire q5,
    input  wire q6,
    input  wire q7,
    input  wire q8,
    input  wire q9,
    input  wire q10,
    input  wire q11,
    input  wire q12,
    input  wire q13,
    input  wire q14,
    input  wire q15,
    input  wire rst_n,
    input  wire clk,
    output wire trim,
    output wire c1_1,
    output wire c1_2,
    output wire c1_3,
    output wire c1_4,
    output wire c1_5,
    output wire c1_6,
    output wire c1_7,
    output wire c1_8,
    output wire c1_9,
    output wire c1_10,
    output wire c1_11,
    output wire c1_12,
    output wire c1_13,
    output wire c1_14,
    output wire c1_15,
    output wire c2_1,
    output wire c2_2,
    output wire c2_3,
    output wire c2_4,
    output wire c2_5,
    output wire c2_6,
    output wire c2_7,
    output wire c2_8,
    output wire c2_9,
    output wire c2_10,
    output wire c2_11,
    output wire c2_12,
    output wire c2_13,
    output wire c2_14,
    output wire c2_15,
    output wire f1_0,
    output wire f1_1,
    output wire f1_2,
    output wire f1_3,
    output wire f1_4,
    output wire f1_5,
    output wire f2_0,
    output wire f2_1,
    output wire f2_2,
    output wire f2_3,
    output wire f2_4,
    output wire f2_5,
    output wire f3_0,
    output wire f3_1,
    output wire f3_2,
    output wire f3_3,
    output wire f3_4,
    output wire f3_5,
    output wire f4_0,
    output wire f4_1,
    output wire f4_2,
    output wire f4_3,
    output wire f4_4,
    output wire f4_5,
    output wire f5_0,
    output wire f5_1,
    output wire f5_2,
    output wire f5_3,
    output wire f5_4,
    output wire f5_5,
    output wire f6_0,
    output wire f6_1,
    output wire f6_2,
    output wire f6_3,
    output wire f6_4,
    output wire f6_5,
    output wire f7_0,
    output wire f7_1,
    output wire f7_2,
    output wire f7_3,
    output wire f7_4,
    output wire f7_5,
    output wire f8_0,
    output wire f8_1,
    output wire f8_2,
    output wire f8_3,
    output wire f8_4,
    output wire f8_5,
    output wire f9_0,
    output wire f9_1,
    output wire f9_2,
    output wire f9_3,
    output wire f9_4,
    output wire f9_5,
    output wire f10_0,
    output wire f10_1,
    output wire f10_2,
    output wire f10_3,
    output wire f10_4,
    output wire f10_5,
    output wire f11_0,
    output wire f11_1,
    output wire f11_2,
    output wire f11_3,
    output wire f11_4,
    output wire f11_5,
    output wire f12_0,
    output wire f12_1,
    output wire f12_2,
    output wire f12_3,
    output wire f12_4,
    output wire f12_5,
    output wire f13_0,
    output wire f13_1,
    output wire f13_2,
    output wire f13_3,
    output wire f13_4,
    output wire f13_5,
    output wire f14_0,
    output wire f14_1,
    output wire f14_2,
    output wire f14_3,
    output wire f14_4,
    output wire f14_5,
    output wire f15_0,
    output wire f15_1,
    output wire f15_2,
    output wire f15_3,
    output wire f15_4,
    output wire f15_5,
    output wire done,
    output wire fail
);
    wire [14:0] q = {q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4, q3, q2, q1};
    wire [14:0] c1, c2;
    wire [89:0] fine;

    trim_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .q(q), .trim(trim), .c1(c1), .c2(c2),
                      .fine(fine), .done(done), .fail(fail));

    assign c1_1 = c1[0];
    assign c1_2 = c1[1];
    assign c1_3 = c1[2];
    assign c1_4 = c1[3];
    assign c1_5 = c1[4];
    assign c1_6 = c1[5];
    assign c1_7 = c1[6];
    assign c1_8 = c1[7];
    assign c1_9 = c1[8];
    assign c1_10 = c1[9];
    assign c1_11 = c1[10];
    assign c1_12 = c1[11];
    assign c1_13 = c1[12];
    assign c1_14 = c1[13];
    assign c1_15 = c1[14];
    assign c2_1 = c2[0];
    assign c2_2 = c2[1];
    assign c2_3 = c2[2];
    assign c2_4 = c2[3];
    assign c2_5 = c2[4];
    assign c2_6 = c2[5];
    assign c2_7 = c2[6];
    assign c2_8 = c2[7];
    assign c2_9 = c2[8];
    assign c2_10 = c2[9];
    assign c2_11 = c2[10];
    assign c2_12 = c2[11];
    assign c2_13 = c2[12];
    assign c2_14 = c2[13];
    assign c2_15 = c2[14];
    assign f1_0 = fine[0]; assign f1_1 = fine[1]; assign f1_2 = fine[2]; assign f1_3 = fine[3]; assign f1_4 = fine[4]; assign f1_5 = fine[5];
    assign f2_0 = fine[6]; assign f2_1 = fine[7]; assign f2_2 = fine[8]; assign f2_3 = fine[9]; assign f2_4 = fine[10]; assign f2_5 = fine[11];
    assign f3_0 = fine[12]; assign f3_1 = fine[13]; assign f3_2 = fine[14]; assign f3_3 = fine[15]; assign f3_4 = fine[16]; assign f3_5 = fine[17];
    assign f4_0 = fine[18]; assign f4_1 = fine[19]; assign f4_2 = fine[20]; assign f4_3 = fine[21]; assign f4_4 = fine[22]; assign f4_5 = fine[23];
    assign f5_0 = fine[24]; assign f5_1 = fine[25]; assign f5_2 = fine[26]; assign f5_3 = fine[27]; assign f5_4 = fine[28]; assign f5_5 = fine[29];
    assign f6_0 = fine[30]; assign f6_1 = fine[31]; assign f6_2 = fine[32]; assign f6_3 = fine[33]; assign f6_4 = fine[34]; assign f6_5 = fine[35];
    assign f7_0 = fine[36]; assign f7_1 = fine[37]; assign f7_2 = fine[38]; assign f7_3 = fine[39]; assign f7_4 = fine[40]; assign f7_5 = fine[41];
    assign f8_0 = fine[42]; assign f8_1 = fine[43]; assign f8_2 = fine[44]; assign f8_3 = fine[45]; assign f8_4 = fine[46]; assign f8_5 = fine[47];
    assign f9_0 = fine[48]; assign f9_1 = fine[49]; assign f9_2 = fine[50]; assign f9_3 = fine[51]; assign f9_4 = fine[52]; assign f9_5 = fine[53];
    assign f10_0 = fine[54]; assign f10_1 = fine[55]; assign f10_2 = fine[56]; assign f10_3 = fine[57]; assign f10_4 = fine[58]; assign f10_5 = fine[59];
    assign f11_0 = fine[60]; assign f11_1 = fine[61]; assign f11_2 = fine[62]; assign f11_3 = fine[63]; assign f11_4 = fine[64]; assign f11_5 = fine[65];
    assign f12_0 = fine[66]; assign f12_1 = fine[67]; assign f12_2 = fine[68]; assign f12_3 = fine[69]; assign f12_4 = fine[70]; assign f12_5 = fine[71];
    assign f13_0 = fine[72]; assign f13_1 = fine[73]; assign f13_2 = fine[74]; assign f13_3 = fine[75]; assign f13_4 = fine[76]; assign f13_5 = fine[77];
    assign f14_0 = fine[78]; assign f14_1 = fine[79]; assign f14_2 = fine[80]; assign f14_3 = fine[81]; assign f14_4 = fine[82]; assign f14_5 = fine[83];
    assign f15_0 = fine[84]; assign f15_1 = fine[85]; assign f15_2 = fine[86]; assign f15_3 = fine[87]; assign f15_4 = fine[88]; assign f15_5 = fine[89];
endmodule
