`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int CASES = 40;
    localparam int SEED = 1;
    localparam int LATCH_LIMIT = 80;
    localparam int RESET_CODE = 32;
    localparam int HOLD_CYCLES = 40;
    localparam real WAKE_NS = 150.0;
    localparam real IREF_SETTLE_NS = 2000.0;

    // 2 cycles of synchroniser, 40 of settling from zero iref, 48 of bits and the latch
    localparam int IREF_LATCH_LIMIT = 100;

    // standby raises sleep through 2 synchroniser stages and sleep's own register, and sleep
    // falls at the second edge after standby falls
    localparam int SLEEP_CYCLES = 3;
    localparam int WAKE_CYCLES = 2;

    // settle wait and first bit window after pgood
    localparam int SETTLE_EDGES = 10;
    localparam int BIT_CYCLES = 8;

    logic       clk = 1'b0;
    logic       pgood = 1'b0;
    logic       standby = 1'b0;
    logic       iref_on = 1'b1;
    logic       cmp, bias_cmp, iref_ok;
    logic       cmp_forced = 1'b0;
    logic       cmp_value = 1'b0;
    logic [5:0] code;
    logic       done, sleep;
    real        untrimmed_error = 0.0;
    real        step_error = 0.0;
    real        offset = 0.0;
    real        current;

    logic [5:0] probe_code = '0;
    logic       probe_done = 1'b0;
    logic       probe_cmp, probe_iref_ok;
    real        probe_current;

    integer  seed = SEED;
    int      failures = 0;
    int      case_index = 0;
    int      case_code = -1;
    realtime pgood_rise = 0.0;
    realtime done_rise = 0.0;
    realtime standby_fall = -1.0e12;
    realtime sleep_rise = -1.0e12;
    realtime sleep_fall = -1.0e12;
    logic    watching = 1'b0;
    logic    moved = 1'b0;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    assign cmp = cmp_forced ? cmp_value : bias_cmp;

    sar_ctrl dut (
        .clk(clk), .pgood(pgood), .standby(standby), .cmp(cmp), .iref_ok(iref_ok),
        .code(code), .done(done), .sleep(sleep)
    );

    goolna_bias #(.WAKE_NS(WAKE_NS), .IREF_SETTLE_NS(IREF_SETTLE_NS)) bias (
        .code(code), .done(done), .sleep(sleep), .iref_on(iref_on),
        .untrimmed_error(untrimmed_error), .step_error(step_error), .offset(offset),
        .current(current), .cmp(bias_cmp), .iref_ok(iref_ok)
    );

    // a second copy without settling or sleep, to look up the current of any code
    goolna_bias #(.SETTLE_NS(0.0), .WAKE_NS(0.0), .IREF_SETTLE_NS(0.0)) reference (
        .code(probe_code), .done(probe_done), .sleep(1'b0), .iref_on(1'b1),
        .untrimmed_error(untrimmed_error), .step_error(step_error), .offset(offset),
        .current(probe_current), .cmp(probe_cmp), .iref_ok(probe_iref_ok)
    );

    always @(posedge done) done_rise = $realtime;
    always @(posedge sleep) sleep_rise = $realtime;
    always @(negedge sleep) sleep_fall = $realtime;
    always @(code or done) if (watching) moved = 1'b1;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    task automatic fail(input string check, input string phase, input string detail);
        failures++;
        $display("FAIL %s (%s) case %0d: %s", check, phase, case_index, detail);
    endtask

    task automatic lookup(input int lookup_code, input logic lookup_done, output real value);
        probe_code = lookup_code[5:0];
        probe_done = lookup_done;
        #1;
        value = probe_current;
    endtask

    // times when the bias is off or still coming back
    realtime blocked_start[$], blocked_end[$];
    int      sleep_window = -1;
    int      iref_window = -1;

    always @(posedge sleep) begin
        blocked_start.push_back($realtime);
        blocked_end.push_back(1.0e18);
        sleep_window = blocked_start.size() - 1;
    end
    always @(negedge sleep)
        if (sleep_window >= 0)
            blocked_end[sleep_window] = $realtime + WAKE_NS;

    always @(negedge iref_on) begin
        blocked_start.push_back($realtime);
        blocked_end.push_back(1.0e18);
        iref_window = blocked_start.size() - 1;
    end
    always @(posedge iref_on)
        if (iref_window >= 0)
            blocked_end[iref_window] = $realtime + IREF_SETTLE_NS;

    // A decision at a clock edge uses cmp as sampled two edges earlier. Every move of the code
    // during a search, other than to the reset code, is a decision, and the last bit is decided
    // one cycle before done rises.
    task automatic check_sample(input realtime sampled, input string what);
        for (int window = 0; window < blocked_start.size(); window++)
            if (sampled >= blocked_start[window] && sampled <= blocked_end[window])
                fail("early_decision", what, $sformatf("cmp sampled at %.1f ns, bias off or waking from %.1f to %.1f ns",
                                                       sampled, blocked_start[window], blocked_end[window]));
    endtask

    always @(code)
        if (pgood === 1'b1 && done === 1'b0 && code !== RESET_CODE[5:0])
            check_sample($realtime - 2 * CLOCK_NS, $sformatf("code %0d", code));
    always @(posedge done)
        if (pgood === 1'b1)
            check_sample($realtime - 3 * CLOCK_NS, "latch");

    // code and done stay put from the edge that raises sleep until it falls
    logic [5:0] previous_code;
    logic       previous_done;
    logic       previous_valid = 1'b0;
    always @(negedge pgood) previous_valid = 1'b0;
    always @(negedge clk) begin
        if (pgood === 1'b1 && sleep === 1'b1 && previous_valid && (code !== previous_code || done !== previous_done))
            fail("asleep", "sleep", $sformatf("code %0d to %0d, done %b to %b", previous_code, code, previous_done, done));
        previous_valid = pgood === 1'b1;
        previous_code = code;
        previous_done = done;
    end

    // sleep only while standby is high or just after: a short standby may raise sleep after it
    // has fallen, but a sleep already high when standby falls is low from its WAKE_CYCLES-th edge
    int   edges_low = 0;
    logic asleep_at_fall = 1'b0;
    always @(negedge standby) asleep_at_fall = sleep;
    always @(posedge clk) begin
        edges_low = standby === 1'b1 ? 0 : edges_low + 1;
        #1;
        if (pgood === 1'b1 && sleep === 1'b1 && standby !== 1'b1
                && $realtime - standby_fall > SLEEP_CYCLES * CLOCK_NS + 1.0)
            fail("sleep", "follow", $sformatf("sleep high %.1f ns after standby fell", $realtime - standby_fall));
        if (pgood === 1'b1 && sleep === 1'b1 && standby !== 1'b1 && asleep_at_fall === 1'b1
                && edges_low >= WAKE_CYCLES)
            fail("sleep", "wake", $sformatf("sleep high at the edge %0d after standby fell", edges_low));
    end

    // pgood low, the reset values checked, then high again
    task automatic power_good(input realtime low_ns, input string phase);
        pgood = 1'b0;
        #(low_ns);
        if (code !== RESET_CODE[5:0] || done !== 1'b0 || sleep !== 1'b0)
            fail("reset", phase, $sformatf("code %0d, done %b, sleep %b with pgood low", code, done, sleep));
        pgood = 1'b1;
        pgood_rise = $realtime;
    endtask

    // standby for a while, with sleep checked if the pulse is long enough to be sampled
    task automatic standby_pulse(input realtime high_ns, input string phase);
        realtime rise;

        rise = $realtime;
        standby = 1'b1;
        #(high_ns);
        standby = 1'b0;
        standby_fall = $realtime;
        if (high_ns > CLOCK_NS) begin
            if (high_ns > SLEEP_CYCLES * CLOCK_NS + 1.0) begin
                if (sleep !== 1'b1 || sleep_rise < rise || sleep_rise > rise + SLEEP_CYCLES * CLOCK_NS + 1.0)
                    fail("sleep", phase, $sformatf("sleep %b, last risen %.1f ns after standby", sleep, sleep_rise - rise));
            end else begin
                #(SLEEP_CYCLES * CLOCK_NS + 1.0);
                if (sleep_rise < rise)
                    fail("sleep", phase, $sformatf("no sleep after %.1f ns of standby", high_ns));
            end
        end
    endtask

    // the latch after start, within limit cycles, on the code nearest the threshold
    task automatic check_latch(input string phase, input realtime start, input int limit);
        real threshold, latched, best, here, lower, upper;
        int  nearest;

        while (done !== 1'b1 && $realtime - start < 2 * limit * CLOCK_NS)
            @(posedge clk);
        if (done !== 1'b1) begin
            fail("latch_time", phase, $sformatf("no done %0d cycles after the start", 2 * limit));
            return;
        end
        if (done_rise - start > limit * CLOCK_NS)
            fail("latch_time", phase, $sformatf("done after %.1f cycles", (done_rise - start) / CLOCK_NS));

        // settled current of the latched code, with the half step, once awake
        repeat (8) @(posedge clk);
        wait (sleep === 1'b0);
        if ($realtime < sleep_fall + WAKE_NS + 1.0)
            #(sleep_fall + WAKE_NS + 1.0 - $realtime);
        threshold = 1.0 + offset;
        latched = current;
        nearest = 0;
        best = 1.0e9;
        for (int trial = 0; trial < 64; trial++) begin
            lookup(trial, 1'b1, here);
            if ((here > threshold ? here - threshold : threshold - here) < best) begin
                best = here > threshold ? here - threshold : threshold - here;
                nearest = trial;
            end
        end
        if (code !== nearest[5:0])
            fail("code", phase, $sformatf("latched %0d, nearest the threshold is %0d", code, nearest));
        if (case_code >= 0 && code !== case_code[5:0])
            fail("code", phase, $sformatf("latched %0d, the undisturbed search latched %0d", code, case_code));

        lookup(code, 1'b0, lower);
        lookup(code, 1'b1, upper);
        if ($test$plusargs("verbose"))
            $display("case %0d %s: code %0d after %.1f cycles, current %.5f, threshold %.5f",
                     case_index, phase, code, (done_rise - start) / CLOCK_NS, latched, threshold);
        if ((latched > threshold ? latched - threshold : threshold - latched) > upper - lower + 1.0e-9)
            fail("half_step", phase, $sformatf("current %.5f against threshold %.5f, half step %.5f",
                                               latched, threshold, upper - lower));
    endtask

    // random phase within a clock cycle
    task automatic off_edge();
        @(posedge clk);
        #(uniform(1.0, CLOCK_NS - 1.0));
    endtask

    initial begin
        realtime period, low_ns, high_ns, settled_current;
        logic [5:0] held_code;
        int         drop_cycles, bit_index, late_cycles;
        string      phase;

        for (case_index = 0; case_index < CASES; case_index++) begin
            untrimmed_error = uniform(-0.25, 0.25);
            step_error = uniform(-0.05, 0.05);
            offset = uniform(-0.02, 0.02);
            case_code = -1;
            blocked_start.delete();
            blocked_end.delete();
            sleep_window = -1;
            iref_window = -1;

            // first search
            low_ns = uniform(12.0, 20.0) * CLOCK_NS;
            power_good(low_ns, "start");
            check_latch("start", pgood_rise, LATCH_LIMIT);
            case_code = code;

            // cmp and iref toggling after done
            held_code = code;
            period = uniform(7.0, 120.0);
            watching = 1'b1;
            moved = 1'b0;
            cmp_forced = 1'b1;
            repeat (int'(HOLD_CYCLES * CLOCK_NS / period)) begin
                cmp_value = ~cmp_value;
                if (uniform(0.0, 1.0) < 0.3)
                    iref_on = ~iref_on;
                #(period);
            end
            cmp_forced = 1'b0;
            iref_on = 1'b1;
            @(posedge clk);
            watching = 1'b0;
            if (moved || code !== held_code || done !== 1'b1)
                fail("hold", "cmp and iref toggling", $sformatf("code %0d to %0d, done %b", held_code, code, done));
            #(IREF_SETTLE_NS);

            // short and long standbys after the latch
            settled_current = current;
            watching = 1'b1;
            moved = 1'b0;
            for (int pulse = 0; pulse < 4; pulse++) begin
                off_edge();
                high_ns = (pulse % 2 == 0 ? uniform(0.2, 3.0) : uniform(3.0, 200.0)) * CLOCK_NS;
                standby_pulse(high_ns, $sformatf("standby after latch, %.1f cycles", high_ns / CLOCK_NS));
                repeat (SLEEP_CYCLES + 1) @(posedge clk);
            end
            #(WAKE_NS);
            @(posedge clk);
            watching = 1'b0;
            if (moved || code !== held_code || done !== 1'b1)
                fail("hold", "standby after latch", $sformatf("code %0d to %0d, done %b", held_code, code, done));
            if (current != settled_current)
                fail("wake", "standby after latch", $sformatf("current %.5f after the wake, %.5f before", current, settled_current));

            // pgood drop after the latch
            off_edge();
            low_ns = uniform(0.3, 10.0) * CLOCK_NS;
            power_good(low_ns, "drop after latch");
            check_latch("drop after latch", pgood_rise, LATCH_LIMIT);

            // pgood drop mid-search
            off_edge();
            power_good(uniform(12.0, 20.0) * CLOCK_NS, "before mid-search drop");
            drop_cycles = int'(uniform(12.0, 55.0));
            repeat (drop_cycles) @(posedge clk);
            #(uniform(1.0, CLOCK_NS - 1.0));
            if (done !== 1'b0)
                fail("mid_search", "drop mid-search", $sformatf("done already %0d cycles after pgood", drop_cycles));
            low_ns = uniform(0.3, 10.0) * CLOCK_NS;
            power_good(low_ns, "drop mid-search");
            check_latch("drop mid-search", pgood_rise, LATCH_LIMIT);

            // standby raised in each cycle of one bit's window
            bit_index = case_index % 6;
            for (int cycle = 0; cycle < BIT_CYCLES; cycle++) begin
                phase = $sformatf("standby in bit %0d, cycle %0d", 5 - bit_index, cycle);
                off_edge();
                power_good(uniform(0.3, 10.0) * CLOCK_NS, phase);
                repeat (SETTLE_EDGES + BIT_CYCLES * bit_index + cycle) @(posedge clk);
                #(uniform(1.0, CLOCK_NS - 1.0));
                high_ns = (cycle % 2 == 0 ? uniform(0.2, 3.0) : uniform(3.0, 60.0)) * CLOCK_NS;
                standby_pulse(high_ns, phase);
                check_latch(phase, standby_fall, LATCH_LIMIT);
            end

            // pgood drop in standby, then pgood back with standby still high or already low
            off_edge();
            standby = 1'b1;
            repeat (SLEEP_CYCLES + 1) @(posedge clk);
            #(uniform(1.0, CLOCK_NS - 1.0));
            if (sleep !== 1'b1)
                fail("sleep", "before pgood drop in standby", "sleep low in standby");
            pgood = 1'b0;
            #(uniform(0.3, 10.0) * CLOCK_NS);
            if (code !== RESET_CODE[5:0] || done !== 1'b0 || sleep !== 1'b0)
                fail("reset", "pgood drop in standby", $sformatf("code %0d, done %b, sleep %b with pgood low", code, done, sleep));
            if (case_index % 2 == 0) begin
                pgood = 1'b1;
                high_ns = uniform(5.0, 100.0) * CLOCK_NS;
                #(high_ns);
                if (done !== 1'b0 || code !== RESET_CODE[5:0])
                    fail("sleep", "pgood back in standby", $sformatf("code %0d, done %b in standby", code, done));
                if (high_ns > (SLEEP_CYCLES + 1) * CLOCK_NS && sleep !== 1'b1)
                    fail("sleep", "pgood back in standby", "sleep low in standby");
                standby = 1'b0;
                standby_fall = $realtime;
                check_latch("pgood back in standby", standby_fall, LATCH_LIMIT);
            end else begin
                standby = 1'b0;
                standby_fall = $realtime;
                #(uniform(0.3, 10.0) * CLOCK_NS);
                pgood = 1'b1;
                pgood_rise = $realtime;
                check_latch("pgood back after standby", pgood_rise, LATCH_LIMIT);
            end

            // iref late: no latch before it comes, and the long settle wait after it
            off_edge();
            pgood = 1'b0;
            iref_on = 1'b0;
            #(uniform(0.3, 10.0) * CLOCK_NS);
            pgood = 1'b1;
            late_cycles = int'(uniform(2.0, 150.0));
            repeat (late_cycles) @(posedge clk);
            #(uniform(1.0, CLOCK_NS - 1.0));
            if (done !== 1'b0)
                fail("iref_late", "iref late", $sformatf("done %b with no iref %0d cycles after pgood", done, late_cycles));
            iref_on = 1'b1;
            check_latch("iref late", $realtime, IREF_LATCH_LIMIT);

            // iref lost mid-search
            off_edge();
            power_good(uniform(0.3, 10.0) * CLOCK_NS, "before iref loss");
            drop_cycles = int'(uniform(12.0, 55.0));
            repeat (drop_cycles) @(posedge clk);
            #(uniform(1.0, CLOCK_NS - 1.0));
            iref_on = 1'b0;
            #(uniform(1.2, 40.0) * CLOCK_NS);
            if (done !== 1'b0)
                fail("iref_lost", "iref lost", $sformatf("done %b with no iref", done));
            iref_on = 1'b1;
            check_latch("iref lost", $realtime, IREF_LATCH_LIMIT);
            #(IREF_SETTLE_NS);
        end

        $display("cases = %0d", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
