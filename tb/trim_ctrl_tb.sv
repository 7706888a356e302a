// trim_ctrl_tb - self-checking Icarus bench for rtl/trim_ctrl.sv.
//
// Each unit has a behavioural comparator: threshold(code) in microvolts against its own tap,
// read through a register on clk as the encoder's DFF does (q = registered output), so the
// code applied at edge n is read at n+1 and decided by the controller at n+2.
// Threshold model (uV, relative to the unit's nominal level L(k)):
//   thr = (1 - range) * 55000 + 31500 - 1000 * FINE,  range 0 H, 1 N, 2 L
// ranges 63 mV wide, 1 mV a step, overlapping by 8 mV; N FINE 32 sits 0.5 mV under L(k).
// The output is 1 when tap > thr (the threshold has passed below the tap).
// Three searches, each after a reset:
//   A: all taps in range, one noisy read before a crossing: fail = 0, done before the end.
//   B: A with unit 13's tap below the L range: it never freezes, holds L 63, fail = 1.
//   C: A with unit 5's tap above the H range: it freezes on H FINE 0, fail = 1.
// Expected codes are written out below (exp_code) and also found by a reference search over
// the same reads; both must agree with the controller.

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

    // comparator register (the encoder's DFF)
    logic [14:0] cmp;
    bit bad_range;
    always_comb begin
        for (int k = 0; k < NU; k++) cmp[k] = read_ideal(k, unit_code(k));
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= '0;
        else begin
            for (int k = 0; k < NU; k++) begin
                if (unit_code(k) >= 192) bad_range = 1'b1;
                if (!noise_used && k == noise_unit && unit_code(k) == noise_code) begin
                    q[k] <= 1'b1;
                    noise_used = 1'b1;
                end else
                    q[k] <= cmp[k];
            end
        end
    end

    // reference search: first code s with reads of 1 at s and s+1, else none (-1)
    function automatic int ref_code(input int k);
        bit r0, r1;
        for (int s = 0; s < 191; s++) begin
            r0 = read_ideal(k, s) || (k == noise_unit && s == noise_code);
            r1 = read_ideal(k, s + 1) || (k == noise_unit && s + 1 == noise_code);
            if (r0 && r1) return s;
        end
        return -1;
    endfunction

    // search A: offsets (uV) and their expected codes
    //   delta  0      -> N 32 (31500 - 1000 f < 0 at f = 32)          = 96
    //   delta  5000   -> N 27                                          = 91
    //   delta -5000   -> N 37                                          = 101
    //   delta  10000  -> N 22, noisy read of 1 at N 18 is not frozen  = 86
    //   delta  60000  -> H 27                                          = 27
    //   delta -40000  -> L 17                                          = 145
    //   delta  24000  -> reads 1 at H 63, 0 at N 0; N 8                = 72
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
    int a_code  [NU] = '{96, 91, 101, 86, 27, 145, 72, 55, 116, 81, 108, 42, 165, 94, 88};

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
        check(cycles <= 3 * 64 + 3, {name, ": search longer than 3 x 64 + 3 clocks"});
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
        noise_code = 64 + 18;                    // N 18: four steps before its crossing at N 22

        // A: all in range
        load_a();
        run_search("A", 1'b0);
        check(cycles == 165 + 3, $sformatf("A: done after %0d clocks, expected 168", cycles));

        // B: unit 13 below the L range (L 63 threshold is -86.5 mV)
        load_a();
        delta[12] = -100000;
        exp_code[12] = 191;
        run_search("B", 1'b1);
        check(cycles == 191 + 2, $sformatf("B: done after %0d clocks, expected 193", cycles));

        // C: unit 5 above the H range (H 0 threshold is +86.5 mV): freezes on H FINE 0
        load_a();
        delta[4] = 100000;
        exp_code[4] = 0;
        run_search("C", 1'b1);

        $display("trim_ctrl_tb: %0d passed, %0d failed", passed, failed);
        $finish(0);                              // the count stays the last line
    end
endmodule
