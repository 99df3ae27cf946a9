// ============================================================================
// reset_tb.sv             unknown outputs after reset, gate level
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       cal = 1'bx;
    logic       dec = 1'bx;
    logic [3:0] thr = 4'bxxxx;
    wire  [5:0] d;
    wire        h;
    wire        q;
    wire        dout;
    wire        dclk;
    wire  [5:0] code;
    wire        done;

    receiver_logic dut (.*);

    always begin
        clk = 1'b1;
        #2.0;
        clk = 1'b0;
        #8.0;
    end

    // every output bit that is not 0 or 1
    function automatic integer unknown_bits();
        logic [18:0] outputs;
        integer count = 0;
        outputs = {d, h, q, dout, dclk, code, done, 3'b000};
        for (int index = 0; index < 19; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // enable low with every other input unknown, then after release before CAL
    integer unknown = 0;

    initial begin
        #25.0;
        unknown = unknown + unknown_bits();
        @(negedge clk);
        cal = 1'b0;
        dec = 1'b0;
        thr = 4'd8;
        #1.0;
        en = 1'b1;
        repeat (5) @(negedge clk);
        #1.0;
        unknown = unknown + unknown_bits();
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
