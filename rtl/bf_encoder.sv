// Thermometer-to-binary encoder of binflash's 31 slices, with a one-cycle output register.
module bf_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,   // therm[k-1]: SR output of slice k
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

    // output register, asynchronous reset to 0
    // clk is CLK_E, which leads CLK_S: a sample's code is registered one edge later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= code;
    end

endmodule
