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
    logic [6:0] trial_next;
    logic [6:0] result;
    logic       searching;
    logic       searching_next;
    logic       finished;
    logic       finished_next;

    calibration search (
        .clk            (clk),
        .reset_n        (reset_n),
        .start          (start),
        .decision       (decision),
        .trial          (trial),
        .searching      (searching),
        .result         (result),
        .done           (finished),
        .trial_next     (trial_next),
        .searching_next (searching_next),
        .done_next      (finished_next)
    );

    // threshold code
    // DONE rises one clock after the search ends, with the new operating code
    // on the DAC. The final trial stays on the DAC for that one clock.
    wire [6:0] sum            = {1'b0, result[6:1]} + {3'b000, thr};
    wire [6:0] operating_next = {sum[6] ? 6'd63 : sum[5:0], result[0]};
    wire       done_next      = finished & ~searching;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            done <= 1'b0;
        else
            done <= done_next;
    end

    // DAC drive
    // The code is chosen from next-state values and registered apart, so that
    // D, H and Q leave flip-flops with no logic behind them and THR moves the
    // code only at a rising edge.
    wire trial_drive_next = searching_next | (finished_next & ~done_next);

    dac_register drive (
        .clk     (clk),
        .reset_n (reset_n),
        .code    (trial_drive_next ? trial_next : operating_next),
        .offset  (searching_next),
        .d       (d),
        .h       (h),
        .q       (q)
    );

    assign code = result[6:1];

endmodule

// DAC code registers
// Synthesis keeps this module apart until the cells are mapped, because the
// offset register has the same input as the search flag and would otherwise
// be merged with it.
module dac_register (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [6:0] code,
    input  logic       offset,
    output logic [5:0] d,
    output logic       h,
    output logic       q
);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            d <= 6'd0;
            h <= 1'b0;
            q <= 1'b0;
        end else begin
            d <= code[6:1];
            h <= code[0];
            q <= offset;
        end
    end

endmodule
