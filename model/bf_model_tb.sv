// Self-checking bench of the real-number model: a staircase or a coherent sine in, every registered code against a reference encoding.
`timescale 1ns / 1fs

module bf_model_tb;

    import bf_input::*;

    localparam real PERIOD = 10.0;     // ns
    localparam int  LEAD = 2;          // edges before sample 0: reset, then the first decisions

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm;
    logic [4:0]  d;

    bf_model dut (.clk(clk), .rst_n(rst_n), .therm(therm), .d(d));

    always #(PERIOD / 2) clk = ~clk;   // rising edges at 5, 15, 25 ... ns

    // REFERENCE: majority of three by count, then the ones counted; a corrected word
    // that is still no thermometer gives the OR of the indices where it steps down
    function automatic int reference(input logic [30:0] w);
        int t [0:32];
        int c [1:32];
        int ones, code;
        t[0] = 1;
        t[32] = 0;
        for (int k = 1; k <= 31; k++) t[k] = w[k-1];
        for (int k = 1; k <= 31; k++) c[k] = (t[k-1] + t[k] + t[k+1] >= 2);
        c[32] = 0;
        ones = 0;
        for (int k = 1; k <= 31; k++) ones += c[k];
        code = 0;
        for (int k = 1; k <= 31; k++) begin
            if (c[k] != (k <= ones)) begin
                for (int j = 1; j <= 31; j++) if (c[j] && !c[j+1]) code = code | j;
                return code;
            end
        end
        return ones;
    endfunction

    string slices_file, codes_file;
    int samples, seed, fd, out, got, k_read, checks, mismatches;
    real v_tap, v_offset, v_sigma, t_rise, t_fall, t_first;
    real v_start, v_step, v_middle, v_amplitude, cycles, phase;
    logic [30:0] given;

    initial begin
        // SETTINGS
        if (!$value$plusargs("slices=%s", slices_file)) $fatal(1, "no +slices=FILE");
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "no +samples=N");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");
        t_first = PERIOD / 2 + LEAD * PERIOD;
        if ($test$plusargs("sine")) begin
            if (!$value$plusargs("middle=%f", v_middle) || !$value$plusargs("amplitude=%f", v_amplitude)
                || !$value$plusargs("cycles=%f", cycles))
                $fatal(1, "+sine needs +middle, +amplitude and +cycles");
            if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
            set_sine(v_middle, v_amplitude, cycles / (samples * PERIOD), t_first, phase);
        end else if ($test$plusargs("ramp")) begin
            if (!$value$plusargs("vstart=%f", v_start) || !$value$plusargs("vstep=%f", v_step))
                $fatal(1, "+ramp needs +vstart and +vstep");
            set_staircase(samples, t_first, PERIOD);
            for (int i = 0; i < samples; i++) set_level(i, v_start + i * v_step);
        end else $fatal(1, "no stimulus: +ramp or +sine");

        // SLICES
        fd = $fopen(slices_file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", slices_file);
        for (int k = 1; k <= 31; k++) begin
            got = $fscanf(fd, "%d %f %f %f %f %f\n", k_read, v_tap, v_offset, v_sigma, t_rise, t_fall);
            if (got != 6 || k_read != k) $fatal(1, "%s: line %0d unreadable", slices_file, k);
            dut.set_slice(k, v_tap, v_offset, v_sigma, t_rise, t_fall);
        end
        $fclose(fd);
        if (!dut.ready()) $fatal(1, "slice parameters incomplete");
        dut.set_seed(seed);

        // RUN: reset over the lead-in, then sample n at edge LEAD + n, its code
        // registered at the next edge from the thermometer the encoder was given
        out = $fopen(codes_file, "w");
        if (out == 0) $fatal(1, "cannot write %s", codes_file);
        $fdisplay(out, "sample code");
        repeat (LEAD) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        checks = 0;
        mismatches = 0;
        for (int n = 0; n < samples; n++) begin
            @(posedge clk);
            given = therm;
            #1;
            checks++;
            if ($isunknown(d) || d !== 5'(reference(given))) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch at sample %0d: thermometer %b, code %b, reference %0d",
                             n, given, d, reference(given));
            end
            $fdisplay(out, "%0d %0d", n, d);
        end
        $fclose(out);
        $display("checks = %0d", checks);
        $display("encode_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
