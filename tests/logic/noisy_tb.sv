// ============================================================================
// noisy_tb.sv             calibration outcomes with window noise
// ============================================================================

`timescale 1ns / 1ps

module noisy_tb;

    localparam real    PERIOD      = 10.0;
    localparam real    HIGH        = 2.0;
    localparam integer DONE_CYCLES = 60;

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

    // clock, high phase is the reset
    always begin
        clk = 1'b1;
        #(HIGH);
        clk = 1'b0;
        #(PERIOD - HIGH);
    end

    // run settings
    real    sigma;
    real    balance;
    integer calibrations;
    integer seed;

    function automatic real real_plusarg(input string name);
        string text;
        string rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "missing +%s", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "bad +%s=%s", name, text);
        return value;
    endfunction

    function automatic integer integer_plusarg(input string name);
        string  text;
        string  rest;
        integer value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "missing +%s", name);
        if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "bad +%s=%s", name, text);
        return value;
    endfunction

    // standard Gaussian, polar Box-Muller on a seeded generator
    integer state;

    function automatic real uniform();
        logic [31:0] word;
        word = $random(state);
        return (word + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real u;
        real v;
        real radius;
        do begin
            u = 2.0 * uniform() - 1.0;
            v = 2.0 * uniform() - 1.0;
            radius = u * u + v * v;
        end while (radius >= 1.0 || radius == 0.0);
        return u * $sqrt(-2.0 * $ln(radius) / radius);
    endfunction

    // comparator model in half steps
    // The threshold is read mid-window, so the decision that follows the next
    // rising edge belongs to the code that window held, not to the new one.
    real threshold = 0.0;

    always @(negedge clk) begin
        #(4.0);
        threshold = 2.0 * d + h - 0.5 * q;
    end

    always @(posedge clk) begin
        #(0.2);
        dec = balance - threshold + sigma * gaussian() > 0.0;
    end

    // outputs must be known once enabled
    always @(posedge clk) begin
        #(1.0);
        if (en && ^{d, h, q, dout, code, done} === 1'bx)
            $fatal(1, "unknown output: d %b h %b q %b dout %b code %b done %b",
                   d, h, q, dout, code, done);
    end

    // calibrations
    integer histogram [0:127];
    integer result;
    integer waited;

    initial begin
        sigma        = real_plusarg("sigma");
        balance      = real_plusarg("balance");
        calibrations = integer_plusarg("calibrations");
        seed         = integer_plusarg("seed");
        if (sigma < 0.0)
            $fatal(1, "bad +sigma=%f", sigma);
        if (calibrations < 1)
            $fatal(1, "bad +calibrations=%0d", calibrations);
        state = seed;
        foreach (histogram[index]) histogram[index] = 0;

        repeat (3) @(posedge clk);
        en = 1'b1;
        repeat (4) @(posedge clk);

        for (int run = 0; run < calibrations; run++) begin
            @(negedge clk);
            cal = 1'b0;
            repeat (3) @(posedge clk);
            #(3.3);
            cal = 1'b1;

            waited = 0;
            while (done !== 1'b0 && waited < DONE_CYCLES) begin
                @(posedge clk);
                waited = waited + 1;
            end
            if (done !== 1'b0)
                $fatal(1, "calibration %0d left DONE high", run);
            while (done !== 1'b1 && waited < DONE_CYCLES) begin
                @(posedge clk);
                #(1.0);
                waited = waited + 1;
            end
            if (done !== 1'b1)
                $fatal(1, "calibration %0d raised no DONE in %0d cycles", run, DONE_CYCLES);

            result = {code, h};
            if ($isunknown({code, h}))
                $fatal(1, "calibration %0d gave an unknown result", run);
            histogram[result] = histogram[result] + 1;
        end

        foreach (histogram[index])
            if (histogram[index] > 0)
                $display("result %0d %0d", index, histogram[index]);
        $display("calibrations = %0d", calibrations);
        $finish(0);
    end

endmodule
