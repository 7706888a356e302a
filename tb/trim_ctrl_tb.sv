// trim_ctrl_tb - self-checking Icarus bench for rtl/trim_ctrl.sv.
//
// Each unit has a behavioural comparator: threshold(code) in microvolts against its own tap,
// read through a register on clk as the encoder's DFF does (q = registered output), so the
// code applied at edge n is read at n+1 and decided by the controller at n+2. With lag on, a
// unit whose overdrive is under LAG_UV keeps its previous output until the code has been
// applied for LAG_CLK clocks (a comparator that resolves small overdrives slowly).
// Threshold model (uV, relative to the unit's nominal level L(k)):
//   thr = (1 - range) * 55000 + 31500 - 1000 * FINE,  range 0 H, 1 N, 2 L
// ranges 63 mV wide, 1 mV a step, overlapping by 8 mV; N FINE 32 sits 0.5 mV under L(k).
// The output is 1 when tap > thr (the threshold has passed below the tap).
// Five searches, each after a reset:
//   A: all taps in range, one noisy read of 1 on the walk code before unit 4's crossing:
//      fail = 0; every unit ends on the first code whose threshold is below its tap.
//   B: A with unit 13's tap below the L range: it never arms, holds L 63, fail = 1.
//   C: A with unit 5's tap above the H range: it ends on H FINE 0, fail = 1.
//   E: A with unit 2's tap 25 mV up: it crosses at H 62, in H's last walk step, and ends there.
//   D: A with lag (LAG_CLK = 3 clocks under 4 mV of overdrive): the walk arms late, the
//      settled bisection still ends every unit on A's codes.
// Expected codes are written out below (exp_code), the first code read as 1 by a noiseless,
// lagless comparator (a reference search over the same reads); both must agree with the
// controller, and so must the number of clocks to done for A, B and C.

