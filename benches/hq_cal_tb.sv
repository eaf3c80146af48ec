// Self-checking testbench of hq_cal, with a behavioural filter and comparator around it.
`timescale 1ns/1ps

module hq_cal_tb;

    localparam real TCLK = 62.5;            // 16 MHz
    localparam real TAU = 1512.0;           // 2Q/w0 at Q 9.5
    localparam real LIMIT = 100000.0;       // calibration time limit
    localparam int DECISIONS = 6;
    localparam int ROUNDS = 4;
    localparam int WAKE_CLOCKS = 320;
    localparam int WAKE_LATENCY = 4;        // clocks of synchroniser and start edge after the wait
    localparam logic [6:0] RESET_CODE = 7'd32;

    // CASES
    localparam int TARGETS = 0, EDGES = 1, WINDOW = 2, NOISY = 3, MANUAL = 4, RESET = 5,
                   UNKNOWN = 6, PD = 7, RESTART = 8, CLOCK_STOP = 9, FAIL_TIE = 10,
                   FAIL_LOW = 11, FAIL_HIGH = 12, IDLE = 13, CASES = 14;

    function automatic string case_name(input int which);
        case (which)
            TARGETS:    return "targets";
            EDGES:      return "edges";
            WINDOW:     return "window";
            NOISY:      return "noisy";
            MANUAL:     return "manual";
            RESET:      return "reset";
            UNKNOWN:    return "unknown";
            PD:         return "pd";
            RESTART:    return "restart";
            CLOCK_STOP: return "clock_stop";
            FAIL_TIE:   return "fail_tie";
            FAIL_LOW:   return "fail_low";
            FAIL_HIGH:  return "fail_high";
            default:    return "idle";
        endcase
    endfunction

    int failures [0:CASES-1];

    // The first misses of a case are printed, the rest only counted.
    task automatic miss(input int which, input string what);
        failures[which]++;
        if (failures[which] <= 5)
            $display("miss %s at %0.3f us: %s", case_name(which), $realtime / 1000.0, what);
    endtask

    // DUT
    logic       clk = 1'b0;
    logic       rst_n, pd, start, manual;
    logic [6:0] fc_in;
    logic       cmp;
    logic [6:0] fc;
    logic       inj, injb, az, cmp_clk, en, done, fail;

    hq_cal dut (
        .clk, .rst_n, .pd, .start, .manual, .fc_in, .cmp,
        .fc, .inj, .injb, .az, .cmp_clk, .en, .done, .fail
    );

    wire [13:0] outputs = {fc, inj, injb, az, cmp_clk, en, done, fail};
    wire [4:0]  clocks_out = {inj, injb, az, cmp_clk, en};

    // CLOCK
    // The clock holds its level while stopped and resumes on the same grid.
    bit clock_on = 1'b1;
    always #(TCLK / 2) if (clock_on) clk = !clk;

    int  clocks = 0;                        // rising edges of clk
    real last_rise = 0.0;
    always @(posedge clk) begin
        clocks++;
        last_rise = $realtime;
    end

    // SEARCH TIMES
    real t_start = -1.0, t_first = -1.0, t_done = -1.0;
    int  en_clock = 0, done_clock = 0;
    always @(posedge en) begin
        t_first = $realtime;
        en_clock = clocks;
    end
    always @(posedge done) begin
        t_done = $realtime;
        done_clock = clocks;
    end

    // FILTER
    // The filter's state is kept as the code it has settled to, which relaxes toward fc with
    // the time constant of the envelope. fp/f_ref = ((32 + code)/(32 + c_star))^0.45.
    real c_star = 64.5;
    real x_from = 32.0, x_to = 32.0, x_since = 0.0;

    function automatic real settled_code(input real t);
        return x_to + (x_from - x_to) * $exp(-(t - x_since) / TAU);
    endfunction

    always @(fc)
        if (!$isunknown(fc)) begin
            x_from  = settled_code($realtime);
            x_to    = fc;
            x_since = $realtime;
        end

    function automatic real signal_of(input real code);
        return ((32.0 + code) / (32.0 + c_star)) ** 0.45 - 1.0;
    endfunction

    // COMPARATOR
    // cmp = 1 when fp is below f_ref. The decision appears 2 ns after cmp_clk rises and is
    // held until the next one; en = 0 clears it.
    localparam int MODEL = 0, ALTERNATE = 1, LOW = 2, HIGH = 3, SCRIPT = 4;
    int    mode = MODEL;
    real   sigma = 0.0;                     // noise, in codes at c_star
    real   offset = 0.0;                    // in codes at c_star
    int    seed = 20250;
    logic  latch = 1'b0;
    logic  alternate = 1'b0;
    logic [6:0] script_keep = '0;

    assign cmp = en && latch;

    always @(en) if (!en) latch = 1'b0;

    // SCHEDULE
    // settling wait of bit k, in periods of 2.0 MHz
    function automatic int settle(input int k);
        case (k)
            6:       return 20;
            5:       return 18;
            4:       return 16;
            3:       return 14;
            2:       return 12;
            1:       return 10;
            default: return 7;
        endcase
    endfunction

    // period of the last decision on bit k from the search's first period, `rounds` rounds a bit
    function automatic int last_period(input int k, input int rounds);
        int period = -1;
        for (int b = 6; b >= k; b--) period += settle(b) + DECISIONS * rounds;
        return period;
    endfunction

    // Scripted answers for the decision window: in the decision periods of a bit the majority
    // follows script_keep, and every other run of as many periods before them ties, so a window
    // read one or more periods early shows as a retried round.
    function automatic logic script_value(input int period);
        int first, distance;
        logic value;
        for (int b = 6; b >= 0; b--) begin
            first = last_period(b, 1) - (DECISIONS - 1);
            if (period < first) begin
                distance = (first - period - 1) % DECISIONS;
                value = (distance >= 1) && (distance <= DECISIONS / 2);
                return script_keep[b] ? value : !value;
            end
            if (period < first + DECISIONS)
                return script_keep[b] ? (period != first) : (period == first);
        end
        return 1'b0;
    endfunction

    always @(posedge cmp_clk) begin
        logic decision;
        real unit, value;
        case (mode)
            ALTERNATE: begin
                alternate = !alternate;
                decision = alternate;
            end
            LOW:    decision = 1'b0;
            HIGH:   decision = 1'b1;
            SCRIPT: decision = script_value((clocks - en_clock) / 8);
            default: begin
                unit = signal_of(c_star + 0.5) - signal_of(c_star - 0.5);
                value = signal_of(settled_code($realtime))
                      + unit * (offset + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6);
                decision = value < 0.0;
            end
        endcase
        #2 if (en) latch = decision;

        // A scripted answer is valid only until just after the edge that ends phase 6, so a
        // logic that reads at another edge reads the opposite.
        if (mode == SCRIPT) begin
            @(posedge clk);
            #5 if (en) latch = !decision;
        end
    end

    // UNKNOWN OUTPUTS
    always @(outputs) begin
        #0.001;
        if ($isunknown(outputs)) miss(UNKNOWN, $sformatf("outputs %b", outputs));
    end

    // SAMPLING EDGES
    // inj, injb, az, cmp_clk and en change only on a rising edge of clk and follow the phase
    // table, counted in clock edges from the one that raised en.
    bit edges_on = 1'b0;
    bit in_search = 1'b0;

    always @(clocks_out)
        if (edges_on && $realtime != last_rise)
            miss(EDGES, $sformatf("clocks %b changed between edges of clk", clocks_out));

    always @(posedge clk) begin
        int phase;
        logic [4:0] want;
        #0.001;
        if (edges_on) begin
            phase = (clocks - en_clock) % 8;
            if (!in_search && en) in_search = 1'b1;
            if (in_search && done && !en) begin
                want = '0;
                in_search = 1'b0;
                if (phase != 7) miss(EDGES, $sformatf("done in phase %0d", phase));
            end else if (in_search) begin
                want = {phase < 4, phase >= 4, phase < 2, phase == 6 && dut.search.deciding, 1'b1};
            end else begin
                want = '0;
            end
            if (clocks_out !== want)
                miss(EDGES, $sformatf("phase %0d: inj injb az cmp_clk en %b, expected %b",
                                      phase, clocks_out, want));
        end else begin
            in_search = 1'b0;
        end
    end

    // FC LOG
    bit         log_on = 1'b0;
    int         log_count = 0;
    int         log_clock [0:31];
    logic [6:0] log_code [0:31];

    always @(fc)
        if (log_on) begin
            if (log_count < 32) begin
                log_clock[log_count] = clocks;
                log_code[log_count] = fc;
            end
            log_count++;
        end

    // IDLE WATCH
    wire [33:0] inner = {dut.search.phase, dut.search.bit_index, dut.search.wait_count,
                         dut.search.deciding, dut.search.decision_count, dut.search.ones,
                         dut.search.round, dut.search.tied, dut.search.searching,
                         dut.search.wake_count, dut.search.request, dut.run_n, dut.run_n_meta};
    bit idle_on = 1'b0, gclk_on = 1'b0;
    int idle_changes = 0;
    always @(inner, outputs) if (idle_on) idle_changes++;
    // the search's clock stops in every idle state, and the running clock too in pd
    always @(dut.gclk) if (gclk_on) idle_changes++;
    always @(dut.rclk) if (gclk_on && pd) idle_changes++;

    task automatic watch_idle(input int which, input int count, input bit with_gclk, input string state);
        @(posedge clk);
        #1;
        idle_changes = 0;
        idle_on = 1'b1;
        gclk_on = with_gclk;
        repeat (count) @(posedge clk);
        idle_on = 1'b0;
        gclk_on = 1'b0;
        if (idle_changes != 0)
            miss(which, $sformatf("%0d changes in %0d clocks %s", idle_changes, count, state));
    endtask

    // STEPS
    task automatic clocks_wait(input int count);
        repeat (count) @(posedge clk);
    endtask

    // drive an input 20 ns after a rising edge of clk
    task automatic after_edge;
        @(posedge clk);
        #20;
    endtask

    logic [6:0] code_before;

    task automatic pulse_start;
        @(negedge clk);
        code_before = fc;
        log_count = 0;
        log_on = 1'b1;
        start = 1'b1;
        t_start = $realtime;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_done(input int which, input int limit);
        int count = 0;
        while (!(done && t_done > t_start) && count < limit) begin
            @(posedge clk);
            count++;
        end
        #0.001;
        log_on = 1'b0;
        if (!(done && t_done > t_start)) miss(which, $sformatf("no done within %0d clocks", limit));
    endtask

    task automatic search(input int which);
        pulse_start;
        wait_done(which, 2500);
    endtask

    // The clock edges of fc's steps and of done for a search that keeps the bits in keep,
    // each bit decided after `rounds` rounds, and the flags at the end. A prompt search began
    // on a start edge with the wake-up wait over, and a timed one also ran with clk unbroken.
    task automatic check_search(input int which, input logic [6:0] keep, input int rounds,
                                input bit fail_expected, input bit prompt, input bit timed);
        logic [6:0] code, next;
        int expected_count, edge_clock;
        int want_clock [0:15];
        logic [6:0] want_code [0:15];

        if (prompt && !(t_first > t_start && t_first - t_start <= 2 * TCLK))
            miss(which, $sformatf("search began %0.1f ns after start", t_first - t_start));

        expected_count = 0;
        code = 7'd64;
        if (code_before != code) begin
            want_clock[0] = en_clock;
            want_code[0] = code;
            expected_count = 1;
        end
        for (int k = 6; k >= 0; k--) begin
            next = code;
            if (!keep[k]) next[k] = 1'b0;
            if (k > 0) next[k - 1] = 1'b1;
            if (next != code) begin
                want_clock[expected_count] = en_clock + 8 * last_period(k, rounds) + 7;
                want_code[expected_count] = next;
                expected_count++;
            end
            code = next;
        end

        if (log_count != expected_count) begin
            miss(which, $sformatf("fc stepped %0d times, expected %0d", log_count, expected_count));
        end else begin
            for (int i = 0; i < expected_count; i++)
                if (log_clock[i] != want_clock[i] || log_code[i] != want_code[i])
                    miss(which, $sformatf("fc step %0d to %0d at clock %0d, expected %0d at clock %0d",
                                          i, log_code[i], log_clock[i] - en_clock,
                                          want_code[i], want_clock[i] - en_clock));
        end

        edge_clock = 8 * last_period(0, rounds) + 7;
        if (done_clock - en_clock != edge_clock)
            miss(which, $sformatf("done %0d clocks after the first edge of inj, expected %0d",
                                  done_clock - en_clock, edge_clock));
        if (fc !== keep || done !== 1'b1 || fail !== fail_expected)
            miss(which, $sformatf("fc %0d done %b fail %b, expected fc %0d done 1 fail %b",
                                  fc, done, fail, keep, fail_expected));
        if (timed && t_done - t_start > LIMIT)
            miss(which, $sformatf("%0.3f us from start to done", (t_done - t_start) / 1000.0));
    endtask

    // count the edges of clk from now until en rises, up to limit; -1 if it does not
    task automatic clocks_to_search(output int count, input int limit);
        int from;
        from = clocks;
        count = -1;
        while (!en && clocks - from < limit) @(posedge clk);
        #0.001;
        if (en) count = en_clock - from;
    endtask

    // A search started by an edge kept through the wake-up wait begins 320 clocks after the
    // release, plus the synchroniser's and the start edge's latency.
    int release_clock;

    task automatic release_wait(input int which, input string what);
        int count;
        clocks_to_search(count, 2 * WAKE_CLOCKS);
        if (count >= 0) count = en_clock - release_clock;
        $display("%s: search began %0d clocks after the release", case_name(which), count);
        if (count < WAKE_CLOCKS || count > WAKE_CLOCKS + WAKE_LATENCY)
            miss(which, $sformatf("search began %0d clocks after %s", count, what));
    endtask

    task automatic held_start_search(input int which, input logic [6:0] keep, input string what);
        int count;
        code_before = fc;
        log_count = 0;
        log_on = 1'b1;
        t_start = $realtime;
        release_wait(which, what);
        wait_done(which, 2500);
        check_search(which, keep, 1, 1'b0, 1'b0, 1'b0);
        clocks_to_search(count, 400);
        if (count >= 0) miss(which, "start held high began a second search");
        @(negedge clk) start = 1'b0;
    endtask

    function automatic bit clocks_low;
        return {inj, injb, az, cmp_clk, en} === 5'b0;
    endfunction

    // SEQUENCE
    real longest;
    int  count, total, target;
    logic [6:0] held;

    initial begin
        rst_n = 1'b0;
        pd = 1'b0;
        start = 1'b0;
        manual = 1'b0;
        fc_in = 7'd0;
        for (int i = 0; i < CASES; i++) failures[i] = 0;

        // RESET FROM TIME 0
        #0.001;
        if ($isunknown(outputs)) miss(UNKNOWN, $sformatf("outputs %b at time 0", outputs));
        if (outputs !== {RESET_CODE, 7'b0}) miss(RESET, $sformatf("outputs %b in reset", outputs));
        clocks_wait(10);
        #20 rst_n = 1'b1;
        release_clock = clocks;

        // a start edge during the wake-up wait is kept and taken when the wait ends
        c_star = 10.5;
        clocks_wait(50);
        pulse_start;
        release_wait(RESET, "rst_n rose");
        wait_done(RESET, 2500);
        check_search(RESET, 7'd10, 1, 1'b0, 1'b0, 1'b0);

        // EVERY TARGET
        edges_on = 1'b1;
        longest = 0.0;
        for (target = 0; target < 128; target++) begin
            c_star = target + 0.5;
            search(TARGETS);
            check_search(TARGETS, target, 1, target <= 2 || target >= 125, 1'b1, 1'b1);
            if (t_done - t_start > longest) longest = t_done - t_start;
            clocks_wait(3);
        end
        $display("targets: longest time from start to done %0.4f us", longest / 1000.0);

        // IDLE AFTER DONE
        watch_idle(IDLE, 1100, 1'b1, "after done");

        // DECISION WINDOW
        mode = SCRIPT;
        for (int i = 0; i < 4; i++) begin
            case (i)
                0: script_keep = 7'b1011001;
                1: script_keep = 7'b0100110;
                2: script_keep = 7'b1010101;
                default: script_keep = 7'b0101010;
            endcase
            search(WINDOW);
            check_search(WINDOW, script_keep, 1, 1'b0, 1'b1, 1'b1);
            clocks_wait(3);
        end
        mode = MODEL;

        // NOISY COMPARATOR
        sigma = 1.0 / 3.0;
        offset = 0.25;
        longest = 0.0;
        count = 0;
        for (target = 0; target < 128; target++) begin
            c_star = target + 0.5;
            search(NOISY);
            if (fc != target) count++;
            if (fc > target + 1 || fc + 1 < target || !done)
                miss(NOISY, $sformatf("fc %0d done %b at target %0d", fc, done, target));
            if (t_done - t_start > LIMIT)
                miss(NOISY, $sformatf("%0.3f us from start to done", (t_done - t_start) / 1000.0));
            if (t_done - t_start > longest) longest = t_done - t_start;
            clocks_wait(3);
        end
        $display("noisy: %0d of 128 codes off the target, longest time from start to done %0.4f us",
                 count, longest / 1000.0);
        sigma = 0.0;
        offset = 0.0;

        // FAIL CASES
        mode = ALTERNATE;
        search(FAIL_TIE);
        check_search(FAIL_TIE, 7'd0, ROUNDS, 1'b1, 1'b1, 1'b0);
        $display("fail_tie: %0.4f us from start to done", (t_done - t_start) / 1000.0);
        clocks_wait(3);
        mode = LOW;
        search(FAIL_LOW);
        check_search(FAIL_LOW, 7'd0, 1, 1'b1, 1'b1, 1'b1);
        clocks_wait(3);
        mode = HIGH;
        search(FAIL_HIGH);
        check_search(FAIL_HIGH, 7'd127, 1, 1'b1, 1'b1, 1'b1);
        clocks_wait(3);
        mode = MODEL;

        // START DURING A SEARCH
        // Three more start edges inside a search change neither its code nor its time, and
        // none is taken after done.
        c_star = 93.5;
        search(RESTART);
        check_search(RESTART, 7'd93, 1, 1'b0, 1'b1, 1'b1);
        longest = t_done - t_start;
        clocks_wait(3);
        pulse_start;
        fork
            begin
                for (int i = 0; i < 3; i++) begin
                    clocks_wait(300);
                    @(negedge clk) start = 1'b1;
                    clocks_wait(2);
                    @(negedge clk) start = 1'b0;
                end
            end
            wait_done(RESTART, 2500);
        join
        check_search(RESTART, 7'd93, 1, 1'b0, 1'b1, 1'b1);
        if (t_done - t_start != longest)
            miss(RESTART, $sformatf("%0.4f us from start to done, %0.4f us without the edges",
                                    (t_done - t_start) / 1000.0, longest / 1000.0));
        clocks_wait(2);
        clocks_to_search(count, 400);
        if (count >= 0) miss(RESTART, "a search began after done");
        edges_on = 1'b0;

        // MANUAL
        manual = 1'b1;
        for (int i = 0; i < 5; i++) begin
            after_edge;
            fc_in = (i * 53 + 7) % 128;
            #0.001;
            if (fc !== fc_in) miss(MANUAL, $sformatf("fc %0d with fc_in %0d", fc, fc_in));
        end
        pulse_start;
        clocks_to_search(count, 400);
        if (count >= 0 || done !== 1'b1) miss(MANUAL, "start taken in manual");
        watch_idle(IDLE, 1100, 1'b1, "in manual");
        after_edge;
        manual = 1'b0;
        #0.001;
        if (fc !== 7'd93) miss(MANUAL, $sformatf("fc %0d after manual, expected 93", fc));
        clocks_to_search(count, 400);
        if (count >= 0) miss(MANUAL, "a start edge from manual was taken after it");

        // a search in progress is aborted
        c_star = 60.5;
        pulse_start;
        clocks_wait(400);
        after_edge;
        manual = 1'b1;
        fc_in = 7'd17;
        #0.001;
        if (fc !== 7'd17) miss(MANUAL, $sformatf("fc %0d at once with fc_in 17", fc));
        @(posedge clk);
        #0.001;
        if (!clocks_low() || done !== 1'b0)
            miss(MANUAL, $sformatf("inj injb az cmp_clk en %b done %b after one edge in manual",
                                   clocks_out, done));
        watch_idle(MANUAL, 1100, 1'b1, "after an abort by manual");
        after_edge;
        manual = 1'b0;
        clocks_wait(10);
        if (en !== 1'b0 || done !== 1'b0) miss(MANUAL, "the aborted search went on");
        search(MANUAL);
        check_search(MANUAL, 7'd60, 1, 1'b0, 1'b1, 1'b1);

        // PD AFTER DONE
        after_edge;
        pd = 1'b1;
        #0.001;
        if (fc !== 7'd60 || done !== 1'b1 || fail !== 1'b0 || !clocks_low())
            miss(PD, $sformatf("outputs %b in pd after done", outputs));
        watch_idle(IDLE, 1100, 1'b1, "in pd");
        after_edge;
        pd = 1'b0;
        clocks_to_search(count, 600);
        if (count >= 0 || fc !== 7'd60 || done !== 1'b1)
            miss(PD, $sformatf("fc %0d done %b after pd, or a search began", fc, done));

        // PD DURING A SEARCH
        c_star = 77.5;
        pulse_start;
        clocks_wait(480);
        after_edge;
        held = fc;
        pd = 1'b1;
        #0.001;
        if (!clocks_low() || done !== 1'b0 || fc !== held)
            miss(PD, $sformatf("outputs %b at once in pd, fc was %0d", outputs, held));
        watch_idle(PD, 1100, 1'b1, "in pd, clk running");
        if (fc !== held || done !== 1'b0) miss(PD, $sformatf("fc %0d done %b in pd", fc, done));

        // a start pulse during the wake-up wait is taken when the wait ends
        after_edge;
        pd = 1'b0;
        release_clock = clocks;
        clocks_wait(9);
        pulse_start;
        release_wait(PD, "pd fell");
        wait_done(PD, 2500);
        check_search(PD, 7'd77, 1, 1'b0, 1'b0, 1'b0);

        // CLOCK STOPPED IN A SEARCH
        // The logic holds every output while clk is stopped, raises no done, and ends the
        // search with the same code after the same number of clock edges once clk resumes.
        edges_on = 1'b1;
        c_star = 70.5;
        pulse_start;
        clocks_wait(400);
        @(negedge clk) clock_on = 1'b0;
        idle_changes = 0;
        idle_on = 1'b1;
        #20010;
        idle_on = 1'b0;
        if (idle_changes != 0 || done !== 1'b0)
            miss(CLOCK_STOP, $sformatf("%0d changes, done %b with clk stopped low", idle_changes, done));
        clock_on = 1'b1;
        wait_done(CLOCK_STOP, 2500);
        check_search(CLOCK_STOP, 7'd70, 1, 1'b0, 1'b1, 1'b0);
        clocks_wait(3);

        // pd with clk stopped high clears the clocks to the filter at once
        c_star = 33.5;
        pulse_start;
        clocks_wait(480);
        #0.001 clock_on = 1'b0;
        held = fc;
        #5000;
        edges_on = 1'b0;
        pd = 1'b1;
        #0.001;
        if (!clocks_low() || done !== 1'b0 || fc !== held)
            miss(CLOCK_STOP, $sformatf("outputs %b at once in pd with clk stopped high", outputs));
        #5000 clock_on = 1'b1;
        clocks_wait(100);
        if (!clocks_low() || done !== 1'b0 || fc !== held)
            miss(CLOCK_STOP, $sformatf("outputs %b in pd after clk resumed", outputs));

        // start raised in pd and held counts as an edge once pd falls
        @(negedge clk) start = 1'b1;
        clocks_wait(20);
        after_edge;
        pd = 1'b0;
        release_clock = clocks;
        held_start_search(PD, 7'd33, "pd fell");

        // RESET DURING A SEARCH
        // start is raised in reset and held, which counts as an edge once rst_n rises.
        c_star = 40.5;
        pulse_start;
        clocks_wait(320);
        after_edge;
        rst_n = 1'b0;
        #0.001;
        if (outputs !== {RESET_CODE, 7'b0}) miss(RESET, $sformatf("outputs %b at once in reset", outputs));
        clocks_wait(20);
        @(negedge clk) start = 1'b1;
        clocks_wait(20);
        if (outputs !== {RESET_CODE, 7'b0}) miss(RESET, $sformatf("outputs %b in reset", outputs));
        after_edge;
        rst_n = 1'b1;
        release_clock = clocks;
        held_start_search(RESET, 7'd40, "rst_n rose");

        // REPORT
        total = 0;
        for (int i = 0; i < CASES; i++) begin
            $display("case %s failures %0d", case_name(i), failures[i]);
            total += failures[i];
        end
        $display("failures = %0d", total);
        $finish;
    end

    // A hung search ends the run without the case lines.
    initial begin
        #40ms;
        $display("watchdog: the sequence did not end in 40 ms");
        $finish;
    end

endmodule
