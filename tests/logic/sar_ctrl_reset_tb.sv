`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam real CLOCK_NS = 50.0;

    logic       clk = 1'b0;
    logic       standby = 1'bx;
    logic       cmp = 1'bx;
    logic       iref_ok = 1'bx;
    logic       pgood_direct = 1'bx;
    logic       pgood_running = 1'bx;
    logic [5:0] code_direct, code_running;
    logic       done_direct, done_running;
    logic       sleep_direct, sleep_running;
    int         unknown = 0;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // pgood falls straight from unknown
    sar_ctrl direct (
        .clk(clk), .pgood(pgood_direct), .standby(standby), .cmp(cmp), .iref_ok(iref_ok),
        .code(code_direct), .done(done_direct), .sleep(sleep_direct)
    );

    // pgood rises from unknown, so no reset until it falls
    sar_ctrl running (
        .clk(clk), .pgood(pgood_running), .standby(standby), .cmp(cmp), .iref_ok(iref_ok),
        .code(code_running), .done(done_running), .sleep(sleep_running)
    );

    task automatic count_unknown(input string name, input logic [5:0] code, input logic done, input logic sleep);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(code[bit_index])) begin
                unknown++;
                $display("UNKNOWN %s code[%0d] = %b at %0t", name, bit_index, code[bit_index], $time);
            end
        if ($isunknown(done)) begin
            unknown++;
            $display("UNKNOWN %s done = %b at %0t", name, done, $time);
        end
        if ($isunknown(sleep)) begin
            unknown++;
            $display("UNKNOWN %s sleep = %b at %0t", name, sleep, $time);
        end
    endtask

    // The reset is asynchronous, so each fall is checked 3 ns later, well before the next clock
    // edge, and again just after that edge.
    initial begin
        repeat (3) @(posedge clk);
        #7 pgood_direct = 1'b0;
        pgood_running = 1'b1;
        #3 count_unknown("direct, before a clock edge", code_direct, done_direct, sleep_direct);
        @(posedge clk);
        #1 count_unknown("direct", code_direct, done_direct, sleep_direct);

        // a search on unknown inputs, then a second fall
        repeat (70) @(posedge clk);
        #7 pgood_running = 1'b0;
        #3 count_unknown("running, before a clock edge", code_running, done_running, sleep_running);
        @(posedge clk);
        #1 count_unknown("running", code_running, done_running, sleep_running);

        pgood_running = 1'b1;
        repeat (70) @(posedge clk);
        #7 pgood_running = 1'b0;
        #3 count_unknown("running again, before a clock edge", code_running, done_running, sleep_running);
        @(posedge clk);
        #1 count_unknown("running again", code_running, done_running, sleep_running);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
