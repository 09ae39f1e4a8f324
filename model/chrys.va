// CHRYS behavioural model: control law, wake after EN, gear shift and sequencer counts

`include "constants.vams"
`include "disciplines.vams"

module chrys(VDD, VSS, EN, IREF, VCTRL, CLK, READY);
    inout VDD, VSS, EN, IREF, VCTRL, CLK, READY;
    electrical VDD, VSS, EN, IREF, VCTRL, CLK, READY;

    // wake timer (ns), frequency (GHz) and phase (cycles)
    electrical wake, freq, phase;

    // control law
    parameter real r_c = 18.5e3 from (0:inf);
    parameter real i_ref = 20e-6 from (0:inf);
    parameter real f_ref = 400e6 from (0:inf);
    parameter real exponent = 0.75;
    parameter real curvature = 0.0;

    // wake and gear shift
    parameter real delay = 20e-9 from (0:inf);
    parameter real tau = 8e-9 from (0:inf);
    parameter real start_error = 0.1 from (-1:1);
    parameter real filt_step = 0.0 from (-0.5:0.5);
    parameter integer gate_edge = 8 from [1:inf);
    parameter integer filt_edge = 16 from [1:inf);
    parameter integer ready_edge = 32 from [1:inf);

    // output, supply and reference pin
    parameter real duty = 0.5 from (0:1);
    parameter real idd_bias = 1e-3;
    parameter real idd_per_hz = 5e-12;
    parameter real idd_off = 1e-6;
    parameter real r_iref = 35e3 from (0:inf);
    parameter real r_out = 50 from (0:inf);

    real vdd, enabled, i_c, x, f_set, f_start, goal, target, rate, running, t_run;
    real gate, filt, ready, level, sharp;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        enabled = step(V(EN, VSS) - 0.5 * vdd, 0.02);

        // settled frequency after FILT against I_C
        i_c = max(V(VCTRL, VSS) / r_c, 1e-9);
        x = ln(i_c / i_ref);
        f_set = f_ref * exp(exponent * x + curvature * x * x);
        f_start = f_set * (1 - start_error);

        // The phase rests at 0.75 while EN is low, so the first ICLK edge comes a quarter period after the ring starts.
        t_run = 1e9 * (delay - 0.25 / f_start);

        // wake timer counts ns from EN and drops back within a few ns of EN low
        I(wake) <+ 1e-12 * ddt(V(wake));
        I(wake) <+ -1e-3 * enabled + 1e-3 * (1 - enabled) * V(wake);
        running = step(V(wake) - t_run, 0.02);

        // count of ICLK rising edges, edge k at phase k
        gate = step(V(phase) - (gate_edge - 0.25), 0.01);
        filt = step(V(phase) - filt_edge, 0.01);
        ready = step(V(phase) - ready_edge, 0.01);

        // frequency relaxes to its goal with the loop's time constant
        goal = f_set / (1 + filt_step * (1 - filt));
        target = running * goal + (1 - running) * f_start;
        rate = running / tau + (1 - running) / 1e-9;
        I(freq) <+ 1e-12 * ddt(V(freq));
        I(freq) <+ 1e-12 * rate * (V(freq) - 1e-9 * target);

        I(phase) <+ 1e-12 * ddt(V(phase));
        I(phase) <+ -1e-3 * running * V(freq) + 1e-3 * (1 - enabled) * (V(phase) - 0.75);

        // high for exactly the duty fraction of each cycle, from the rising edge at each integer phase
        sharp = 30;
        level = step(cos(2 * `M_PI * (V(phase) - 0.5 * duty)) - cos(`M_PI * duty), 1 / sharp);
        I(CLK, VSS) <+ (V(CLK, VSS) - vdd * enabled * gate * level) / r_out;
        I(READY, VSS) <+ (V(READY, VSS) - vdd * enabled * ready) / r_out;

        I(VDD, VSS) <+ enabled * (idd_bias + running * idd_per_hz * 1e9 * V(freq)) + (1 - enabled) * idd_off;
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule
