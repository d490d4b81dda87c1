`timescale 1ns / 1ps

// core collector current over its target (200 iref), as the bias DAC sets it, and the
// comparator's decision on the replica's copy of it
module goolna_bias #(
    parameter real SETTLE_NS = 200.0,
    parameter real WAKE_NS = 200.0,
    parameter real IREF_SETTLE_NS = 2000.0
) (
    input  logic [5:0] code,
    input  logic       done,
    input  logic       sleep,
    input  logic       iref_on,
    input  real        untrimmed_error,
    input  real        step_error,
    input  real        offset,
    output real        current,
    output logic       cmp,
    output logic       iref_ok
);

    // DAC units: 48 fixed, 32 at the reset code, half a unit once the code is latched
    localparam real FIXED_UNITS = 48.0;
    localparam real RESET_CODE = 32.0;

    real step, target, settled;
    logic awake = 1'b1;
    logic fed = 1'b1;
    int sleep_changes = 0;
    int iref_changes = 0;

    always @* begin
        step = 1.0 + step_error;
        target = (1.0 + untrimmed_error) * (FIXED_UNITS + (code + 0.5 * done) * step)
                 / (FIXED_UNITS + RESET_CODE * step);
    end

    // the bias network follows a new code after the HBTs' base nodes settle
    initial settled = 1.0 + untrimmed_error;
    always @(target)
        settled <= #(SETTLE_NS) target;

    // The current stops at once in sleep or without iref, and is back WAKE_NS after sleep last
    // changed and IREF_SETTLE_NS after iref last changed, so a short gap starts the wait again.
    // The values at time zero count as held from before.
    task automatic wake_after(input int change);
        #(WAKE_NS);
        if (change == sleep_changes)
            awake = 1'b1;
    endtask

    task automatic feed_after(input int change);
        #(IREF_SETTLE_NS);
        if (change == iref_changes)
            fed = 1'b1;
    endtask

    always @(sleep)
        if ($realtime > 0.0) begin
            sleep_changes++;
            awake = 1'b0;
            fork
                wake_after(sleep_changes);
            join_none
        end

    always @(iref_on)
        if ($realtime > 0.0) begin
            iref_changes++;
            fed = 1'b0;
            fork
                feed_after(iref_changes);
            join_none
        end

    always @*
        current = sleep === 1'b0 && iref_on === 1'b1 && awake && fed ? settled : 0.0;

    // Without iref the comparator's threshold copy is gone, so cmp reads high until the bias is
    // back. In sleep the comparator is off and reads low.
    assign cmp = sleep !== 1'b0 ? 1'b0 : iref_on !== 1'b1 || !fed ? 1'b1 : current > 1.0 + offset;
    assign iref_ok = iref_on;

endmodule
