// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic clk;
    logic rst_n;
    logic sleep;
    logic range;
    logic enable;
    logic precharge;
    logic ready;

    int failures;
    int unknowns;
    int reads;
    bit reset_seen;
    logic clock_on;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .sleep(sleep),
        .range(range),
        .enable(enable),
        .precharge(precharge),
        .ready(ready)
    );

    // Run the clock only while the test lets it
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD_NS / 2.0);
            if (clock_on) clk = !clk;
            else clk = 1'b0;
        end
    end

    // Read the outputs every nanosecond once reset has been asserted
    always #1.0 begin
        if (reset_seen) begin
            reads++;
            // Icarus reports $isunknown of a concatenation as unknown when every bit is known
            if ((^{enable, precharge, ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("UNKNOWN at %0.1f ns: enable %b precharge %b ready %b", $realtime, enable, precharge, ready);
            end
        end
    end

    task automatic expect_power_down(input string what);
        if (enable !== 1'b0 || precharge !== 1'b1 || ready !== 1'b0) begin
            failures++;
            $display("FAIL %s at %0.1f ns: enable %b precharge %b ready %b", what, $realtime, enable, precharge, ready);
        end
    endtask

    initial begin
        failures = 0;
        unknowns = 0;
        reads = 0;
        reset_seen = 1'b0;
        clock_on = 1'b0;

        // Assert reset with sleep high and no clock edge at all
        $display("case: reset with sleep high, clock stopped");
        sleep = 1'b1;
        range = 1'b0;
        rst_n = 1'b1;
        #5.5;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #2.0;
        expect_power_down("reset with the clock stopped");

        // Run the clock in reset, then release reset with sleep still high
        $display("case: release reset with sleep high");
        clock_on = 1'b1;
        #(4 * PERIOD_NS);
        rst_n = 1'b1;
        #(8 * PERIOD_NS);
        expect_power_down("released in sleep");

        // Wake and run through both counts
        $display("case: wake after reset");
        @(posedge clk);
        #2.0;
        sleep = 1'b0;
        #(10 * PERIOD_NS);

        // Reset while running, with clk high, then release with sleep low
        $display("case: reset while running");
        @(posedge clk);
        #10.0;
        rst_n = 1'b0;
        #1.0;
        expect_power_down("reset while running");
        #(2 * PERIOD_NS);
        @(posedge clk);
        #2.0;
        rst_n = 1'b1;
        #(10 * PERIOD_NS);

        // Reset with the clock stopped high, an unknown range and sleep high
        $display("case: reset with clk stopped high and an unknown range");
        @(posedge clk);
        #2.0;
        clock_on = 1'b0;
        force clk = 1'b1;
        sleep = 1'b1;
        range = 1'bx;
        #10.0;
        rst_n = 1'b0;
        #1.0;
        expect_power_down("reset with clk high");
        #(2 * PERIOD_NS);
        rst_n = 1'b1;
        release clk;
        range = 1'b0;
        clock_on = 1'b1;
        #(6 * PERIOD_NS);
        expect_power_down("released in sleep after an unknown range");

        $display("sequencer_reset_tb: %0d reads, %0d failures, %0d unknown outputs", reads, failures, unknowns);
        $finish;
    end

endmodule
