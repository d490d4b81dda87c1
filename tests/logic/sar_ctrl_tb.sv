`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int CASES = 40;
    localparam int SEED = 1;
    localparam int LATCH_LIMIT = 80;
    localparam int RESET_CODE = 32;
    localparam int HOLD_CYCLES = 40;

    logic       clk = 1'b0;
    logic       pgood = 1'b0;
    logic       cmp, bias_cmp;
    logic       cmp_forced = 1'b0;
    logic       cmp_value = 1'b0;
    logic [5:0] code;
    logic       done;
    real        untrimmed_error = 0.0;
    real        step_error = 0.0;
    real        offset = 0.0;
    real        current;

    logic [5:0] probe_code = '0;
    logic       probe_done = 1'b0;
    logic       probe_cmp;
    real        probe_current;

    integer  seed = SEED;
    int      failures = 0;
    int      case_index = 0;
    realtime pgood_rise = 0.0;
    realtime done_rise = 0.0;
    logic    watching = 1'b0;
    logic    moved = 1'b0;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    assign cmp = cmp_forced ? cmp_value : bias_cmp;

    sar_ctrl dut (
        .clk(clk), .pgood(pgood), .cmp(cmp), .code(code), .done(done)
    );

    goolna_bias bias (
        .code(code), .done(done), .untrimmed_error(untrimmed_error), .step_error(step_error),
        .offset(offset), .current(current), .cmp(bias_cmp)
    );

    // a second copy without settling, to look up the current of any code
    goolna_bias #(.SETTLE_NS(0.0)) reference (
        .code(probe_code), .done(probe_done), .untrimmed_error(untrimmed_error),
        .step_error(step_error), .offset(offset), .current(probe_current), .cmp(probe_cmp)
    );

    always @(posedge pgood) pgood_rise = $realtime;
    always @(posedge done) done_rise = $realtime;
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

    // pgood low, the reset code checked, then high again
    task automatic power_good(input realtime low_ns, input string phase);
        pgood = 1'b0;
        #(low_ns);
        if (code !== RESET_CODE[5:0] || done !== 1'b0)
            fail("reset", phase, $sformatf("code %0d, done %b with pgood low", code, done));
        pgood = 1'b1;
    endtask

    task automatic check_latch(input string phase);
        real threshold, latched, best, here, lower, upper;
        int  nearest;

        while (done !== 1'b1 && $realtime - pgood_rise < 2 * LATCH_LIMIT * CLOCK_NS)
            @(posedge clk);
        if (done !== 1'b1) begin
            fail("latch_time", phase, $sformatf("no done %0d cycles after pgood", 2 * LATCH_LIMIT));
            return;
        end
        if (done_rise - pgood_rise > LATCH_LIMIT * CLOCK_NS)
            fail("latch_time", phase, $sformatf("done after %.1f cycles",
                                                (done_rise - pgood_rise) / CLOCK_NS));

        // settled current of the latched code, with the half step
        repeat (8) @(posedge clk);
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

        lookup(code, 1'b0, lower);
        lookup(code, 1'b1, upper);
        if ($test$plusargs("verbose"))
            $display("case %0d %s: code %0d after %.1f cycles, current %.5f, threshold %.5f",
                     case_index, phase, code, (done_rise - pgood_rise) / CLOCK_NS, latched, threshold);
        if ((latched > threshold ? latched - threshold : threshold - latched) > upper - lower + 1.0e-9)
            fail("half_step", phase, $sformatf("current %.5f against threshold %.5f, half step %.5f",
                                               latched, threshold, upper - lower));
    endtask

    initial begin
        realtime period, low_ns, offset_ns;
        logic [5:0] held_code;
        int         drop_cycles;

        for (case_index = 0; case_index < CASES; case_index++) begin
            untrimmed_error = uniform(-0.25, 0.25);
            step_error = uniform(-0.05, 0.05);
            offset = uniform(-0.02, 0.02);

            // first search
            low_ns = uniform(12.0, 20.0) * CLOCK_NS;
            power_good(low_ns, "start");
            check_latch("start");

            // cmp toggling after done
            held_code = code;
            period = uniform(7.0, 120.0);
            watching = 1'b1;
            moved = 1'b0;
            cmp_forced = 1'b1;
            repeat (int'(HOLD_CYCLES * CLOCK_NS / period)) begin
                cmp_value = ~cmp_value;
                #(period);
            end
            cmp_forced = 1'b0;
            @(posedge clk);
            watching = 1'b0;
            if (moved || code !== held_code || done !== 1'b1)
                fail("hold", "cmp toggling", $sformatf("code %0d to %0d, done %b", held_code, code, done));

            // pgood drop after the latch
            @(posedge clk);
            offset_ns = uniform(1.0, CLOCK_NS - 1.0);
            #(offset_ns);
            low_ns = uniform(0.3, 10.0) * CLOCK_NS;
            power_good(low_ns, "drop after latch");
            check_latch("drop after latch");

            // pgood drop mid-search
            @(posedge clk);
            offset_ns = uniform(1.0, CLOCK_NS - 1.0);
            #(offset_ns);
            power_good(uniform(12.0, 20.0) * CLOCK_NS, "before mid-search drop");
            drop_cycles = int'(uniform(12.0, 55.0));
            repeat (drop_cycles) @(posedge clk);
            #(uniform(1.0, CLOCK_NS - 1.0));
            if (done !== 1'b0)
                fail("mid_search", "drop mid-search", $sformatf("done already %0d cycles after pgood", drop_cycles));
            low_ns = uniform(0.3, 10.0) * CLOCK_NS;
            power_good(low_ns, "drop mid-search");
            check_latch("drop mid-search");
        end

        $display("cases = %0d", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
