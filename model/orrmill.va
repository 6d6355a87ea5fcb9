`include "disciplines.vams"
`include "constants.vams"

// Every state is a voltage across a unit conductance, so a branch current reads
// tau dv/dt + v - input and the node equation is the state equation.

module orrmill(inp, inn, divp, divn);
    inout inp, inn, divp, divn;
    electrical inp, inn, divp, divn;
    electrical lag_1, lag_2, delay_state, coupling, lo;

    parameter real gain = 1.9 from (0:inf);
    parameter real load_pole = 133.3e-12 from (0:inf);
    parameter real lag_pole_1 = 133.3e-12 from [0:inf);
    parameter real lag_pole_2 = 133.3e-12 from [0:inf);
    parameter real lag_zero = 0 from [0:inf);
    parameter real lag_load = 0 from [0:inf);
    parameter real delay = 0 from [0:inf);
    parameter real coupling_corner = 75e6 from [0:inf);
    parameter real switching_voltage = 0.15 from (0:inf);
    parameter real load_swing = 0.7 from (0:inf);
    parameter real rf_peak = 8 from (0:inf);
    parameter real rf_limit = 1 from (0:inf);
    parameter integer limited = 1 from [0:1];

    // gain is defined at this input and amplitude (Vpp)
    parameter real reference_input = 2.4e9 from (0:inf);
    parameter real reference_amplitude = 0.4 from (0:inf);

    real fundamental, omega, magnitude, path_gain, real_part, imaginary_part;
    real phase, crest, drive, lead, lagged, delayed;
    integer k;

    analog begin
        // path gain from the loop gain
        fundamental = 0;
        for (k = 0; k < 512; k = k + 1) begin
            phase = `M_TWO_PI * k / 512;
            crest = rf_peak * cos(phase);
            if (limited)
                crest = rf_limit * tanh(crest / rf_limit);
            fundamental = fundamental + 2 * crest * cos(phase) / 512;
        end

        // load and first lag pole as one ladder: (1 + s load_pole)(1 + s lag_pole_1) + s lag_load lag_pole_1
        omega = `M_PI * reference_input;
        real_part = 1 - pow(omega, 2) * load_pole * lag_pole_1;
        imaginary_part = omega * (load_pole + lag_pole_1 + lag_load * lag_pole_1);
        magnitude = 1 / sqrt(pow(real_part, 2) + pow(imaginary_part, 2));
        magnitude = magnitude / sqrt(1 + pow(omega * lag_pole_2, 2));
        if (lag_pole_1 > 0)
            magnitude = magnitude * sqrt(1 + pow(omega * lag_zero, 2));
        if (coupling_corner > 0)
            magnitude = magnitude * omega / sqrt(pow(omega, 2) + pow(`M_TWO_PI * coupling_corner, 2));
        path_gain = gain * switching_voltage / (fundamental / 2 * load_swing * magnitude);

        // rf drive
        drive = rf_peak * V(inp, inn) / (reference_amplitude / 2);
        if (limited)
            drive = rf_limit * tanh(drive / rf_limit);

        // mixer into the load pole, which the lag stage's input RC also loads
        I(divp, divn) <+ V(divp, divn) - load_swing * drive * tanh(V(lo) / switching_voltage);
        I(divp, divn) <+ lag_load * (V(divp, divn) - V(lag_1) / path_gain);
        I(divp, divn) <+ load_pole * ddt(V(divp, divn));

        // common mode held at ground, no differential current
        I(divp) <+ (V(divp) + V(divn)) / 2;
        I(divn) <+ (V(divp) + V(divn)) / 2;

        // lag stage, (1 - s lag_zero) / (1 + s lag_pole_1) in the first section
        I(lag_1) <+ V(lag_1) - path_gain * V(divp, divn);
        I(lag_1) <+ lag_pole_1 * ddt(V(lag_1));
        lead = 0;
        if (lag_pole_1 > 0)
            lead = lag_zero / lag_pole_1;
        lagged = (1 + lead) * V(lag_1) - lead * path_gain * V(divp, divn);
        I(lag_2) <+ V(lag_2) - lagged;
        I(lag_2) <+ lag_pole_2 * ddt(V(lag_2));

        // first-order all-pass
        I(delay_state) <+ V(delay_state) - V(lag_2);
        I(delay_state) <+ delay / 2 * ddt(V(delay_state));
        delayed = 2 * V(delay_state) - V(lag_2);

        // coupling high-pass
        if (coupling_corner > 0) begin
            I(coupling) <+ V(coupling) - delayed;
            I(coupling) <+ ddt(V(coupling)) / (`M_TWO_PI * coupling_corner);
        end else
            I(coupling) <+ V(coupling);
        V(lo) <+ delayed - V(coupling);
    end
endmodule
