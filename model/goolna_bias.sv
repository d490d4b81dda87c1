`timescale 1ns / 1ps

// core collector current over its target (200 iref), as the bias DAC sets it, and the
// comparator's decision on the replica's copy of it
module goolna_bias #(
    parameter real SETTLE_NS = 200.0
) (
    input  logic [5:0] code,
    input  logic       done,
    input  real        untrimmed_error,
    input  real        step_error,
    input  real        offset,
    output real        current,
    output logic       cmp
);

    // DAC units: 48 fixed, 32 at the reset code, half a unit once the code is latched
    localparam real FIXED_UNITS = 48.0;
    localparam real RESET_CODE = 32.0;

    real step, target;

    always @* begin
        step = 1.0 + step_error;
        target = (1.0 + untrimmed_error) * (FIXED_UNITS + (code + 0.5 * done) * step)
                 / (FIXED_UNITS + RESET_CODE * step);
    end

    // the bias network follows a new code after the HBTs' base nodes settle
    initial current = 1.0 + untrimmed_error;
    always @(target)
        current <= #(SETTLE_NS) target;

    assign cmp = current > 1.0 + offset;

endmodule
