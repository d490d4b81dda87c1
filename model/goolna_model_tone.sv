`timescale 1ns / 1ps

// A -40 dBm tone at the carrier through the model, across a first trim, a pgood drop, a second
// trim and a standby. Envelope samples of each window go to envelope.txt for the coherent gain.
module goolna_model_tone #(
    parameter real TONE_DBM = -40.0
);

    `include "goolna_model_params.svh"

    localparam real CLOCK_NS = 50.0;
    localparam real SAMPLE_NS = 0.25;
    localparam real SETTLE_NS = 500.0;

    logic clk = 1'b0;
    logic pgood;
    logic standby = 1'b0;
    real in_i, in_q, out_i, out_q;
    logic [5:0] code;
    logic done;

    goolna_model #(
        .STEP_NS(SAMPLE_NS),
        .GAIN_DB(GAIN_DB),
        .PHASE_DEG(PHASE_DEG),
        .UNTRIMMED_GAIN_DB(UNTRIMMED_GAIN_DB),
        .UNTRIMMED_PHASE_DEG(UNTRIMMED_PHASE_DEG),
        .NF_DB(NF_DB),
        .UNTRIMMED_NF_DB(UNTRIMMED_NF_DB),
        .P1DB_DBM(P1DB_DBM),
        .SMOOTHNESS(SMOOTHNESS),
        .TRIMMED_CURRENT(TRIMMED_CURRENT),
        .UNTRIMMED_CURRENT(UNTRIMMED_CURRENT),
        .STEP_ERROR(STEP_ERROR),
        .OFFSET(OFFSET),
        .WAKE_NS(WAKE_NS),
        .SEED(SEED)
    ) dut (
        .clk(clk),
        .pgood(pgood),
        .standby(standby),
        .in_i(in_i),
        .in_q(in_q),
        .out_i(out_i),
        .out_q(out_q),
        .code(code),
        .done(done)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    int samples;

    task automatic record(input string window, input real length_ns);
        repeat ($rtoi(length_ns / SAMPLE_NS)) begin
            #(SAMPLE_NS);
            $fdisplay(samples, "%s %.9e %.9e %.9e %.9e", window, in_i, in_q, out_i, out_q);
        end
    endtask

    task automatic trim(input string name);
        realtime rise;
        pgood = 1'b1;
        rise = $realtime;
        @(posedge done);
        $display("model_%s_cycles = %.3f", name, ($realtime - rise) / CLOCK_NS);
        $display("model_%s_code = %0d", name, code);
    endtask

    initial begin
        samples = $fopen("envelope.txt", "w");
        if (samples == 0)
            $fatal(1, "cannot write envelope.txt");
        $fdisplay(samples, "window in_i in_q out_i out_q");
        $display("model_step_ns = %.6f", SAMPLE_NS);
        in_i = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (TONE_DBM / 10.0));
        in_q = 0.0;

        // the search resets on this falling edge, since pgood starts unknown
        #10 pgood = 1'b0;

        #(SETTLE_NS) record("untrimmed", 1000.0);

        trim("latch");
        #(SETTLE_NS) record("trimmed", 2000.0);

        pgood = 1'b0;
        #(SETTLE_NS) record("dropped", 1000.0);

        trim("relatch");
        #(SETTLE_NS) record("relatched", 1000.0);

        // standby, and the wake from the fall of sleep
        standby = 1'b1;
        @(posedge dut.sleep);
        #(SETTLE_NS) record("asleep", 500.0);
        $display("model_asleep_code = %0d", code);
        $display("model_asleep_done = %0d", done);
        standby = 1'b0;
        @(negedge dut.sleep);
        record("waking", WAKE_NS + 200.0);
        #(SETTLE_NS) record("woken", 1000.0);
        $display("model_woken_code = %0d", code);

        $fclose(samples);
        $finish;
    end

endmodule
