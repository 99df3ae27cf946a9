// ============================================================================
// logic_tb.sv             self-checking bench around a front-end model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD   = 10.0;
    localparam real HIGH     = 2.0;
    localparam real UNIT     = 15.0;     // nA per DAC step
    localparam real OFFSET   = 552.5;    // nA, 400 nA source less 63.5 units
    localparam real QUARTER  = 3.75;     // nA, search offset

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       cal = 1'b0;
    logic       dec = 1'b0;
    logic [3:0] thr = 4'd8;
    logic [5:0] d;
    logic       h;
    logic       q;
    logic       dout;
    logic       dclk;
    logic [5:0] code;
    logic       done;

    receiver_logic dut (.*);

    integer failures = 0;
    integer checks   = 0;

    // clock, high phase is the reset
    always begin
        clk = 1'b1;
        #(HIGH);
        clk = 1'b0;
        #(PERIOD - HIGH);
    end

    // front-end model
    // The code is read mid-window and the decision appears just after the rising edge.
    real photocurrent = 1.0;
    real threshold;
    real applied;
    logic window_q = 1'b0;

    always @(negedge clk) begin
        #(4.0);
        threshold = UNIT * d + 0.5 * UNIT * h - OFFSET - QUARTER * q;
        window_q  = q;
    end

    // wrong votes around a code change
    // With stale_votes set, the decision that leaves the edge where the code
    // changes and the first decision on the new code are both inverted. The
    // first belongs to the old code and must be dropped, and a majority of
    // three must outvote the second.
    logic   stale_votes   = 1'b0;
    logic   inverted_next = 1'b0;
    integer inversions    = 0;

    always @(posedge clk) begin
        #(0.2);
        dec = photocurrent > threshold;
        if (inverted_next) begin
            dec = !dec;
            inverted_next = 1'b0;
        end

        #(0.8);
        applied = UNIT * d + 0.5 * UNIT * h - OFFSET - QUARTER * q;
        if (stale_votes && (q || window_q) && (applied - threshold > 0.1 || threshold - applied > 0.1)) begin
            dec = !dec;
            inverted_next = 1'b1;
            inversions = inversions + 1;
        end
    end

    function automatic real code_threshold(input logic [5:0] code_value, input logic half);
        return UNIT * code_value + 0.5 * UNIT * half - OFFSET;
    endfunction

    task automatic check(input bit condition, input string message);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s", message);
        end
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // the DAC goes from the final trial straight to the operating code
    logic [5:0] last_trial;
    logic       q_before = 1'b0;
    integer     after_search = 0;
    integer     operating_code;

    always @(posedge clk) begin
        #(1.0);
        operating_code = (code + thr > 63) ? 63 : code + thr;
        if (q_before && !q)
            after_search = 3;
        if (after_search > 0) begin
            check(d == last_trial || d == operating_code,
                  $sformatf("DAC code %0d after the search, %0d or %0d expected",
                            d, last_trial, operating_code));
            after_search = after_search - 1;
        end
        if (q)
            last_trial = d;
        q_before = q;
    end

    // calibrate with a dark current and check the rounding to the nearest half step
    task automatic calibrate(input real dark);
        real final_threshold;
        photocurrent = dark;
        @(negedge clk);
        cal = 1'b0;
        cycles(3);
        #(3.3);
        cal = 1'b1;
        cycles(5);
        #(1.0);
        check(!done, $sformatf("DONE still high after CAL rose (dark %0.2f nA)", dark));
        cycles(29);
        #(1.0);
        check(done, $sformatf("DONE low after 34 cycles (dark %0.2f nA)", dark));
        final_threshold = code_threshold(code, h);
        check(final_threshold - QUARTER <  dark + 1e-6 && dark <= final_threshold + QUARTER + 1e-6,
              $sformatf("dark %0.2f nA ended at code %0d half %0d (threshold %0.2f nA)",
                        dark, code, h, final_threshold));
    endtask

    // data bits against the applied code
    task automatic data_bits(input real dark);
        real level;
        logic expected;
        for (int bit_number = 0; bit_number < 8; bit_number++) begin
            level = bit_number[0] ? dark + 250.0 : dark + 20.0;
            @(negedge clk);
            photocurrent = level;
            @(negedge clk);
            #(1.0);
            expected = level > code_threshold(d, h);
            check(dout == expected, $sformatf("DOUT %0d for %0.1f nA at code %0d", dout, level, d));
        end
    endtask

    real darks [$];
    real dark;

    initial begin
        // CAL already high at enable starts nothing
        cal = 1'b1;
        cycles(3);
        en = 1'b1;
        cycles(40);
        check(!q && !done, "CAL high at enable started a search");
        check(code == 6'd36, $sformatf("CODE %0d out of reset, 36 expected", code));

        // dark currents on both sides of half-step boundaries, rising then falling
        for (int step = 60; step <= 80; step += 5) begin
            darks.push_back(7.5 * step - OFFSET - QUARTER + 0.2);
            darks.push_back(7.5 * step - OFFSET - QUARTER - 0.2);
        end
        darks.push_back(1.0);
        darks.push_back(-540.0);
        darks.push_back(380.0);
        foreach (darks[index]) calibrate(darks[index]);
        for (int index = darks.size() - 1; index >= 0; index--) calibrate(darks[index]);

        // a wrong vote on each new code, after the dropped window
        stale_votes = 1'b1;
        foreach (darks[index]) begin
            inversions = 0;
            calibrate(darks[index]);
            check(inversions >= 7, $sformatf("%0d wrong votes in a search (dark %0.2f nA), 7 or more expected",
                                             inversions, darks[index]));
        end
        stale_votes = 1'b0;
        cycles(2);

        // normal operation at the default threshold
        calibrate(1.0);
        check(d == code + thr, $sformatf("operating code %0d, CODE %0d + THR %0d expected", d, code, thr));
        data_bits(1.0);

        // threshold code saturates
        thr = 4'd15;
        calibrate(380.0);
        cycles(2);
        check(d == 6'd63, $sformatf("code %0d, saturation at 63 expected", d));
        thr = 4'd8;

        // a CAL edge during a search restarts it
        photocurrent = 1.0;
        @(negedge clk);
        cal = 1'b0;
        cycles(3);
        cal = 1'b1;
        cycles(12);
        dark = 200.0;
        calibrate(dark);

        // enable low clears the result
        en = 1'b0;
        #(1.0);
        check(!done && code == 6'd36, "EN low left DONE or CODE");
        en = 1'b1;
        cycles(4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // limit by cycle count
    initial begin
        repeat (3000) @(posedge clk);
        $display("failures = %0d", failures + 1);
        $display("FAIL bench did not finish in 3000 cycles");
        $finish;
    end

endmodule
