`timescale 1ns / 1ps

// Envelopes are complex peak volts across 50 ohm about the 60 GHz carrier, so a port's power is
// |v|^2 / 100 W. The output is sampled every STEP_NS, and noise fills that bandwidth (1 / STEP_NS).
module goolna_model #(
    parameter real STEP_NS = 0.25,

    // S21 at 60 GHz, latched code and code 32 with done low
    parameter real GAIN_DB = 0.0,
    parameter real PHASE_DEG = 0.0,
    parameter real UNTRIMMED_GAIN_DB = 0.0,
    parameter real UNTRIMMED_PHASE_DEG = 0.0,

    // noise figure at 60 GHz, the same two codes
    parameter real NF_DB = 0.0,
    parameter real UNTRIMMED_NF_DB = 0.0,

    // Rapp AM-AM curve, input-referred
    parameter real P1DB_DBM = 100.0,
    parameter real SMOOTHNESS = 2.0,

    // core current over its target at the two codes, and the bias model that joins them
    parameter real TRIMMED_CURRENT = 1.0,
    parameter real UNTRIMMED_CURRENT = 1.0,
    parameter real STEP_ERROR = 0.0,
    parameter real OFFSET = 0.0,

    // time from the fall of sleep until the bias current, and so the gain, is back
    parameter real WAKE_NS = 0.0,

    parameter int SEED = 1
) (
    input  logic       clk,
    input  logic       pgood,
    input  logic       standby,
    input  real        in_i,
    input  real        in_q,
    output real        out_i,
    output real        out_q,
    output logic [5:0] code,
    output logic       done
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real OHMS = 50.0;

    // $dist_normal is integer-valued, so it is drawn with this deviation and scaled down
    localparam int NORMAL_SCALE = 1000000;

    // bias trim
    real current;
    logic cmp, iref_ok, sleep;

    goolna_bias #(
        .WAKE_NS(WAKE_NS)
    ) bias (
        .code(code),
        .done(done),
        .sleep(sleep),
        .iref_on(1'b1),
        .untrimmed_error(UNTRIMMED_CURRENT - 1.0),
        .step_error(STEP_ERROR),
        .offset(OFFSET),
        .current(current),
        .cmp(cmp),
        .iref_ok(iref_ok)
    );

    sar_ctrl search (
        .clk(clk),
        .pgood(pgood),
        .standby(standby),
        .cmp(cmp),
        .iref_ok(iref_ok),
        .code(code),
        .done(done),
        .sleep(sleep)
    );

    initial
        if (!(WAKE_NS >= 0.0 && WAKE_NS < 1.0e6))
            $fatal(1, "goolna_model: WAKE_NS = %g is not a time in ns", WAKE_NS);

    // The bias draws nothing in sleep, and the code is kept, so gain and noise are taken at the
    // current from before it.
    real awake_current = UNTRIMMED_CURRENT;
    always @(current)
        if (sleep !== 1'b1 && current > 0.0)
            awake_current = current;

    // The output stays off until WAKE_NS after sleep falls, and then returns at full gain.
    realtime woken = -1.0e12;
    always @(negedge sleep)
        woken = $realtime;

    // gain and noise against bias current
    function automatic real between(input real untrimmed, input real trimmed, input real at);
        if (TRIMMED_CURRENT == UNTRIMMED_CURRENT)
            return trimmed;
        return untrimmed + (trimmed - untrimmed) * (at - UNTRIMMED_CURRENT) / (TRIMMED_CURRENT - UNTRIMMED_CURRENT);
    endfunction

    function automatic real ratio(input real decibels);
        return 10.0 ** (decibels / 10.0);
    endfunction

    // Rapp knee from the 1 dB point
    localparam real P1DB_VOLTS = $sqrt(2.0 * OHMS * 1e-3 * 10.0 ** (P1DB_DBM / 10.0));
    localparam real KNEE_VOLTS = P1DB_VOLTS / (10.0 ** (SMOOTHNESS / 10.0) - 1.0) ** (1.0 / (2.0 * SMOOTHNESS));

    real gain, phase, noise_factor, noise_volts;
    real noisy_i, noisy_q, amplitude, compression;
    int seed = SEED;

    always @* begin
        gain = 10.0 ** (between(UNTRIMMED_GAIN_DB, GAIN_DB, awake_current) / 20.0);
        phase = between(UNTRIMMED_PHASE_DEG, PHASE_DEG, awake_current) * PI / 180.0;
        noise_factor = between(ratio(UNTRIMMED_NF_DB), ratio(NF_DB), awake_current);
        noise_volts = $sqrt(OHMS * BOLTZMANN * T0 * (noise_factor - 1.0) / (STEP_NS * 1e-9));
    end

    // one envelope sample
    initial begin
        out_i = 0.0;
        out_q = 0.0;
        forever begin
            #(STEP_NS);

            // asleep or waking: no output and no noise
            if (sleep === 1'b1 || $realtime - woken < WAKE_NS) begin
                out_i = 0.0;
                out_q = 0.0;
            end else begin
                noisy_i = in_i + noise_volts * real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
                noisy_q = in_q + noise_volts * real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
                amplitude = $sqrt(noisy_i ** 2 + noisy_q ** 2);
                compression = (1.0 + (amplitude / KNEE_VOLTS) ** (2.0 * SMOOTHNESS)) ** (-1.0 / (2.0 * SMOOTHNESS));
                out_i = gain * compression * (noisy_i * $cos(phase) - noisy_q * $sin(phase));
                out_q = gain * compression * (noisy_i * $sin(phase) + noisy_q * $cos(phase));
            end
        end
    end

endmodule
