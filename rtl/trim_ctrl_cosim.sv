// trim_ctrl_cosim - flat-port wrapper of trim_ctrl for ngspice's d_cosim (Icarus, ivlng).
// d_cosim maps one input vector and one output vector onto the module's ports in declaration
// order, bit by bit; scalar ports keep that order unambiguous:
//   inputs  q1..q15 rst_n clk
//   outputs trim c1n_1..c1n_15 c2n_1..c2n_15 f1n_0..f1n_5 .. f15n_0..f15n_5 done fail
// (fkn_b = unit k's FINE bit b). c1n, c2n and f are the complements of the controller's lines:
// in the top each drives a kit inverter on VDDA, which stands for the controller's output
// stage and gives the bank's trim gates a local driver (cells/saltiq.sp). The timescale is
// required by d_cosim.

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
    output wire c1n_1,
    output wire c1n_2,
    output wire c1n_3,
    output wire c1n_4,
    output wire c1n_5,
    output wire c1n_6,
    output wire c1n_7,
    output wire c1n_8,
    output wire c1n_9,
    output wire c1n_10,
    output wire c1n_11,
    output wire c1n_12,
    output wire c1n_13,
    output wire c1n_14,
    output wire c1n_15,
    output wire c2n_1,
    output wire c2n_2,
    output wire c2n_3,
    output wire c2n_4,
    output wire c2n_5,
    output wire c2n_6,
    output wire c2n_7,
    output wire c2n_8,
    output wire c2n_9,
    output wire c2n_10,
    output wire c2n_11,
    output wire c2n_12,
    output wire c2n_13,
    output wire c2n_14,
    output wire c2n_15,
    output wire f1n_0,
    output wire f1n_1,
    output wire f1n_2,
    output wire f1n_3,
    output wire f1n_4,
    output wire f1n_5,
    output wire f2n_0,
    output wire f2n_1,
    output wire f2n_2,
    output wire f2n_3,
    output wire f2n_4,
    output wire f2n_5,
    output wire f3n_0,
    output wire f3n_1,
    output wire f3n_2,
    output wire f3n_3,
    output wire f3n_4,
    output wire f3n_5,
    output wire f4n_0,
    output wire f4n_1,
    output wire f4n_2,
    output wire f4n_3,
    output wire f4n_4,
    output wire f4n_5,
    output wire f5n_0,
    output wire f5n_1,
    output wire f5n_2,
    output wire f5n_3,
    output wire f5n_4,
    output wire f5n_5,
    output wire f6n_0,
    output wire f6n_1,
    output wire f6n_2,
    output wire f6n_3,
    output wire f6n_4,
    output wire f6n_5,
    output wire f7n_0,
    output wire f7n_1,
    output wire f7n_2,
    output wire f7n_3,
    output wire f7n_4,
    output wire f7n_5,
    output wire f8n_0,
    output wire f8n_1,
    output wire f8n_2,
    output wire f8n_3,
    output wire f8n_4,
    output wire f8n_5,
    output wire f9n_0,
    output wire f9n_1,
    output wire f9n_2,
    output wire f9n_3,
    output wire f9n_4,
    output wire f9n_5,
    output wire f10n_0,
    output wire f10n_1,
    output wire f10n_2,
    output wire f10n_3,
    output wire f10n_4,
    output wire f10n_5,
    output wire f11n_0,
    output wire f11n_1,
    output wire f11n_2,
    output wire f11n_3,
    output wire f11n_4,
    output wire f11n_5,
    output wire f12n_0,
    output wire f12n_1,
    output wire f12n_2,
    output wire f12n_3,
    output wire f12n_4,
    output wire f12n_5,
    output wire f13n_0,
    output wire f13n_1,
    output wire f13n_2,
    output wire f13n_3,
    output wire f13n_4,
    output wire f13n_5,
    output wire f14n_0,
    output wire f14n_1,
    output wire f14n_2,
    output wire f14n_3,
    output wire f14n_4,
    output wire f14n_5,
    output wire f15n_0,
    output wire f15n_1,
    output wire f15n_2,
    output wire f15n_3,
    output wire f15n_4,
    output wire f15n_5,
    output wire done,
    output wire fail
);
    wire [14:0] q = {q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4, q3, q2, q1};
    wire [14:0] c1, c2;
    wire [89:0] fine;

    trim_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .q(q), .trim(trim), .c1(c1), .c2(c2),
                      .fine(fine), .done(done), .fail(fail));

    assign c1n_1 = ~c1[0];
    assign c1n_2 = ~c1[1];
    assign c1n_3 = ~c1[2];
    assign c1n_4 = ~c1[3];
    assign c1n_5 = ~c1[4];
    assign c1n_6 = ~c1[5];
    assign c1n_7 = ~c1[6];
    assign c1n_8 = ~c1[7];
    assign c1n_9 = ~c1[8];
    assign c1n_10 = ~c1[9];
    assign c1n_11 = ~c1[10];
    assign c1n_12 = ~c1[11];
    assign c1n_13 = ~c1[12];
    assign c1n_14 = ~c1[13];
    assign c1n_15 = ~c1[14];
    assign c2n_1 = ~c2[0];
    assign c2n_2 = ~c2[1];
    assign c2n_3 = ~c2[2];
    assign c2n_4 = ~c2[3];
    assign c2n_5 = ~c2[4];
    assign c2n_6 = ~c2[5];
    assign c2n_7 = ~c2[6];
    assign c2n_8 = ~c2[7];
    assign c2n_9 = ~c2[8];
    assign c2n_10 = ~c2[9];
    assign c2n_11 = ~c2[10];
    assign c2n_12 = ~c2[11];
    assign c2n_13 = ~c2[12];
    assign c2n_14 = ~c2[13];
    assign c2n_15 = ~c2[14];
    assign f1n_0 = ~fine[0]; assign f1n_1 = ~fine[1]; assign f1n_2 = ~fine[2]; assign f1n_3 = ~fine[3]; assign f1n_4 = ~fine[4]; assign f1n_5 = ~fine[5];
    assign f2n_0 = ~fine[6]; assign f2n_1 = ~fine[7]; assign f2n_2 = ~fine[8]; assign f2n_3 = ~fine[9]; assign f2n_4 = ~fine[10]; assign f2n_5 = ~fine[11];
    assign f3n_0 = ~fine[12]; assign f3n_1 = ~fine[13]; assign f3n_2 = ~fine[14]; assign f3n_3 = ~fine[15]; assign f3n_4 = ~fine[16]; assign f3n_5 = ~fine[17];
    assign f4n_0 = ~fine[18]; assign f4n_1 = ~fine[19]; assign f4n_2 = ~fine[20]; assign f4n_3 = ~fine[21]; assign f4n_4 = ~fine[22]; assign f4n_5 = ~fine[23];
    assign f5n_0 = ~fine[24]; assign f5n_1 = ~fine[25]; assign f5n_2 = ~fine[26]; assign f5n_3 = ~fine[27]; assign f5n_4 = ~fine[28]; assign f5n_5 = ~fine[29];
    assign f6n_0 = ~fine[30]; assign f6n_1 = ~fine[31]; assign f6n_2 = ~fine[32]; assign f6n_3 = ~fine[33]; assign f6n_4 = ~fine[34]; assign f6n_5 = ~fine[35];
    assign f7n_0 = ~fine[36]; assign f7n_1 = ~fine[37]; assign f7n_2 = ~fine[38]; assign f7n_3 = ~fine[39]; assign f7n_4 = ~fine[40]; assign f7n_5 = ~fine[41];
    assign f8n_0 = ~fine[42]; assign f8n_1 = ~fine[43]; assign f8n_2 = ~fine[44]; assign f8n_3 = ~fine[45]; assign f8n_4 = ~fine[46]; assign f8n_5 = ~fine[47];
    assign f9n_0 = ~fine[48]; assign f9n_1 = ~fine[49]; assign f9n_2 = ~fine[50]; assign f9n_3 = ~fine[51]; assign f9n_4 = ~fine[52]; assign f9n_5 = ~fine[53];
    assign f10n_0 = ~fine[54]; assign f10n_1 = ~fine[55]; assign f10n_2 = ~fine[56]; assign f10n_3 = ~fine[57]; assign f10n_4 = ~fine[58]; assign f10n_5 = ~fine[59];
    assign f11n_0 = ~fine[60]; assign f11n_1 = ~fine[61]; assign f11n_2 = ~fine[62]; assign f11n_3 = ~fine[63]; assign f11n_4 = ~fine[64]; assign f11n_5 = ~fine[65];
    assign f12n_0 = ~fine[66]; assign f12n_1 = ~fine[67]; assign f12n_2 = ~fine[68]; assign f12n_3 = ~fine[69]; assign f12n_4 = ~fine[70]; assign f12n_5 = ~fine[71];
    assign f13n_0 = ~fine[72]; assign f13n_1 = ~fine[73]; assign f13n_2 = ~fine[74]; assign f13n_3 = ~fine[75]; assign f13n_4 = ~fine[76]; assign f13n_5 = ~fine[77];
    assign f14n_0 = ~fine[78]; assign f14n_1 = ~fine[79]; assign f14n_2 = ~fine[80]; assign f14n_3 = ~fine[81]; assign f14n_4 = ~fine[82]; assign f14n_5 = ~fine[83];
    assign f15n_0 = ~fine[84]; assign f15n_1 = ~fine[85]; assign f15n_2 = ~fine[86]; assign f15n_3 = ~fine[87]; assign f15n_4 = ~fine[88]; assign f15n_5 = ~fine[89];
endmodule
