// Self-checking testbench of the mode controller against a cycle model of its sequence.
`timescale 1ns / 1ps
module mode_ctrl_tb;

    localparam real PERIOD = 20.0;         // 50 MHz
    localparam real WINDOW = 1.0;
    localparam real NEAR = 0.1;
    localparam int SETTLE = 64;
    localparam int ATTACH = 16;
    localparam int CORE_SETTLE = 64;
    localparam int MAX_BRANCHES = 64;
    localparam int RANDOM_STEPS = 800;
    localparam int REPORTED = 20;
    localparam int STDERR = 32'h8000_0002;

    logic clk = 1'b0;
    logic rst_n;
    logic lna_en;
    logic test_req;
    logic duty_req;
    logic core_en;
    logic det_en;
    logic att_en;
    logic test_ready;
    logic duty;

    mode_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // The state counts cycles since the request was taken instead of holding
    // a state name, so that it shares no structure with the RTL.
    typedef struct packed {
        bit [1:0] lna_sync;
        bit [1:0] req_sync;
        bit [1:0] duty_sync;
        bit       busy;        // settling, attaching or ready
        bit       releasing;
        bit [7:0] elapsed;     // held at SETTLE + ATTACH once ready
        bit       core_en;
        bit [7:0] powered;     // whole cycles of core_en high, held at CORE_SETTLE
        bit       duty;
    } model_t;

    // core_en high for CORE_SETTLE cycles at the coming edge
    function automatic bit settled(model_t now);
        return now.core_en && now.powered + 1 >= CORE_SETTLE;
    endfunction

    function automatic model_t advance(model_t now, bit lna_sample, bit req_sample, bit duty_sample);
        model_t next = now;
        bit request = now.req_sync[1];
        bit quiet = !now.busy && !now.releasing;
        next.lna_sync = {now.lna_sync[0], lna_sample};
        next.req_sync = {now.req_sync[0], req_sample};
        next.duty_sync = {now.duty_sync[0], duty_sample};
        if (now.busy && !request) begin
            next.busy = 1'b0;
            next.releasing = 1'b1;
        end else if (now.busy) begin
            if (now.elapsed < SETTLE + ATTACH) next.elapsed = now.elapsed + 1'b1;
        end else begin
            next.releasing = 1'b0;
            if (request && !now.duty) begin
                next.busy = 1'b1;
                next.elapsed = '0;
            end
        end
        next.core_en = now.lna_sync[1] || request || next.busy || next.releasing;
        if (!now.core_en || !next.core_en) next.powered = '0;
        else if (now.powered < CORE_SETTLE) next.powered = now.powered + 1'b1;
        next.duty = now.lna_sync[1] && now.duty_sync[1] && !request && quiet && settled(now);
        return next;
    endfunction

    function automatic logic [4:0] expected(model_t model);
        return {model.core_en,
                model.busy || model.releasing,
                model.busy && model.elapsed >= SETTLE,
                model.busy && model.elapsed >= SETTLE + ATTACH,
                model.duty};
    endfunction

    // SAMPLING AT EACH EDGE
    // An input that changes within WINDOW of a rising edge may be taken at
    // that edge or the next one, as a real synchroniser may. The model then
    // follows both outcomes as separate branches, and a branch is dropped
    // once the outputs disagree with it. Every other change and both edges of
    // rst_n are placed at least WINDOW away from a rising edge.
    model_t branch[MAX_BRANCHES];
    int branches = 1;
    int failures = 0;
    int reported = 0;
    bit lna_early = 1'b0;
    bit req_early = 1'b0;
    bit duty_early = 1'b0;

    // coverage
    int dropped_settle = 0;
    int dropped_attach = 0;
    int dropped_ready = 0;
    int restarted = 0;
    int reset_busy = 0;
    int normal_only = 0;
    int split = 0;
    int duty_entered = 0;
    int duty_ended_lna = 0;
    int duty_ended_request = 0;
    int duty_ended_test = 0;
    int duty_returned = 0;
    int duty_held_lna = 0;
    int duty_held_test = 0;
    int duty_held_core = 0;
    int duty_waited = 0;
    int wait_restarted = 0;

    // Icarus cannot select a member of an array element, hence the copy.
    model_t first;

    always @(negedge clk) begin
        #(PERIOD / 2 - WINDOW);
        lna_early = lna_en;
        req_early = test_req;
        duty_early = duty_req;
    end

    always @(negedge rst_n) begin
        first = branch[0];
        if (first.busy) reset_busy++;
        branches = 1;
        branch[0] = '0;
        #(WINDOW);
        compare("reset");
    end

    always @(posedge clk) begin
        model_t next[MAX_BRANCHES];
        int count;
        bit lna_late;
        bit req_late;
        bit duty_late;
        bit overflow;
        #(WINDOW);
        lna_late = lna_en;
        req_late = test_req;
        duty_late = duty_req;
        count = 0;
        overflow = 1'b0;
        if (rst_n) begin
            first = branch[0];
            if (!first.req_sync[1] && first.busy) begin
                if (first.elapsed < SETTLE) dropped_settle++;
                else if (first.elapsed < SETTLE + ATTACH) dropped_attach++;
                else dropped_ready++;
            end
            if (first.releasing && first.req_sync[1]) restarted++;
            if (first.duty && !first.lna_sync[1]) duty_ended_lna++;
            if (first.duty && !first.duty_sync[1]) duty_ended_request++;
            if (first.duty && first.req_sync[1]) duty_ended_test++;
            if (first.duty_sync[1] && !first.lna_sync[1]) duty_held_lna++;
            if (first.duty_sync[1] && first.lna_sync[1] && (first.busy || first.releasing)) duty_held_test++;
            if (first.duty_sync[1] && first.lna_sync[1] && !first.req_sync[1] && !first.busy && !first.releasing
                && !settled(first)) duty_held_core++;
            for (int b = 0; b < branches; b++) begin
                for (int l = 0; l < 2; l++) begin
                    for (int r = 0; r < 2; r++) begin
                        for (int d = 0; d < 2; d++) begin
                            model_t candidate;
                            bit known;
                            if (l == 1 && lna_late == lna_early) continue;
                            if (r == 1 && req_late == req_early) continue;
                            if (d == 1 && duty_late == duty_early) continue;
                            candidate = advance(branch[b], l ? lna_late : lna_early, r ? req_late : req_early,
                                                d ? duty_late : duty_early);
                            known = 1'b0;
                            for (int k = 0; k < count; k++) if (next[k] == candidate) known = 1'b1;
                            if (known) continue;
                            if (count < MAX_BRANCHES) begin
                                next[count] = candidate;
                                count++;
                            end else begin
                                overflow = 1'b1;
                            end
                        end
                    end
                end
            end
            if (overflow) begin
                failures++;
                $fdisplay(STDERR, "%0t: more than %0d branches of the model", $time, MAX_BRANCHES);
            end
            if (count > 1) split++;
            for (int k = 0; k < count; k++) branch[k] = next[k];
            branches = count;
        end
    end

    // OUTPUT CHECKS
    task automatic compare(string where);
        logic [4:0] actual = {core_en, det_en, att_en, test_ready, duty};
        int kept = 0;
        int fewest = 6;
        int closest = 0;
        for (int b = 0; b < branches; b++) begin
            logic [4:0] want = expected(branch[b]);
            int wrong = 0;
            for (int i = 0; i < 5; i++) if (actual[i] !== want[i]) wrong++;
            if (wrong < fewest) begin
                fewest = wrong;
                closest = b;
            end
            if (wrong == 0) begin
                branch[kept] = branch[b];
                kept++;
            end
        end
        if (kept > 0) begin
            branches = kept;
        end else begin
            failures += fewest;
            if (reported < REPORTED) begin
                reported++;
                $fdisplay(STDERR, "%0t (%s): core_en det_en att_en test_ready duty are %b, model %b",
                          $time, where, actual, expected(branch[closest]));
            end
        end
        if (actual[4] && !actual[3]) normal_only++;
    endtask

    always @(posedge clk) begin
        #(2 * WINDOW);
        compare("cycle");
    end

    // DUTY RULES ON THE OUTPUTS
    // These hold apart from the model. An input may be taken one edge late,
    // so duty may stay high for three samples after lna_en or duty_req falls
    // or test_req rises.
    int lna_low = 0;
    int duty_req_low = 0;
    int test_high = 0;
    int det_low = 0;
    int core_high = 0;
    bit duty_before = 1'b0;
    bit det_before = 1'b0;
    bit core_before = 1'b0;
    realtime last_rise = 0.0;
    realtime last_change = -1.0;

    task automatic broken(string what);
        failures++;
        if (reported < REPORTED) begin
            reported++;
            $fdisplay(STDERR, "%0t: %s", $time, what);
        end
    endtask

    always @(posedge clk) begin
        #(2 * WINDOW);
        lna_low = lna_en ? 0 : lna_low + 1;
        duty_req_low = duty_req ? 0 : duty_req_low + 1;
        test_high = test_req ? test_high + 1 : 0;
        if (duty === 1'b1 && lna_low > 3) broken("duty high with lna_en low");
        if (duty === 1'b1 && duty_req_low > 3) broken("duty high with duty_req low");
        if (duty === 1'b1 && test_high > 3) broken("duty high with test_req high");
        if (duty === 1'b1 && (det_en || att_en || test_ready)) broken("duty high during a test");
        if (det_en && !det_before && duty_before) broken("det_en rose less than a cycle after duty fell");
        if (duty && !duty_before) begin
            duty_entered++;
            if (det_low <= 2) duty_returned++;
            if (core_high < CORE_SETTLE) broken($sformatf("duty rose after %0d cycles of core_en", core_high));
            if (core_high == CORE_SETTLE) duty_waited++;
        end
        if (core_before && !core_en && core_high < CORE_SETTLE && duty_req) wait_restarted++;
        det_low = det_en ? 0 : det_low + 1;
        core_high = core_en ? core_high + 1 : 0;
        duty_before = duty;
        det_before = det_en;
        core_before = core_en;
    end

    // Outside reset, duty may change only at a rising clock edge, and once there.
    always @(posedge clk) last_rise = $realtime;

    always @(duty) begin
        if (rst_n !== 1'b0) begin
            if ($realtime != last_rise) broken("duty changed between clock edges");
            else if ($realtime == last_change) broken("duty changed twice at one edge");
        end
        last_change = $realtime;
    end

    // STIMULUS
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic before_edge();
        @(negedge clk);
        #(PERIOD / 2 - NEAR);
    endtask

    task automatic after_edge();
        @(posedge clk);
        #(NEAR);
    endtask

    // latencies measured on the outputs alone, apart from the model
    task automatic check_latency(int measured, int intended, string what);
        if (measured != intended) begin
            failures++;
            $fdisplay(STDERR, "%0t: %s after %0d cycles, not %0d", $time, what, measured, intended);
        end
    endtask

    task automatic full_request_timed();
        int waited;
        test_req = 1'b1;
        waited = 0;
        while (!det_en && waited < 10) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, 3, "det_en after test_req");
        waited = 0;
        while (!att_en && waited < 2 * SETTLE) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, SETTLE, "att_en after det_en");
        waited = 0;
        while (!test_ready && waited < 2 * ATTACH) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, ATTACH, "test_ready after att_en");
    endtask

    task automatic duty_timed(logic level, int intended, string what);
        int waited = 0;
        while (duty !== level && waited < intended + 10) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, intended, what);
    endtask

    // test request while duty is high
    task automatic duty_request_timed();
        int waited;
        test_req = 1'b1;
        duty_timed(1'b0, 3, "duty low after test_req");
        waited = 0;
        while (!det_en && waited < 10) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, 1, "det_en after duty fell");
        waited = 0;
        while (!test_ready && waited < 2 * (SETTLE + ATTACH)) begin
            cycles(1);
            waited++;
        end
        check_latency(waited, SETTLE + ATTACH, "test_ready after det_en");
    endtask

    int lengths[14] = '{1, 2, 3, 30, SETTLE - 1, SETTLE, SETTLE + 1, SETTLE + 2, SETTLE + 8,
                      SETTLE + ATTACH - 1, SETTLE + ATTACH, SETTLE + ATTACH + 1, SETTLE + ATTACH + 2,
                      SETTLE + ATTACH + 30};
    int breaks[3] = '{1, 20, CORE_SETTLE};
    int seed = 1;
    int span;
    int action;
    int place;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        lna_en = 1'b0;
        test_req = 1'b0;
        duty_req = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(5);

        // NORMAL MODE
        lna_en = 1'b1;
        cycles(20);
        lna_en = 1'b0;
        cycles(10);
        lna_en = 1'b1;
        cycles(1);
        lna_en = 1'b0;
        cycles(8);

        // REQUEST FROM LNA_EN LOW
        full_request_timed();
        cycles(20);
        test_req = 1'b0;
        cycles(8);

        // REQUEST FROM LNA_EN HIGH
        lna_en = 1'b1;
        cycles(5);
        full_request_timed();
        cycles(10);
        test_req = 1'b0;
        cycles(6);
        lna_en = 1'b0;
        cycles(8);

        // LNA_EN CHANGES DURING THE SEQUENCE
        test_req = 1'b1;
        cycles(10);
        lna_en = 1'b1;
        cycles(30);
        lna_en = 1'b0;
        cycles(60);
        test_req = 1'b0;
        cycles(8);

        // REQUEST DROPPED AROUND EVERY BOUNDARY
        foreach (lengths[i]) begin
            test_req = 1'b1;
            cycles(lengths[i]);
            test_req = 1'b0;
            cycles(8);
        end

        // NEW REQUEST DURING RELEASE
        for (int gap = 1; gap <= 3; gap++) begin
            test_req = 1'b1;
            cycles(SETTLE + ATTACH + 10);
            test_req = 1'b0;
            cycles(gap);
            test_req = 1'b1;
            cycles(40);
            test_req = 1'b0;
            cycles(gap);
            test_req = 1'b1;
            cycles(SETTLE + ATTACH + 10);
            test_req = 1'b0;
            cycles(8);
        end

        // RESET DURING A SEQUENCE
        test_req = 1'b1;
        cycles(30);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(SETTLE + 5);
        lna_en = 1'b1;
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(SETTLE + ATTACH + 10);
        @(negedge clk);
        #3 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        cycles(SETTLE + ATTACH + 10);
        test_req = 1'b0;
        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        lna_en = 1'b0;
        cycles(8);

        // CHANGES NEAR THE CLOCK EDGE
        before_edge();
        test_req = 1'b1;
        cycles(SETTLE + ATTACH + 5);
        before_edge();
        test_req = 1'b0;
        cycles(8);
        after_edge();
        test_req = 1'b1;
        cycles(SETTLE + ATTACH + 5);
        after_edge();
        test_req = 1'b0;
        cycles(8);
        before_edge();
        lna_en = 1'b1;
        cycles(5);
        after_edge();
        lna_en = 1'b0;
        cycles(5);
        after_edge();
        lna_en = 1'b1;
        before_edge();
        lna_en = 1'b0;
        cycles(5);
        test_req = 1'b1;
        cycles(SETTLE - 1);
        before_edge();
        test_req = 1'b0;
        cycles(8);
        test_req = 1'b1;
        cycles(SETTLE + ATTACH + 5);
        test_req = 1'b0;
        before_edge();
        test_req = 1'b1;
        cycles(20);
        test_req = 1'b0;
        cycles(8);
        before_edge();
        test_req = 1'b1;
        before_edge();
        test_req = 1'b0;
        cycles(8);

        // DUTY-CYCLED MODE
        duty_req = 1'b1;
        cycles(10);
        lna_en = 1'b1;
        duty_timed(1'b1, 3 + CORE_SETTLE, "duty after lna_en");
        cycles(10);
        lna_en = 1'b0;
        duty_timed(1'b0, 3, "duty low after lna_en fell");
        cycles(5);

        // LNA_EN BREAKS DURING THE WAIT
        // The last break is the latest that still holds duty low.
        foreach (breaks[i]) begin
            lna_en = 1'b1;
            cycles(breaks[i]);
            lna_en = 1'b0;
            cycles(1);
            lna_en = 1'b1;
            duty_timed(1'b1, 3 + CORE_SETTLE, "duty after a break of lna_en in the wait");
            cycles(5);
            lna_en = 1'b0;
            cycles(8);
        end

        // LNA_EN BREAKS WITH DUTY HIGH
        lna_en = 1'b1;
        duty_timed(1'b1, 3 + CORE_SETTLE, "duty after lna_en");
        cycles(5);
        lna_en = 1'b0;
        cycles(1);
        lna_en = 1'b1;
        duty_timed(1'b0, 2, "duty low after a break of lna_en");
        duty_timed(1'b1, 1 + CORE_SETTLE, "duty after a break of lna_en");
        cycles(5);

        // DUTY REQUEST LONG AFTER LNA_EN
        duty_req = 1'b0;
        duty_timed(1'b0, 3, "duty low after duty_req fell");
        lna_en = 1'b0;
        cycles(8);
        lna_en = 1'b1;
        cycles(CORE_SETTLE + 20);
        duty_req = 1'b1;
        duty_timed(1'b1, 3, "duty after duty_req");
        cycles(5);

        // TEST REQUEST WHILE DUTY IS HIGH
        duty_request_timed();
        cycles(10);
        test_req = 1'b0;
        while (det_en) cycles(1);
        duty_timed(1'b1, 1, "duty after det_en fell");
        cycles(5);

        // REQUEST DROPPED WHILE DUTY FALLS
        for (int length = 1; length <= 3; length++) begin
            test_req = 1'b1;
            cycles(length);
            test_req = 1'b0;
            cycles(10);
        end

        // DUTY REQUEST DURING A TEST
        duty_req = 1'b0;
        cycles(5);
        full_request_timed();
        duty_req = 1'b1;
        cycles(10);
        duty_req = 1'b0;
        cycles(5);
        duty_req = 1'b1;
        cycles(5);
        test_req = 1'b0;
        cycles(10);

        // LNA_EN FALLS WITH THE TEST REQUEST
        test_req = 1'b1;
        lna_en = 1'b0;
        cycles(SETTLE + ATTACH + 5);
        test_req = 1'b0;
        cycles(10);
        lna_en = 1'b1;
        cycles(5);
        before_edge();
        test_req = 1'b1;
        cycles(2);
        lna_en = 1'b0;
        cycles(20);
        test_req = 1'b0;
        lna_en = 1'b1;
        cycles(10);

        // TESTS FROM LNA_EN LOW
        // A test holds core_en high, so lna_en raised during a long test
        // lets duty return one cycle after det_en falls. After a short test
        // duty still waits for the count from the rise of core_en.
        lna_en = 1'b0;
        cycles(CORE_SETTLE + 10);
        full_request_timed();
        lna_en = 1'b1;
        cycles(10);
        test_req = 1'b0;
        while (det_en) cycles(1);
        duty_timed(1'b1, 1, "duty after det_en fell, lna_en raised in the test");
        lna_en = 1'b0;
        cycles(10);
        test_req = 1'b1;
        cycles(20);
        lna_en = 1'b1;
        cycles(10);
        test_req = 1'b0;
        duty_timed(1'b1, 3 + CORE_SETTLE - 30, "duty after a short test from lna_en low");
        cycles(10);

        // RESET WITH DUTY HIGH
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(CORE_SETTLE + 10);
        @(negedge clk);
        #3 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        cycles(CORE_SETTLE + 10);

        // DUTY CHANGES NEAR THE CLOCK EDGE
        before_edge();
        duty_req = 1'b0;
        cycles(5);
        after_edge();
        duty_req = 1'b1;
        cycles(5);
        before_edge();
        test_req = 1'b1;
        cycles(SETTLE + ATTACH + 5);
        after_edge();
        test_req = 1'b0;
        cycles(10);
        after_edge();
        test_req = 1'b1;
        cycles(3);
        before_edge();
        test_req = 1'b0;
        cycles(10);
        before_edge();
        lna_en = 1'b0;
        duty_req = 1'b0;
        cycles(8);

        // SEEDED RANDOM TRAFFIC
        repeat (RANDOM_STEPS) begin
            span = $dist_uniform(seed, 0, 9);
            action = $dist_uniform(seed, 0, 99);
            place = $dist_uniform(seed, 0, 9);
            if (span < 4) cycles($dist_uniform(seed, 1, 4));
            else if (span < 7) cycles($dist_uniform(seed, 5, SETTLE + 4));
            else cycles($dist_uniform(seed, SETTLE + 5, SETTLE + ATTACH + 40));
            if (action < 92) begin
                if (place == 0) before_edge();
                else if (place == 1) after_edge();
                if (action < 30) lna_en = ~lna_en;
                else if (action < 55) duty_req = ~duty_req;
                else test_req = ~test_req;
            end else begin
                rst_n = 1'b0;
                cycles($dist_uniform(seed, 1, 4));
                rst_n = 1'b1;
            end
        end
        lna_en = 1'b0;
        test_req = 1'b0;
        duty_req = 1'b0;
        cycles(8);

        // COVERAGE
        if (dropped_settle == 0) begin failures++; $fdisplay(STDERR, "no request dropped in settling"); end
        if (dropped_attach == 0) begin failures++; $fdisplay(STDERR, "no request dropped in attaching"); end
        if (dropped_ready == 0) begin failures++; $fdisplay(STDERR, "no request dropped when ready"); end
        if (restarted == 0) begin failures++; $fdisplay(STDERR, "no request during release"); end
        if (reset_busy == 0) begin failures++; $fdisplay(STDERR, "no reset during a sequence"); end
        if (split == 0) begin failures++; $fdisplay(STDERR, "no change near a clock edge"); end
        if (normal_only == 0) begin failures++; $fdisplay(STDERR, "no cycle in normal mode"); end
        if (duty_entered == 0) begin failures++; $fdisplay(STDERR, "duty never rose"); end
        if (duty_ended_lna == 0) begin failures++; $fdisplay(STDERR, "duty never ended by lna_en"); end
        if (duty_ended_request == 0) begin failures++; $fdisplay(STDERR, "duty never ended by duty_req"); end
        if (duty_ended_test == 0) begin failures++; $fdisplay(STDERR, "duty never ended by a test request"); end
        if (duty_returned == 0) begin failures++; $fdisplay(STDERR, "duty never returned after a test"); end
        if (duty_held_lna == 0) begin failures++; $fdisplay(STDERR, "duty_req never held off by lna_en"); end
        if (duty_held_test == 0) begin failures++; $fdisplay(STDERR, "duty_req never held off by a test"); end
        if (duty_held_core == 0) begin failures++; $fdisplay(STDERR, "duty_req never held off by the core wait"); end
        if (duty_waited == 0) begin failures++; $fdisplay(STDERR, "duty never rose at the end of the core wait"); end
        if (wait_restarted == 0) begin failures++; $fdisplay(STDERR, "core wait never restarted"); end

        $fdisplay(STDERR, "dropped %0d %0d %0d, restarted %0d, reset in sequence %0d, normal-only cycles %0d, split edges %0d",
                  dropped_settle, dropped_attach, dropped_ready, restarted, reset_busy, normal_only, split);
        $fdisplay(STDERR, "duty entered %0d, ended by lna_en %0d, duty_req %0d, test %0d, returned %0d, held by lna_en %0d, test %0d",
                  duty_entered, duty_ended_lna, duty_ended_request, duty_ended_test, duty_returned,
                  duty_held_lna, duty_held_test);
        $fdisplay(STDERR, "core wait: duty held %0d cycles, entered at its end %0d, restarted %0d",
                  duty_held_core, duty_waited, wait_restarted);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
