// encoder_tb: self-checking Icarus bench of bf_encoder.
//
// The reference model is written differently from the RTL: the majority is a
// count of three (>= 2 of them high), and a corrected code that is a clean
// thermometer is encoded by counting its ones. Only where the 3-input majority
// cannot clean the code (two adjacent bubbles) does the reference fall back to the
// encoder's defined behaviour, the OR of the indices of every 1-to-0 step.
//
// Vectors: all 32 thermometer codes, every single-bit bubble on every code,
// double bubbles (two flipped bits, fixed seed) and random words, each applied
// once and checked one cycle later (latency one cycle), with a check that the
// output holds until the next edge. Reset: with clk running and therm unknown,
// rst_n low must give d = 0 with no unknown bit; asserted again mid-run it must
// clear d at once (asynchronous).
//
// Prints "checks = N", "failures = N", "unknown_after_reset = N".
`timescale 1ns / 1ps

module encoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm;
    logic [4:0]  d;

    bf_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .d(d));

    always #5 clk = ~clk;   // 100 MHz

    int checks = 0;
    int failures = 0;
    int unknown_after_reset = 0;

    // --- reference model ------------------------------------------------
    function automatic logic [4:0] ref_code(input logic [30:0] w);
        int tv[0:32];
        int tc[1:32];
        int ones, steps;
        logic [4:0] orc;
        logic clean;
        tv[0] = 1;
        tv[32] = 0;
        for (int i = 1; i <= 31; i++) tv[i] = w[i-1] ? 1 : 0;
        for (int i = 1; i <= 31; i++) tc[i] = (tv[i-1] + tv[i] + tv[i+1] >= 2) ? 1 : 0;
        tc[32] = 0;
        ones = 0;
        steps = 0;
        orc = 5'd0;
        for (int i = 1; i <= 31; i++) begin
            ones += tc[i];
            if (tc[i] == 1 && tc[i+1] == 0) begin
                steps++;
                orc = orc | 5'(i);
            end
        end
        // clean thermometer: all ones sit at the bottom, then count them
        clean = 1'b1;
        for (int i = 1; i <= 31; i++) if (tc[i] != ((i <= ones) ? 1 : 0)) clean = 1'b0;
        if (clean) return 5'(ones);
        return orc;
    endfunction

    function automatic logic [30:0] thermo(input int n);
        logic [30:0] w;
        for (int i = 0; i < 31; i++) w[i] = (i < n);
        return w;
    endfunction

    // --- one vector: set at the falling edge, check after the next rising edge
    logic [4:0] expect_prev = 5'd0;
    task automatic apply(input logic [30:0] w, input string what);
        logic [4:0] e;
        @(negedge clk);
        therm = w;
        e = ref_code(w);
        #4.5;   // just before the rising edge: still the previous code
        checks++;
        if (d !== expect_prev) begin
            failures++;
            if (failures < 20)
                $display("FAIL hold %s: therm=%b d=%0d expected %0d before edge", what, w, d, expect_prev);
        end
        @(posedge clk);
        #1;
        checks++;
        if (d !== e) begin
            failures++;
            if (failures < 20)
                $display("FAIL %s: therm=%b d=%b expected %0d", what, w, d, e);
        end
        expect_prev = e;
    endtask

    // count unknown output bits
    function automatic int n_unknown(input logic [4:0] v);
        int n = 0;
        for (int i = 0; i < 5; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    int seed = 20261221;
    logic [30:0] w;

    initial begin
        // ---- reset test: inputs unknown, clock running, reset held low
        therm = 'x;
        rst_n = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #1;
            unknown_after_reset += n_unknown(d);
            if (d !== 5'd0) failures++;
            checks++;
        end
        @(negedge clk);
        therm = thermo(0);
        rst_n = 1'b1;
        expect_prev = 5'd0;

        // ---- every thermometer code, up and down
        for (int n = 0; n <= 31; n++) apply(thermo(n), "thermometer up");
        for (int n = 31; n >= 0; n--) apply(thermo(n), "thermometer down");

        // ---- every single-bit bubble on every thermometer code
        for (int n = 0; n <= 31; n++)
            for (int b = 0; b < 31; b++) begin
                w = thermo(n);
                w[b] = ~w[b];
                apply(w, "single bubble");
            end

        // ---- double bubbles: two flipped bits near the top of the code
        for (int i = 0; i < 400; i++) begin
            int n, b1, b2;
            n = $urandom(seed) % 32;
            seed = seed + 1;
            b1 = n - 4 + ($urandom(seed) % 9);
            seed = seed + 1;
            b2 = b1 + 1 + ($urandom(seed) % 3);
            seed = seed + 1;
            w = thermo(n);
            if (b1 >= 0 && b1 < 31) w[b1] = ~w[b1];
            if (b2 >= 0 && b2 < 31) w[b2] = ~w[b2];
            apply(w, "double bubble");
        end

        // ---- random words
        for (int i = 0; i < 300; i++) begin
            w[30:16] = 15'($urandom(seed));
            seed = seed + 1;
            w[15:0] = 16'($urandom(seed));
            seed = seed + 1;
            apply(w, "random");
        end

        // ---- asynchronous reset mid-run: d clears at once, without a clock edge
        apply(thermo(17), "before reset");
        @(negedge clk);
        #2;
        rst_n = 1'b0;
        #0.5;
        checks++;
        unknown_after_reset += n_unknown(d);
        if (d !== 5'd0) begin
            failures++;
            $display("FAIL async reset: d=%b", d);
        end
        @(posedge clk);
        #1;
        checks++;
        unknown_after_reset += n_unknown(d);
        if (d !== 5'd0) failures++;
        @(negedge clk);
        therm = thermo(0);
        rst_n = 1'b1;
        expect_prev = 5'd0;
        apply(thermo(9), "after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    // watchdog
    initial begin
        #1000000;
        $display("error: watchdog timeout");
        $fatal(1);
    end

endmodule
