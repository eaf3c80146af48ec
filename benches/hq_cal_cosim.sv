// hq_cal with one input and one output vector, as d_cosim runs it inside the closed-loop decks.
`timescale 1ns/1ps

module hq_cal_cosim (
    input  logic [12:0] in_v,   // clk rst_n pd start manual fc_in[6:0] cmp
    output logic [13:0] out_v   // fc[6:0] inj injb az cmp_clk en done fail
);

    logic [6:0] fc;
    logic inj, injb, az, cmp_clk, en, done, fail;

    hq_cal calibration (
        .clk(in_v[12]), .rst_n(in_v[11]), .pd(in_v[10]), .start(in_v[9]), .manual(in_v[8]),
        .fc_in(in_v[7:1]), .cmp(in_v[0]),
        .fc, .inj, .injb, .az, .cmp_clk, .en, .done, .fail
    );

    assign out_v = {fc, inj, injb, az, cmp_clk, en, done, fail};

endmodule
