// Heiquad's fp calibration: a successive approximation over fc from a 2.0 MHz injection and comparator.
`timescale 1ns/1ps

module hq_cal #(
    parameter logic [6:0] RESET_CODE = 7'd32
) (
    input  logic       clk,      // 16 MHz reference
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       manual,
    input  logic [6:0] fc_in,
    input  logic       cmp,      // 1: LP fell from T/4 to 3T/4, fp below f_ref
    output logic [6:0] fc,
    output logic       inj,
    output logic       injb,
    output logic       az,
    output logic       cmp_clk,
    output logic       en,
    output logic       done,
    output logic       fail
);

    // CLOCKS
    // In pd a static AND holds the clock low at the input, so that nothing toggles with clk
    // running: the gating cell's own two clock inverters would draw 227 nA at tt (C5). pd is
    // asynchronous to clk, so an edge of pd may cut or start one clock pulse short; it reaches
    // flip-flops that hold (code, done, fail) or that pd clears, whose release is synchronized.
    // The kit's clock-gating cell behind it stops the search's clock between calibrations, so in
    // the idle state only the four flip-flops on rclk run, which watch start and the release.
    logic rclk, gclk, clock_on;
    sg13g2_and2_1 clock_stop (.X(rclk), .A(clk), .B(!pd));
    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(rclk), .GATE(clock_on));

    // RESETS
    // pd clears the search at once and is released on the running clock, two clocks after pd
    // falls, when the search's supply is long up. The code, done and fail are cleared by rst_n
    // only, so a calibrated code survives power-down.
    logic clear_n, run_n_meta, run_n;
    assign clear_n = rst_n && !pd;
    always_ff @(posedge rclk or negedge clear_n)
        if (!clear_n) {run_n, run_n_meta} <= 2'b00;
        else              {run_n, run_n_meta} <= {run_n_meta, 1'b1};

    // SEARCH
    // The search has a supply of its own (vdd_search), which a header switch turns off in pd.
    logic       search_clock_on, search_inj, search_injb, search_az, search_cmp_clk, search_en;
    logic       search_load, search_done, search_fail;
    logic [6:0] search_code;

    logic [6:0] code;

    hq_cal_search search (
        .rclk, .gclk, .run_n, .start, .manual, .cmp, .code,
        .clock_on(search_clock_on), .inj(search_inj), .injb(search_injb), .az(search_az),
        .cmp_clk(search_cmp_clk), .en(search_en),
        .load(search_load), .code_next(search_code), .done_next(search_done), .fail_next(search_fail)
    );

    // ISOLATION
    // Every line out of the search passes an AND with run_n, which pd clears at once and which
    // rises two clocks after pd falls. A powered-down search's floating outputs then reach neither
    // the filter nor an always-on gate, and the gating cell's GATE is held low while the search's
    // supply comes up and its flip-flops leave reset.
    localparam int LINES = 16;
    logic [LINES-1:0] from_search, isolated;
    logic             load, done_next, fail_next;
    logic [6:0]       code_next;
    assign from_search = {search_clock_on, search_inj, search_injb, search_az, search_cmp_clk,
                          search_en, search_load, search_code, search_done, search_fail};
    for (genvar line = 0; line < LINES; line++) begin : isolation
        sg13g2_and2_1 gate (.X(isolated[line]), .A(from_search[line]), .B(run_n));
    end
    assign {clock_on, inj, injb, az, cmp_clk, en, load, code_next, done_next, fail_next} = isolated;

    // CODE, DONE AND FAIL
    // The search's load strobe gates their clock, since one clock gate leaks less than a hold
    // multiplexer on each flip-flop. In pd the strobe is isolated low, so no edge reaches them.
    logic code_clock;
    sg13g2_lgcp_1 code_gate (.GCLK(code_clock), .CLK(gclk), .GATE(load));

    always_ff @(posedge code_clock or negedge rst_n)
        if (!rst_n) begin
            code <= RESET_CODE;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            code <= code_next;
            done <= done_next;
            fail <= fail_next;
        end

    assign fc = manual ? fc_in : code;

endmodule


// The search, on its switched supply, held in reset by run_n.
module hq_cal_search #(
    parameter int DECISIONS = 6,      // decisions a round, even, so that a round can tie
    parameter int ROUNDS = 4,         // rounds of decisions before a tied bit raises fail
    parameter int WAKE_CLOCKS = 320   // 20 us at 16 MHz for the filter to wake from pd
) (
    input  logic       rclk,
    input  logic       gclk,
    input  logic       run_n,
    input  logic       start,
    input  logic       manual,
    input  logic       cmp,
    input  logic [6:0] code,
    output logic       clock_on,
    output logic       inj,
    output logic       injb,
    output logic       az,
    output logic       cmp_clk,
    output logic       en,
    output logic       load,
    output logic [6:0] code_next,
    output logic       done_next,
    output logic       fail_next
);

    // SETTLING WAIT
    // Periods of 2.0 MHz before the decisions on bit k: a trial that moves fp by 2^k codes
    // settles to a tenth of a code in (2Q/w0) ln(10 x 2^k), 3.02 periods a time constant at Q 9.5.
    function automatic logic [4:0] settle_periods(input logic [2:0] bit_index);
        case (bit_index)
            3'd6:    return 5'd20;
            3'd5:    return 5'd18;
            3'd4:    return 5'd16;
            3'd3:    return 5'd14;
            3'd2:    return 5'd12;
            3'd1:    return 5'd10;
            default: return 5'd7;
        endcase
    endfunction

    // STATE
    logic       searching;
    logic [8:0] wake_count;
    logic       wake_done;
    logic       start_seen, request;
    logic [2:0] phase;           // eighth of the 2.0 MHz period
    logic [2:0] bit_index;
    logic [4:0] wait_count;
    logic       deciding;
    logic [2:0] decision_count;
    logic [2:0] ones;
    logic [1:0] round;
    logic       tied;

    assign wake_done = (wake_count == WAKE_CLOCKS[8:0]);

    // one decision is read at the edge that ends phase 6, 62.5 ns after cmp_clk rose
    logic last_phase, decision_edge, round_over;
    logic [2:0] ones_now;
    assign last_phase    = (phase == 3'd7);
    assign decision_edge = searching && deciding && (phase == 3'd6);
    assign ones_now      = ones + {2'b00, cmp};
    assign round_over    = decision_edge && (decision_count == DECISIONS - 1);

    logic keep, drop, tie;
    assign keep = 2 * ones_now > DECISIONS;
    assign drop = 2 * ones_now < DECISIONS;
    assign tie  = !keep && !drop;

    logic begin_search;
    assign begin_search = !searching && request && wake_done && !manual;

    // WAKE COUNT AND START REQUEST
    // start is watched on the running clock; the search's clock runs while the wake count runs,
    // a request waits or a search goes on. clock_on comes from flip-flops only, so it is settled
    // long before the gating cell's latch closes.
    always_ff @(posedge rclk or negedge run_n)
        if (!run_n) begin
            start_seen <= 1'b0;
            request    <= 1'b0;
        end else begin
            start_seen <= start;
            if (manual || begin_search) request <= 1'b0;
            else if (start && !start_seen && !searching) request <= 1'b1;
        end

    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) wake_count <= '0;
        else if (!wake_done) wake_count <= wake_count + 9'd1;

    assign clock_on = !wake_done || request || searching;

    // SEARCH
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            searching      <= 1'b0;
            phase          <= '0;
            bit_index      <= 3'd6;
            wait_count     <= '0;
            deciding       <= 1'b0;
            decision_count <= '0;
            ones           <= '0;
            round          <= '0;
            tied           <= 1'b0;
        end else if (begin_search) begin
            searching      <= 1'b1;
            phase          <= '0;
            bit_index      <= 3'd6;
            wait_count     <= settle_periods(3'd6) - 5'd1;
            deciding       <= 1'b0;
            decision_count <= '0;
            ones           <= '0;
            round          <= '0;
            tied           <= 1'b0;
        end else if (searching && manual) begin
            searching <= 1'b0;
            phase     <= '0;
        end else if (searching) begin
            phase <= phase + 3'd1;

            if (last_phase && !deciding) begin
                if (wait_count == 0) deciding <= 1'b1;
                else wait_count <= wait_count - 5'd1;
            end

            if (decision_edge) begin
                decision_count <= round_over ? 3'd0 : decision_count + 3'd1;
                ones           <= round_over ? 3'd0 : ones_now;
            end

            if (round_over) begin
                if (tie && round != ROUNDS - 1) begin
                    round <= round + 2'd1;
                end else begin
                    round    <= '0;
                    deciding <= 1'b0;
                    if (tie) tied <= 1'b1;
                    if (bit_index == 0) begin
                        searching <= 1'b0;
                    end else begin
                        bit_index  <= bit_index - 3'd1;
                        wait_count <= settle_periods(bit_index - 3'd1);
                    end
                end
            end
        end

    // CODE, DONE AND FAIL
    // Each bit is kept on a majority of 1 (fp below f_ref). A tied bit is dropped, and the last
    // bit rounds down, since the injection's compression puts the criterion above the small-signal fp.
    logic [6:0] trial_bit;
    assign trial_bit = 7'd1 << bit_index;

    logic finish;
    assign finish = round_over && !(tie && round != ROUNDS - 1) && bit_index == 0;

    logic update;
    assign update = round_over && !manual && !(tie && round != ROUNDS - 1);
    assign load = begin_search || update;

    always_comb begin
        code_next = code;
        if (begin_search) begin
            code_next = 7'd64;
        end else begin
            if (!keep) code_next[bit_index] = 1'b0;
            if (bit_index != 0) code_next[bit_index - 3'd1] = 1'b1;
        end
    end

    assign done_next = finish;
    assign fail_next = finish && (tied || tie
                     || ({code[6:1], keep} <= 7'd2) || ({code[6:1], keep} >= 7'd125));

    // CLOCKS TO THE FILTER
    // inj, injb, az and cmp_clk come from one bank on one edge, so the sampling instants sit at
    // fixed eighths of the injection's period. en rises with the first edges of inj and az.
    // az runs through the wait as well, so LP sees one load from the first period on; the
    // latch fires in decision periods only.
    logic [2:0] phase_next;
    logic       run_next;
    assign run_next   = begin_search || (searching && !manual && !finish);
    assign phase_next = begin_search ? 3'd0 : phase + 3'd1;

    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) {inj, injb, az, cmp_clk, en} <= '0;
        else begin
            en      <= run_next;
            inj     <= run_next && !phase_next[2];
            injb    <= run_next && phase_next[2];
            az      <= run_next && (phase_next[2:1] == 2'b00);
            cmp_clk <= run_next && deciding && (phase_next == 3'd6);
        end

endmodule
