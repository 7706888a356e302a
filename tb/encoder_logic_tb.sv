// every thermometer code, and every code with one bit flipped, through the generated logic view
// of the encoder (kit cell models): a clean code gives its count, one wrong bit at most 1 LSB off

`timescale 1ns/1ps

module encoder_logic_tb;
    logic [15:1] q;
    wire  [3:0]  b;
    int passed = 0;
    int failed = 0;

    encoder_logic_cosim dut (
        .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
        .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]),
        .Q14(q[14]), .Q15(q[15]), .B0(b[0]), .B1(b[1]), .B2(b[2]), .B3(b[3])
    );

    function automatic logic [15:1] thermo(input int k);
        logic [15:1] t;
        for (int i = 1; i <= 15; i++) t[i] = (i <= k);
        return t;
    endfunction

    task automatic expect_code(input logic [15:1] word, input int lo, input int hi);
        q = word;
        #1;
        if (!$isunknown(b) && b >= lo && b <= hi) passed++;
        else begin
            failed++;
            $display("FAIL q=%b b=%b, expected %0d..%0d", word, b, lo, hi);
        end
    endtask

    initial begin
        for (int k = 0; k <= 15; k++) begin
            expect_code(thermo(k), k, k);
            for (int i = 1; i <= 15; i++)
                expect_code(thermo(k) ^ (15'b1 << (i - 1)), k == 0 ? 0 : k - 1, k == 15 ? 15 : k + 1);
        end
        $display("encoder_logic_tb: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end
endmodule
