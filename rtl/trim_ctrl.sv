// trim_ctrl - start-up threshold search for the 15 TIQ comparators of Saltiq.
//
// One global step counter walks the coarse ranges H, N, L in that order with FINE 0..63 in
// each, one step a clock: global code g = 64 * range + fine, g = 0..191.
//   H: c1 = c2 = 1;  N: c1 = 1, c2 = 0;  L: c1 = c2 = 0;  fine[6k+5:6k] = unit k's FINE.
// The threshold falls as g rises, so a unit reads 0 until its threshold has passed its tap.
//
// Pipeline: the code applied at edge n is registered by the encoder (q) at n+1, retimed at
// the falling edge after it (qr), and decided here at n+2, so two global codes are kept: p1
// (the code that qr belongs to) and p2 (the one before it). A unit freezes on the code of its
// first of two consecutive reads of 1: when qr = 1 now and its previous read was 1, it freezes
// on p2 and is set back to that code.
// The search ends when every unit is frozen, or when the read of the last code (L, FINE 63)
// has been judged: then done = 1 and trim = 0. fail = 1 if a unit froze on FINE 0 of a
// range, or never froze (it then holds L FINE 63).
// Worst case: 192 steps + 2 clocks from the release of reset to done.
// Reset is asynchronous, active low; every output is defined while it is held.
//
// Interface timing: q comes from the encoder's register, clocked by the register clock, of
// which clk (the gated controller clock) is a delayed copy. q is retimed here on the falling
// edge of clk, half a cycle after the register took it, and only the retimed copy is used: the
// skew between the two clocks and the register's clock-to-q then have half a cycle of setup and
// half a cycle of hold margin (constraint in rtl/trim_ctrl.sdc), and no delay on the q path is
// needed for a correct read.

`timescale 1ns/1ps

module trim_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] q,
    output logic        trim,
    output logic [14:0] c1,
    output logic [14:0] c2,
    output logic [89:0] fine,
    output logic        done,
    output logic        fail
);
    localparam int NU = 15;
    localparam logic [7:0] G_LAST = 8'd191;    // L, FINE 63

    logic [7:0]  g;                 // global code applied now
    logic [7:0]  p1, p2;            // code that q belongs to, and the code before it
    logic        v1, v2;            // p1, p2 hold codes that were applied for a whole clock
    logic [NU-1:0] frozen;
    logic [NU-1:0] prev;            // unit's previous read (of code p2)
    logic [7:0]  ucode [NU];        // code applied to each unit
    logic        running;
    logic [NU-1:0] qr;              // q retimed on the falling edge of clk

    // per-unit freeze decision and FINE 0 flag
    logic [NU-1:0] frz_now;         // freezes at this edge
    logic [NU-1:0] fine0;           // frozen, or freezing, on FINE 0 of a range
    logic [NU-1:0] frozen_nx;
    logic          last_read;       // q belongs to L FINE 63
    logic          p2_fine0;

    assign p2_fine0  = (p2[5:0] == 6'd0);
    assign frozen_nx = frozen | frz_now;
    assign last_read = running && v1 && (p1 == G_LAST);

    for (genvar k = 0; k < NU; k++) begin : g_unit
        assign frz_now[k] = running && v1 && v2 && !frozen[k] && qr[k] && prev[k];
        assign fine0[k]   = (frz_now[k] && p2_fine0) || (frozen[k] && (ucode[k][5:0] == 6'd0));
        // code -> trim lines: range = ucode[7:6] (0 H, 1 N, 2 L), FINE = ucode[5:0]
        assign c1[k]          = (ucode[k][7:6] != 2'd2);
        assign c2[k]          = (ucode[k][7:6] == 2'd0);
        assign fine[6*k +: 6] = ucode[k][5:0];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) qr <= '0;
        else        qr <= q;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g       <= 8'd0;
            p1      <= 8'd0;
            p2      <= 8'd0;
            v1      <= 1'b0;
            v2      <= 1'b0;
            frozen  <= '0;
            prev    <= '0;
            running <= 1'b1;
            trim    <= 1'b1;
            done    <= 1'b0;
            fail    <= 1'b0;
            for (int k = 0; k < NU; k++) ucode[k] <= 8'd0;
        end else if (running) begin
            // the global code steps up to L FINE 63 and stays there
            if (g != G_LAST) g <= g + 8'd1;
            p1 <= g;
            p2 <= p1;
            v1 <= 1'b1;
            v2 <= v1;
            frozen <= frozen_nx;
            for (int k = 0; k < NU; k++) begin
                if (v1 && !frozen[k]) prev[k] <= qr[k];
                if (frz_now[k])
                    ucode[k] <= p2;                       // set back to the first read of 1
                else if (!frozen[k])
                    ucode[k] <= (g != G_LAST) ? g + 8'd1 : G_LAST;
            end
            if ((&frozen_nx) || last_read) begin
                running <= 1'b0;
                trim    <= 1'b0;
                done    <= 1'b1;
                fail    <= (|fine0) || !(&frozen_nx);
            end
        end
    end

endmodule