`timescale 1ns/1ps

module trim_ctrl_tb;
    localparam int NU = 15;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] q;
    logic        trim, done, fail;
    logic [14:0] c1, c2;
    logic [89:0] fine;

    trim_ctrl dut (.clk, .rst_n, .q, .trim, .c1, .c2, .fine, .done, .fail);

    always #2 clk = ~clk;                       // 250 MHz

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // tap offsets from L(k), uV, per search
    int delta [NU];
    int noise_unit, noise_code;                 // one spurious read of 1
    bit noise_used;

    function automatic int thr_uv(input int code);
        int r, f;
        r = code / 64;
        f = code % 64;
        return (1 - r) * 55000 + 31500 - 1000 * f;
    endfunction

    // the comparator's read of unit k at global code g (noise included)
    function automatic bit read_ideal(input int k, input int g);
        return delta[k] > thr_uv(g);
    endfunction

    // unit k's code from the trim lines
    function automatic int unit_code(input int k);
        int r;
        if (c1[k] && c2[k]) r = 0;
        else if (c1[k] && !c2[k]) r = 1;
        else if (!c1[k] && !c2[k]) r = 2;
        else r = 3;                              // c1 = 0, c2 = 1: not a range
        return 64 * r + fine[6*k +: 6];
    endfunction

    // comparator with optional lag, then its register (the encoder's DFF)
    localparam int LAG_UV  = 4000;
    localparam int LAG_CLK = 3;
    bit lag_on;
    logic [14:0] cmp;
    int held [NU];                               // clocks the present code has been applied
    int last_code [NU];
    bit bad_range;
    always_comb begin
        for (int k = 0; k < NU; k++) cmp[k] = read_ideal(k, unit_code(k));
    end
    function automatic int abs_i(input int x);
        return x < 0 ? -x : x;
    endfunction
    // the comparator's output as the register takes it: held counts the clocks the present code
    // has been applied, 1 at the first register edge after it changed
    function automatic bit cmp_out(input int k);
        if (unit_code(k) != last_code[k]) begin
            last_code[k] = unit_code(k);
            held[k] = 0;
        end
        held[k]++;
        return (!lag_on || abs_i(delta[k] - thr_uv(unit_code(k))) >= LAG_UV ||
                held[k] >= LAG_CLK) ? cmp[k] : q[k];
    endfunction
    always_ff @(posedge clk or negedge rst_n) begin : reg_q
        bit out;
        if (!rst_n) q <= '0;
        else begin
            for (int k = 0; k < NU; k++) begin
                if (unit_code(k) >= 192) bad_range = 1'b1;
                out = cmp_out(k);
                if (!noise_used && k == noise_unit && unit_code(k) == noise_code) begin
                    out = 1'b1;
                    noise_used = 1'b1;
                end
                q[k] <= out;
            end
        end
    end

    // reference: the first code read as 1 by the noiseless comparator, within the window the
    // walk brackets (walk codes 3, 7, .. 191, each range's last code 4 times; two consecutive walk
    // reads of 1 in one range; window 32 codes below the second, not below its range's first
    // code); -1 if the walk never arms the unit
    function automatic int ref_code(input int k);
        int hi, lo, n;
        int seq [64];
        n = 0;
        for (int w = 3; w <= 191; w += 4) begin
            seq[n++] = w;
            if (w % 64 == 63) repeat (3) seq[n++] = w;
        end
        hi = -1;
        for (int i = 1; i < n; i++)
            if (read_ideal(k, seq[i - 1]) && read_ideal(k, seq[i]) && seq[i - 1] / 64 == seq[i] / 64) begin
                hi = seq[i];
                break;
            end
        if (hi < 0) return -1;
        lo = hi - 31;
        if (lo < (hi / 64) * 64) lo = (hi / 64) * 64;
        for (int s = lo; s <= hi; s++)
            if (read_ideal(k, s)) return s;
        return hi;
    endfunction

    // search A: offsets (uV) and their expected codes
    //   delta  0      -> N 32 (31500 - 1000 f < 0 at f = 32)          = 96
    //   delta  5000   -> N 27                                          = 91
    //   delta -5000   -> N 37                                          = 101
    //   delta  10000  -> N 22, noisy read of 1 at N 19 (walk code 83)  = 86
    //   delta  60000  -> H 27                                          = 27
    //   delta -40000  -> L 17                                          = 145
    //   delta  24000  -> reads 1 at H 63 only in H (read 4 times): H 63 = 63
    //   delta  32000  -> H 55 (86500 - 1000 f < 32000 at f = 55)       = 55
    //   delta -20000  -> N 52                                          = 116
    //   delta  15000  -> N 17                                          = 81
    //   delta -12000  -> N 44                                          = 108
    //   delta  45000  -> H 42                                          = 42
    //   delta -60000  -> L 37 (the last unit to freeze)                = 165
    //   delta  2500   -> N 30 (2500 is not below 2500 at N 29)         = 94
    //   delta  8000   -> N 24                                          = 88
    int a_delta [NU] = '{0, 5000, -5000, 10000, 60000, -40000, 24000, 32000,
                         -20000, 15000, -12000, 45000, -60000, 2500, 8000};
    int a_code  [NU] = '{96, 91, 101, 86, 27, 145, 63, 55, 116, 81, 108, 42, 165, 94, 88};

    int exp_code [NU];
    int cycles;

    // 1 if any output bit is X or Z
    function automatic bit unknown_out();
        logic [122:0] all;
        all = {trim, c1, c2, fine, done, fail};
        for (int i = 0; i < 123; i++)
            if (all[i] !== 1'b0 && all[i] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    task automatic load_a;
        for (int k = 0; k < NU; k++) begin
            delta[k] = a_delta[k];
            exp_code[k] = a_code[k];
        end
    endtask

    task automatic run_search(input string name, input bit exp_fail);
        int rc;
        rst_n = 1'b0;
        noise_used = 1'b0;
        bad_range = 1'b0;
        @(negedge clk);
        @(negedge clk);
        // outputs defined while reset is held
        check(!unknown_out(), {name, ": output unknown in reset"});
        check(trim === 1'b1 && done === 1'b0 && fail === 1'b0, {name, ": reset state"});
        rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < 400) begin
            @(negedge clk);
            cycles++;
            if (done !== 1'b1) check(trim === 1'b1, {name, ": trim low during the search"});
            if (unknown_out()) begin
                check(1'b0, {name, ": output unknown during the search"});
                break;
            end
        end
        $display("%s: done after %0d clocks, fail = %b", name, cycles, fail);
        check(done === 1'b1, {name, ": done"});
        check(cycles <= 58 + 5 * 6, {name, ": search longer than 58 + 5 x 6 clocks"});
        check(trim === 1'b0, {name, ": trim low at the end"});
        check(fail === exp_fail, $sformatf("%s: fail = %b, expected %b", name, fail, exp_fail));
        check(!bad_range, {name, ": c1 = 0 with c2 = 1"});
        for (int k = 0; k < NU; k++) begin
            rc = ref_code(k);
            if (rc < 0) rc = 191;                // never froze: holds L FINE 63
            check(rc == exp_code[k],
                  $sformatf("%s: unit %0d reference %0d vs hand %0d", name, k + 1, rc, exp_code[k]));
            check(unit_code(k) == exp_code[k],
                  $sformatf("%s: unit %0d code %0d, expected %0d", name, k + 1, unit_code(k),
                            exp_code[k]));
        end
        // the result holds after done
        repeat (10) @(negedge clk);
        for (int k = 0; k < NU; k++)
            check(unit_code(k) == exp_code[k], $sformatf("%s: unit %0d moved after done", name, k + 1));
        check(done === 1'b1 && trim === 1'b0 && fail === exp_fail, {name, ": flags held"});
    endtask

    initial begin
        noise_unit = 3;                          // unit 4 (delta 10 mV)
        noise_code = 64 + 19;                    // N 19: the walk code before its crossing at N 22
        lag_on = 1'b0;

        // A: all in range. The last unit to arm is unit 13 (walk reads of 1 at L 39 and L 43):
        // the walk's i-th code (from 0; 63 and 127 4 times) is judged at edge i + 2, L 43 = 171
        // is the 48th, so at edge 50; five probes of 6 clocks: done at edge 80
        load_a();
        run_search("A", 1'b0);
        check(cycles == 80, $sformatf("A: done after %0d clocks, expected 80", cycles));

        // B: unit 13 below the L range (L 63 threshold is -86.5 mV)
        load_a();
        delta[12] = -100000;
        exp_code[12] = 191;
        run_search("B", 1'b1);
        // the walk's fourth read of L 63 (its 56th code) is judged at edge 58, then five probes
        check(cycles == 88, $sformatf("B: done after %0d clocks, expected 88", cycles));

        // C: unit 5 above the H range (H 0 threshold is +86.5 mV): freezes on H FINE 0
        load_a();
        delta[4] = 100000;
        exp_code[4] = 0;
        run_search("C", 1'b1);
        check(cycles == 80, $sformatf("C: done after %0d clocks, expected 80", cycles));

        // E: A with unit 2's tap 25 mV up: its threshold passes it at H 62 (86500 - 62000 < 25000),
        // in H's last walk step: the walk's reads of H 63 arm it there, H 62
        load_a();
        delta[1] = 25000;
        exp_code[1] = 62;
        run_search("E", 1'b0);

        // D: A with a slow comparator at small overdrive
        load_a();
        lag_on = 1'b1;
        run_search("D", 1'b0);
        lag_on = 1'b0;

        $display("trim_ctrl_tb: %0d passed, %0d failed", passed, failed);
        $finish(0);                              // the count stays the last line
    end
endmodule
