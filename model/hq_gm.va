`include "constants.vams"
`include "disciplines.vams"

module hq_gm(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical x;

    parameter real gm = 50e-6 from (0:inf);        // S, small-signal Gm at 2 MHz
    parameter real vlin = 0.3 from (0:inf);        // V, input range of the tanh law
    parameter real tau = 0 from [-1e-6:1e-6];      // s, excess-phase pole, a zero if negative
    parameter real gout = 0 from [0:inf);          // S, a side, to ref
    parameter real cout = 0 from [0:inf);          // F, a side, to ref
    parameter real cin = 0 from [0:inf);           // F, a side, to ref
    parameter real fnoise = 0 from [0:inf);        // output current noise over 4kT gm

    analog begin
        // EXCESS PHASE
        // x carries the limited input through one pole: a 1 ohm node with tau farads.
        // A cell whose Gm leads (a degeneration zero) gets the zero instead.
        I(x) <+ V(x) - vlin * tanh(V(inp, inn) / vlin);
        I(x) <+ ddt(max(tau, 0) * V(x));

        // TRANSCONDUCTANCE
        // a floating branch, so the cell sources no common-mode current
        I(outn, outp) <+ gm * (V(x) + max(-tau, 0) * ddt(V(x)));

        // NOISE
        I(outn, outp) <+ white_noise(4 * `P_K * $temperature * fnoise * gm, "thermal");

        // OUTPUT
        I(outp, ref) <+ gout * V(outp, ref) + cout * ddt(V(outp, ref));
        I(outn, ref) <+ gout * V(outn, ref) + cout * ddt(V(outn, ref));

        // INPUT
        I(inp, ref) <+ cin * ddt(V(inp, ref));
        I(inn, ref) <+ cin * ddt(V(inn, ref));
    end
endmodule
