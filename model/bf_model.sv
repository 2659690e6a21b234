// Real-number model of binflash: 31 slices that take the input at their own instants, and the encoder RTL behind them.
//
// Slice k at clock edge n decides
//     q_k[n] = vin(t_n + ta_k) + sigma_k * N(0, 1) > T_k + offset_k
// with ta_k its aperture delay on a rising or a falling input, T_k its tap and
// offset_k its static offset, all from the block simulations of the bench's corner
// and seed. The SR outputs hold q from T_DECIDE after the edge to the next decision,
// and the encoder registers them at the next edge: latency one cycle.
//
// Left out:
//   - memory, the trip shift after a sample at an end of the range: -5.3 to -0.5 mV
//     after the top end and 0 to +1.0 mV after the bottom end in a scratch search at tt
//     and ss_cold (mostly the ladder settling after 31 inputs moved), which would double
//     the block search's time. The ramps that set ta_k start 0.3 V beyond the tap, so
//     the preamplifier's recovery on a fast input is inside ta_k.
//   - the ladder's disturbance by the input beyond what those ramps carry
//   - noise that is not white or not independent from one decision to the next
//   - metastability: a decision on a tiny input is as clean as any other
//   - clock-to-Q spread, and supply, temperature and reference drift within a run
`timescale 1ns / 1fs

module bf_model (
    input  logic        clk,
    input  logic        rst_n,
    output logic [30:0] therm,   // SR outputs, slice k on bit k-1
    output logic [4:0]  d
);

    import bf_input::*;

    localparam int  SLICES = 31;
    localparam real T_DECIDE = 2.0;    // ns, clock edge to SR output

    // SLICE PARAMETERS
    real tap [1:SLICES];               // V
    real offset [1:SLICES];            // V
    real sigma [1:SLICES];             // V rms at the input
    real delay_rise [1:SLICES];        // ns after the clock edge
    real delay_fall [1:SLICES];        // ns
    bit  loaded [1:SLICES];
    int unsigned state [1:SLICES];     // noise generator of each slice

    task automatic set_slice(input int k, input real v_tap, input real v_offset,
                             input real v_sigma, input real t_rise, input real t_fall);
        tap[k] = v_tap;
        offset[k] = v_offset;
        sigma[k] = v_sigma;
        delay_rise[k] = t_rise;
        delay_fall[k] = t_fall;
        loaded[k] = 1'b1;
    endtask

    // every slice's generator from one seed, none of them zero
    task automatic set_seed(input int unsigned seed);
        for (int k = 1; k <= SLICES; k++) state[k] = 32'h9E3779B9 * (seed + 1) + 32'h7F4A7C15 * k;
        for (int k = 1; k <= SLICES; k++) if (state[k] == 0) state[k] = k;
    endtask

    function automatic bit ready();
        for (int k = 1; k <= SLICES; k++) if (!loaded[k]) return 1'b0;
        return 1'b1;
    endfunction

    // uniform in (0, 1): xorshift32
    function automatic real uniform(input int k);
        int unsigned x;
        x = state[k];
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        state[k] = x;
        return (real'(x) + 0.5) / 4294967296.0;
    endfunction

    // standard normal: Box-Muller
    function automatic real normal(input int k);
        real u1, u2;
        u1 = uniform(k);
        u2 = uniform(k);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic bit rising(input real t);
        return vin(t + 0.001) >= vin(t - 0.001);
    endfunction

    // DECISIONS
    logic [30:0] q;

    always @(posedge clk) begin : decide
        real t, ta, v;
        for (int k = 1; k <= SLICES; k++) begin
            t = $realtime;
            ta = rising(t + delay_rise[k]) ? delay_rise[k] : delay_fall[k];
            v = vin(t + ta) + sigma[k] * normal(k);
            q[k-1] = v > tap[k] + offset[k];
        end
        therm <= #(T_DECIDE) q;
    end

    // ENCODER
    bf_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm), .d(d));

endmodule
