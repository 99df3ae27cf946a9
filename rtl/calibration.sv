// ============================================================================
// calibration.sv          threshold search against the photodiode dark
// ============================================================================

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       decision,
    output logic [6:0] trial,
    output logic       searching,
    output logic [6:0] result,
    output logic       done,
    output logic [6:0] trial_next,
    output logic       searching_next,
    output logic       done_next
);

    // trial and result in half steps: bits 6..1 are the DAC code, bit 0 the half step
    localparam logic [6:0] DEFAULT_RESULT = 7'd73;

    logic [2:0] bit_index;
    logic [1:0] window;
    logic [1:0] votes;

    logic [6:0] result_next;
    logic [2:0] bit_index_next;
    logic [1:0] window_next;
    logic [1:0] votes_next;

    wire majority = (votes + {1'b0, decision}) >= 2'd2;

    // next state
    // The next trial and search flag are also outputs, so that the DAC code
    // can be registered on its own.
    always_comb begin
        trial_next     = trial;
        searching_next = searching;
        result_next    = result;
        done_next      = done;
        bit_index_next = bit_index;
        window_next    = window;
        votes_next     = votes;

        if (start) begin
            trial_next     = 7'b100_0000;
            searching_next = 1'b1;
            done_next      = 1'b0;
            bit_index_next = 3'd6;
            window_next    = 2'd0;
            votes_next     = 2'd0;
        end else if (searching) begin
            window_next = window + 2'd1;

            // the first decision after a code change belongs to the old code
            case (window)
                2'd0: votes_next = 2'd0;
                2'd1: votes_next = {1'b0, decision};
                2'd2: votes_next = votes + {1'b0, decision};
                2'd3: begin
                    votes_next = 2'd0;
                    if (!majority)
                        trial_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        searching_next = 1'b0;
                        done_next      = 1'b1;
                        result_next    = trial_next;
                    end else begin
                        trial_next[bit_index - 3'd1] = 1'b1;
                        bit_index_next = bit_index - 3'd1;
                    end
                end
            endcase
        end
    end

    // state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trial     <= 7'd0;
            searching <= 1'b0;
            result    <= DEFAULT_RESULT;
            done      <= 1'b0;
            bit_index <= 3'd0;
            window    <= 2'd0;
            votes     <= 2'd0;
        end else begin
            trial     <= trial_next;
            searching <= searching_next;
            result    <= result_next;
            done      <= done_next;
            bit_index <= bit_index_next;
            window    <= window_next;
            votes     <= votes_next;
        end
    end

endmodule
