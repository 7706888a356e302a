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
    // unit code g = 64 x range + FINE, ranges H, N, L in that order; within a range the
    // threshold falls as g rises, so a unit reads 0 until its threshold has passed its tap
    localparam int NU = 15;
    localparam logic [7:0] G_LAST   = 8'd191;   // L, FINE 63
    localparam logic [7:0] STRIDE   = 8'd4;     // walk step: 48 walk codes
    localparam logic [7:0] G_FIRST  = 8'd3;     // walk codes 3, 7, .. 191
    localparam logic [7:0] WIN      = 8'd32;    // window: the walk's lag is <= ~16 codes
    localparam int         NPROBE   = 5;        // log2(WIN)
    localparam int         PROBE_CLK = 6;       // reads after 4 and 5 clocks of settling
    localparam logic [1:0] DWELL_M1 = 2'd3;     // DWELL = 4 clocks: reads after 3 and 4

    typedef enum logic [1:0] {WALK, BISECT, IDLE} phase_t;
    phase_t phase;

    logic [7:0]  g;                 // walk code applied now
    logic [7:0]  g_nx;              // walk code applied next
    logic [1:0]  dcnt;              // clocks g has been on a range's last code, minus one
    logic [1:0]  nlast;             // reads of L FINE 63 judged
    logic [7:0]  p1, p2;            // walk code that qr belongs to, and the one before it
    logic        v1, v2;            // p1, p2 hold codes that were applied for a whole clock
    logic [NU-1:0] armed;
    logic [NU-1:0] prev;            // previous read (walk: of p2; bisection: the read before)
    logic [7:0]  ucode [NU];        // code applied to each unit
    logic [7:0]  lo [NU];
    logic [7:0]  hi [NU];
    logic [2:0]  pidx;              // probe number
    logic [2:0]  pclk;              // clocks since the probe was applied, minus one
    logic [NU-1:0] qr;              // q retimed on the falling edge of clk

    logic [NU-1:0] arm_now;
    logic [NU-1:0] armed_nx;
    logic          walk_end;
    logic          last_read;
    logic [7:0]  hi_nx [NU];
    logic [7:0]  lo_win [NU];       // window floor for a unit that arms at hi_nx

    // the middle of a window, rounded down (9-bit sum: codes reach 191)
    function automatic logic [7:0] mid(input logic [7:0] l, input logic [7:0] h);
        logic [8:0] s;
        s = {1'b0, l} + {1'b0, h};
        return s[8:1];
    endfunction

    assign last_read = v1 && (p1 == G_LAST) && (nlast == DWELL_M1);
    assign g_nx      = ((g[5:0] == 6'd63) && (dcnt != DWELL_M1)) || (g == G_LAST) ? g : g + STRIDE;
    assign armed_nx  = armed | arm_now;
    assign walk_end  = (phase == WALK) && ((&armed_nx) || last_read);

    for (genvar k = 0; k < NU; k++) begin : g_unit
        assign arm_now[k] = (phase == WALK) && v1 && v2 && !armed[k] && qr[k] && prev[k] &&
                            (p1[7:6] == p2[7:6]);
        assign hi_nx[k]   = arm_now[k] ? p1 : hi[k];
        // window floor: hi - (WIN - 1), not below the first code of hi's range
        assign lo_win[k]  = (hi_nx[k] - {hi_nx[k][7:6], 6'd0} >= WIN - 8'd1) ?
                            hi_nx[k] - (WIN - 8'd1) : {hi_nx[k][7:6], 6'd0};
        // code -> trim lines: range = ucode[7:6] (0 H, 1 N, 2 L), FINE = ucode[5:0]
        assign c1[k]          = (ucode[k][7:6] != 2'd2);
        assign c2[k]          = (ucode[k][7:6] == 2'd0);
        assign fine[6*k +: 6] = ucode[k][5:0];
    end

    // q leaves the encoder's register on CLK_REG, which clk follows through the clock gate:
    // only this copy, taken on clk's falling edge, is used (setup and hold in trim_ctrl.sdc)
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) qr <= '0;
        else        qr <= q;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= WALK;
            g     <= G_FIRST;
            dcnt  <= 2'd0;
            nlast <= 2'd0;
            p1    <= 8'd0;
            p2    <= 8'd0;
            v1    <= 1'b0;
            v2    <= 1'b0;
            armed <= '0;
            prev  <= '0;
            pidx  <= 3'd0;
            pclk  <= 3'd0;
            trim  <= 1'b1;
            done  <= 1'b0;
            fail  <= 1'b0;
            for (int k = 0; k < NU; k++) begin
                ucode[k] <= G_FIRST;
                lo[k]    <= 8'd0;
                hi[k]    <= 8'd0;
            end
        end else begin
            case (phase)
            // walk: the read of a code lags it by two edges, and a unit read once a clock stops
            // late, so the walk only brackets the crossing; pairs of reads in one range arm a unit
            WALK: begin
                g     <= g_nx;
                dcnt  <= ((g[5:0] == 6'd63) && (dcnt != DWELL_M1)) ? dcnt + 2'd1 : 2'd0;
                if (v1 && (p1 == G_LAST) && (nlast != DWELL_M1)) nlast <= nlast + 2'd1;
                p1 <= g;
                p2 <= p1;
                v1 <= 1'b1;
                v2 <= v1;
                armed <= armed_nx;
                for (int k = 0; k < NU; k++) begin
                    if (v1 && !armed[k]) prev[k] <= qr[k];
                    hi[k] <= hi_nx[k];
                    if (arm_now[k])
                        ucode[k] <= p1;                   // holds the window's top
                    else if (!armed[k])
                        ucode[k] <= g_nx;
                end
                if (walk_end) begin
                    // first probe of every window; a unit the walk never armed
                    // holds L FINE 63 (a window of one code) and fails the search at its end
                    phase <= BISECT;
                    pidx  <= 3'd0;
                    pclk  <= 3'd0;
                    for (int k = 0; k < NU; k++) begin
                        if (armed_nx[k]) begin
                            lo[k]    <= lo_win[k];
                            ucode[k] <= mid(lo_win[k], hi_nx[k]);
                        end else begin
                            lo[k]    <= G_LAST;
                            hi[k]    <= G_LAST;
                            ucode[k] <= G_LAST;
                        end
                    end
                end
            end
            // bisection below the arm code, every probe decided on two reads after settling
            BISECT: begin
                pclk <= pclk + 3'd1;
                if (pclk == 3'(PROBE_CLK - 2)) prev <= qr;          // the first of the two reads
                if (pclk == 3'(PROBE_CLK - 1)) begin
                    // decide: the probe's code reads 1 only if both reads are 1
                    logic [7:0] l, h;
                    logic       f0;
                    f0 = 1'b0;
                    pclk <= 3'd0;
                    pidx <= pidx + 3'd1;
                    for (int k = 0; k < NU; k++) begin
                        l = lo[k];
                        h = hi[k];
                        if (l < h) begin
                            if (qr[k] && prev[k]) h = ucode[k];
                            else                  l = ucode[k] + 8'd1;
                        end
                        lo[k] <= l;
                        hi[k] <= h;
                        ucode[k] <= mid(l, h);                       // l when l = h
                        if (l[5:0] == 6'd0) f0 = 1'b1;
                    end
                    if (pidx == 3'(NPROBE - 1)) begin
                        phase <= IDLE;
                        trim  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= f0 || !(&armed);                    // FINE 0, or never armed
                    end
                end
            end
            default: ;                                                // IDLE: hold the result
            endcase
        end
    end

endmodule
