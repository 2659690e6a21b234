// bf_encoder: thermometer-to-binary encoder of binflash (5 bits, 31 slices).
//
// therm[k-1] is the SR output of slice k (high when VIN > T_k), k = 1..31.
// Combinational from the SR outputs:
//   t'[k] = maj(t[k-1], t[k], t[k+1]),  t[0] = 1 below, t[32] = 0 above
//           (removes every isolated bubble: a lone 0 among 1s or a lone 1 among 0s)
//   h[k]  = t'[k] & ~t'[k+1]            (one-hot: the top of the thermometer)
//   d     = OR over k of (h[k] ? k : 0)  (a ROM of OR trees, one per bit)
// then a 5-bit register on the rising edge of clk, asynchronous active-low reset
// to 0. Latency one cycle: the SR outputs of the sample taken at CLK_S edge n are
// registered at edge n+1 (clk is CLK_E, which leads CLK_S) and held to edge n+2.
//
// Kept small on purpose: it is simulated as transistors in the ramp bench
// (about 100 sky130_fd_sc_hd cells after synthesis).
module bf_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    output logic [4:0]  d
);

    // t[0] = 1 (below slice 1), t[1..31] = therm, t[32] = 0 (above slice 31)
    logic [32:0] t;
    assign t = {1'b0, therm, 1'b1};

    // 3-input majority bubble fix, t'[1..31]; tc[32] = 0 above the top slice
    logic [32:1] tc;
    assign tc[32] = 1'b0;
    for (genvar k = 1; k <= 31; k++) begin : g_maj
        assign tc[k] = (t[k-1] & t[k]) | (t[k] & t[k+1]) | (t[k-1] & t[k+1]);
    end

    // one-hot top of the corrected thermometer, h[1..31]
    logic [31:1] h;
    for (genvar k = 1; k <= 31; k++) begin : g_hot
        assign h[k] = tc[k] & ~tc[k+1];
    end

    // one-hot to binary: bit b of the code is the OR of h[k] over every k with bit b set
    logic [4:0] code;
    always_comb begin
        code = '0;
        for (int k = 1; k <= 31; k++) begin
            for (int b = 0; b < 5; b++) begin
                if (k[b]) code[b] = code[b] | h[k];
            end
        end
    end

    // output register: rising edge, asynchronous active-low reset to 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= code;
    end

endmodule
