// Dousamp model record testbench

`timescale 1ns / 1ps

module record_tb;

    localparam real PI = 3.14159265358979323846;

    logic clk;
    logic enable;
    logic precharge;
    logic range;
    real inp;
    real inn;
    real outp;
    real outn;

    int samples;
    int skip;
    int bin;
    int range_value;
    string out_path;
    int file;
    real period;
    real frequency;
    real step;

    dousamp_model dut (
        .clk(clk),
        .enable(enable),
        .precharge(precharge),
        .range(range),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn)
    );

    // Read the record's length, tone bin, range and output file
    initial begin
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "record_tb: no +samples=N given");
        if (!$value$plusargs("bin=%d", bin)) $fatal(1, "record_tb: no +bin=K given");
        if (!$value$plusargs("skip=%d", skip)) $fatal(1, "record_tb: no +skip=N given");
        if (!$value$plusargs("range=%d", range_value)) $fatal(1, "record_tb: no +range=0|1 given");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record_tb: no +out=FILE given");
        if (samples < 4 || bin < 1 || 2 * bin >= samples) $fatal(1, "record_tb: bin %0d does not fit %0d samples", bin, samples);
        if (skip < 0) $fatal(1, "record_tb: skip must not be negative");
        if (range_value != 0 && range_value != 1) $fatal(1, "record_tb: range must be 0 or 1");
        range = range_value[0];
        period = range ? 400.0 : 100.0;
        frequency = bin / (samples * period);
        step = period / 100.0;
        clk = 1'b0;
        enable = 1'b0;
        precharge = 1'b0;
        inp = 0.9;
        inn = 0.9;
    end

    // Clock rising at 10 ns + k period, high is track
    initial begin
        #10.0;
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    end

    // Drive 0.8 Vpp differential around 0.9 V on a grid of a hundredth of the period.
    // The model takes each change as a ramp, and since the grid divides the period,
    // the interpolation error is the same linear filter in every cycle.
    initial begin
        #0.0;
        forever begin
            inp = 0.9 + 0.2 * $sin(2.0 * PI * frequency * $realtime);
            inn = 0.9 - 0.2 * $sin(2.0 * PI * frequency * $realtime);
            #(step);
        end
    end

    // Wake as the transistor benches do, then read each hold 1 ns before it ends
    initial begin
        #1.0;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "record_tb: cannot write %s", out_path);
        repeat (2) @(posedge clk);
        #2.0;
        enable = 1'b1;
        precharge = 1'b1;
        repeat (3) @(posedge clk);
        #2.0;
        precharge = 1'b0;
        repeat (skip) @(posedge clk);
        for (int index = 0; index < samples; index++) begin
            #(period - 1.0);
            $fdisplay(file, "%.12e", outp - outn);
            @(posedge clk);
        end
        $fclose(file);
        $display("record_tb: %0d samples, range %0d, bin %0d, written to %s", samples, range_value, bin, out_path);
        $finish;
    end

endmodule
