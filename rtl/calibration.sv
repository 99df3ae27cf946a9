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
    output logic       done
);

    // trial and result in half steps: bits 6..1 are the DAC code, bit 0 the half step
    localparam logic [6:0] DEFAULT_RESULT = 7'd73;

    logic [2:0] bit_index;
    logic [1:0] window;
    logic [1:0] votes;

    wire majority = (votes + {1'b0, decision}) >= 2'd2;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trial     <= 7'd0;
            searching <= 1'b0;
            result    <= DEFAULT_RESULT;
            done      <= 1'b0;
            bit_index <= 3'd0;
            window    <= 2'd0;
            votes     <= 2'd0;
        end else if (start) begin
            trial     <= 7'b100_0000;
            searching <= 1'b1;
            done      <= 1'b0;
            bit_index <= 3'd6;
            window    <= 2'd0;
            votes     <= 2'd0;
        end else if (searching) begin
            window <= window + 2'd1;

            // the first decision after a code change belongs to the old code
            case (window)
                2'd0: votes <= 2'd0;
                2'd1: votes <= {1'b0, decision};
                2'd2: votes <= votes + {1'b0, decision};
                2'd3: begin
                    votes <= 2'd0;
                    if (!majority)
                        trial[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        searching <= 1'b0;
                        done      <= 1'b1;
                        result    <= {trial[6:1], majority ? trial[0] : 1'b0};
                    end else begin
                        trial[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end
            endcase
        end
    end

endmodule
