// ============================================================================
// receiver_logic.sv       calibration, threshold code and data path
// ============================================================================

`timescale 1ns / 1ps

module receiver_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       cal,
    input  logic       dec,
    input  logic [3:0] thr,
    output logic [5:0] d,
    output logic       h,
    output logic       q,
    output logic       dout,
    output logic       dclk,
    output logic [5:0] code,
    output logic       done
);

    // reset from enable
    logic [1:0] enable_sync;
    wire reset_n = enable_sync[1];

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    // CAL edge
    // The history resets high so that CAL already high at enable starts nothing.
    logic [2:0] cal_sync;
    wire start = cal_sync[1] & ~cal_sync[2];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cal_sync <= 3'b111;
        else
            cal_sync <= {cal_sync[1:0], cal};
    end

    // decision capture
    logic decision;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            decision <= 1'b0;
        else
            decision <= dec;
    end

    assign dout = decision;
    assign dclk = clk;

    // search
    logic [6:0] trial;
    logic [6:0] result;
    logic       searching;
    logic       finished;

    calibration search (
        .clk       (clk),
        .reset_n   (reset_n),
        .start     (start),
        .decision  (decision),
        .trial     (trial),
        .searching (searching),
        .result    (result),
        .done      (finished)
    );

    // threshold code
    // The operating code is registered so that THR moves only at a reset phase.
    // DONE follows one clock later, when that register holds the new result.
    wire [6:0] sum = {1'b0, result[6:1]} + {3'b000, thr};
    logic [6:0] operating;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            operating <= 7'd0;
            done      <= 1'b0;
        end else begin
            operating <= {sum[6] ? 6'd63 : sum[5:0], result[0]};
            done      <= finished & ~searching;
        end
    end

    // DAC drive
    // In the cycle after the search the operating register still holds the
    // old result, so the DAC keeps the final trial until the new one is in.
    wire trial_drive = searching | (finished & ~done);
    assign d    = trial_drive ? trial[6:1] : operating[6:1];
    assign h    = trial_drive ? trial[0]   : operating[0];
    assign q    = searching;
    assign code = result[6:1];

endmodule
