// The converter's input as a function of time, which the model takes at each slice's own instant.
package bf_input;

    localparam real PI = 3.14159265358979323846;

    // STAIRCASE: level i holds from half a period before sample i to half a period after
    real levels[];
    real first_sample = 0.0;    // ns, instant of sample 0
    real period = 10.0;         // ns

    // SINE: middle + amplitude sin(2 pi frequency (t - first_sample) + phase)
    bit  sine = 1'b0;
    real middle = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;       // 1/ns
    real phase = 0.0;           // rad at sample 0

    task automatic set_staircase(input int count, input real t_first, input real t_period);
        levels = new[count];
        first_sample = t_first;
        period = t_period;
        sine = 1'b0;
    endtask

    task automatic set_level(input int i, input real v);
        levels[i] = v;
    endtask

    task automatic set_sine(input real v_middle, input real v_amplitude, input real f,
                            input real t_first, input real start_phase);
        middle = v_middle;
        amplitude = v_amplitude;
        frequency = f;
        first_sample = t_first;
        phase = start_phase;
        sine = 1'b1;
    endtask

    function automatic real vin(input real t);
        int i;
        if (sine) return middle + amplitude * $sin(2.0 * PI * frequency * (t - first_sample) + phase);
        i = $rtoi($floor((t - first_sample) / period + 0.5));
        if (i < 0) i = 0;
        if (i > levels.size() - 1) i = levels.size() - 1;
        return levels[i];
    endfunction

endpackage
