`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       pgood,
    input  logic       standby,
    input  logic       cmp,
    input  logic       iref_ok,
    output logic [5:0] code,
    output logic       done,
    output logic       sleep
);

    localparam int SETTLE_CYCLES = 8;
    // added to the settle wait after iref returns, because the bias settles from zero in about 2 us
    localparam logic [5:0] IREF_EXTRA_CYCLES = 6'd32;
    // 6 cycles for the bias to follow a new code, 2 through the cmp synchroniser
    localparam int BIT_CYCLES = 8;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {SETTLE, SEARCH, LATCH, HOLD} state_t;

    state_t     state;
    logic [3:0] count;
    logic [5:0] trial;
    logic [5:0] iref_wait;
    logic       pgood_meta, pgood_sync;
    logic       standby_meta, standby_sync;
    logic       cmp_meta, cmp_sync;
    logic       iref_meta, iref_sync;

    // synchronisers
    always_ff @(posedge clk or negedge pgood) begin
        if (!pgood) begin
            pgood_meta   <= 1'b0;
            pgood_sync   <= 1'b0;
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
            cmp_meta     <= 1'b0;
            cmp_sync     <= 1'b0;
            iref_meta    <= 1'b0;
            iref_sync    <= 1'b0;
        end else begin
            pgood_meta   <= 1'b1;
            pgood_sync   <= pgood_meta;
            standby_meta <= standby;
            standby_sync <= standby_meta;
            cmp_meta     <= cmp;
            cmp_sync     <= cmp_meta;
            iref_meta    <= iref_ok;
            iref_sync    <= iref_meta;
        end
    end

    // search, MSB first
    always_ff @(posedge clk or negedge pgood) begin
        if (!pgood) begin
            state <= SETTLE;
            count <= '0;
            trial <= MID_CODE;
            code  <= MID_CODE;
            done  <= 1'b0;
            sleep <= 1'b0;
            iref_wait <= '0;
        end else if (pgood_sync) begin
            case (state)
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == SETTLE_CYCLES - 1) begin
                        state <= SEARCH;
                        count <= '0;
                        trial <= MID_CODE;
                        code  <= MID_CODE;
                    end
                end

                SEARCH: begin
                    count <= count + 1'b1;
                    if (count == BIT_CYCLES - 1) begin
                        count <= '0;
                        code  <= (cmp_sync ? code & ~trial : code) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0])
                            state <= LATCH;
                    end
                end

                LATCH: begin
                    done  <= 1'b1;
                    state <= HOLD;
                end

                default: ;
            endcase

            // Awake, sleep follows the second synchroniser stage, a cycle after the search has
            // stopped. Asleep, it follows the first, so it is itself the second stage and the
            // analog wakes at the second edge after standby falls.
            sleep <= sleep ? standby_meta : standby_sync;

            // standby and iref hold the search until done
            if (!done) begin
                if (!iref_sync)
                    iref_wait <= IREF_EXTRA_CYCLES;
                else if (iref_wait != '0)
                    iref_wait <= iref_wait - 1'b1;

                // These come after the search's own assignments, so they take precedence. The
                // search is held in standby and without iref, and starts again with the full
                // settle wait. The code is kept while asleep and returns to the middle on waking.
                if (standby_sync || sleep || !iref_sync || iref_wait != '0) begin
                    state <= SETTLE;
                    count <= '0;
                    done  <= 1'b0;
                    trial <= standby_sync ? trial : MID_CODE;
                    code  <= standby_sync ? code : MID_CODE;
                end
            end
        end
    end

endmodule
