`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       pgood,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done
);

    localparam int SETTLE_CYCLES = 8;
    // 6 cycles for the bias to follow a new code, 2 through the cmp synchroniser
    localparam int BIT_CYCLES = 8;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {SETTLE, SEARCH, LATCH, HOLD} state_t;

    state_t     state;
    logic [3:0] count;
    logic [5:0] trial;
    logic       pgood_meta, pgood_sync;
    logic       cmp_meta, cmp_sync;

    // synchronisers
    always_ff @(posedge clk or negedge pgood) begin
        if (!pgood) begin
            pgood_meta <= 1'b0;
            pgood_sync <= 1'b0;
            cmp_meta   <= 1'b0;
            cmp_sync   <= 1'b0;
        end else begin
            pgood_meta <= 1'b1;
            pgood_sync <= pgood_meta;
            cmp_meta   <= cmp;
            cmp_sync   <= cmp_meta;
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
        end
    end

endmodule
