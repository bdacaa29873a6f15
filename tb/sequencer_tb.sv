// Sequencer testbench with the real-number model

`timescale 1ns / 1ps

module sequencer_tb;

    // Counts of rising clk edges from the fall of sleep, or from the edge that
    // takes a range change
    localparam int ENABLE_RISE = 0;
    localparam int PRECHARGE_FALL_HIGH = 3;
    localparam int READY_RISE_HIGH = 8;
    localparam int PRECHARGE_FALL_LOW = 3;
    localparam int READY_RISE_LOW = 6;

    localparam real PERIOD_HIGH_NS = 100.0;
    localparam real PERIOD_LOW_NS = 400.0;
    localparam real BAND_V = 1.0e-3;
    localparam real INPUT_V = 0.3;
    localparam int STEADY_CYCLES = 30;

    logic clk;
    logic rst_n;
    logic sleep;
    logic range;
    logic enable;
    logic precharge;
    logic ready;
    real inp;
    real inn;
    real outp;
    real outn;

    int failures;
    int unknowns;
    int checks;
    string case_name;
    real held;
    realtime last_rise;
    realtime sleep_fall;
    int gated_edges;
    string rate[2] = '{"10 MS/s", "2.5 MS/s"};

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .sleep(sleep),
        .range(range),
        .enable(enable),
        .precharge(precharge),
        .ready(ready)
    );

    dousamp_model model (
        .clk(clk),
        .enable(enable),
        .precharge(precharge),
        .range(range),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn)
    );

    // Run the clock at the rate of the range, and read the held output 1 ns before each rise
    initial begin
        clk = 1'b0;
        #10.0;
        forever begin
            clk = 1'b1;
            last_rise = $realtime;
            #((range ? PERIOD_LOW_NS : PERIOD_HIGH_NS) / 2.0);
            clk = 1'b0;
            #((range ? PERIOD_LOW_NS : PERIOD_HIGH_NS) / 2.0 - 1.0);
            held = outp - outn;
            #1.0;
        end
    end

    // Count the edges that pass the sequencer's clock gate
    always @(posedge dut.gated_clk) gated_edges++;

    // Flag an output that moves other than at a rising clk edge, outside reset
    always @(precharge or ready) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            failures++;
            $display("FAIL %s: an output changed at %0.3f ns, not at a rising clk edge", case_name, $realtime);
        end
    end

    // Allow enable one more change, its rise as sleep falls
    always @(enable) begin
        if (rst_n === 1'b1 && $realtime != last_rise && !(enable === 1'b1 && $realtime == sleep_fall)) begin
            failures++;
            $display("FAIL %s: enable changed to %b at %0.3f ns, neither at a rising clk edge nor as sleep fell",
                     case_name, enable, $realtime);
        end
    end

    function automatic bit known_outputs();
        // Icarus reports $isunknown of a concatenation as unknown when every bit is known
        if ((^{enable, precharge, ready}) === 1'bx) begin
            unknowns++;
            return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    endtask

    task automatic expect_outputs(input int cycle, input logic want_enable, input logic want_precharge, input logic want_ready);
        checks++;
        if (!known_outputs()) begin
            fail($sformatf("cycle %0d: unknown output, enable %b precharge %b ready %b", cycle, enable, precharge, ready));
        end else if (enable !== want_enable || precharge !== want_precharge || ready !== want_ready) begin
            fail($sformatf("cycle %0d: enable %b precharge %b ready %b, expected %b %b %b",
                           cycle, enable, precharge, ready, want_enable, want_precharge, want_ready));
        end
    endtask

    // Step to the next rising edge and on to where the bench drives and reads
    task automatic next_edge();
        @(posedge clk);
        #1.0;
    endtask

    // Drive a synchronous input 2 ns after a rising edge, as a register on clk would
    task automatic after_edge();
        @(posedge clk);
        #2.0;
    endtask

    // Lower sleep, and note when for the check on enable
    task automatic lower_sleep();
        sleep_fall = $realtime;
        sleep = 1'b0;
    endtask

    function automatic int precharge_fall(input logic which);
        return which ? PRECHARGE_FALL_LOW : PRECHARGE_FALL_HIGH;
    endfunction

    function automatic int ready_rise(input logic which);
        return which ? READY_RISE_LOW : READY_RISE_HIGH;
    endfunction

    // Check a sequence up to cycle last, and keep the output held up to the edge on
    // which ready rises. Cycle 0 is 1 ns after sleep falls, or the edge that takes
    // a range change made just before.
    task automatic follow_sequence(input bit woken, input int last, output real first_held, output bit ready_seen);
        first_held = 0.0;
        ready_seen = 1'b0;
        for (int cycle = 0; cycle <= last; cycle++) begin
            if (woken && cycle == 0)
                #1.0;
            else
                next_edge();
            expect_outputs(cycle, cycle >= ENABLE_RISE, cycle < precharge_fall(range), cycle >= ready_rise(range));

            // the model holds nothing while precharge is high
            if (cycle == precharge_fall(range) && (held > BAND_V || held < -BAND_V))
                fail($sformatf("the model held %0.4f V at the end of precharge", held));
            if (ready === 1'b1 && !ready_seen) begin
                first_held = held;
                ready_seen = 1'b1;
            end
        end
    endtask

    // Check the held output at ready against the one after the steady cycles
    task automatic check_settled(input real first_held, input bit ready_seen);
        repeat (STEADY_CYCLES) next_edge();
        checks++;
        if (!ready_seen)
            fail("ready never rose");
        else if (first_held - held > BAND_V || held - first_held > BAND_V)
            fail($sformatf("held %0.5f V at ready, %0.5f V steady", first_held, held));
        if (held - INPUT_V > 0.1 * INPUT_V || INPUT_V - held > 0.1 * INPUT_V)
            fail($sformatf("steady output %0.5f V does not follow the %0.3f V input", held, INPUT_V));
        $display("  %s: held %0.5f V at ready, %0.5f V steady", case_name, first_held, held);
    endtask

    // Raise sleep, and check that one edge powers down and the gate then closes
    task automatic enter_sleep(input int hold_cycles);
        int edges_before;
        sleep = 1'b1;
        edges_before = gated_edges;
        for (int cycle = 1; cycle <= hold_cycles; cycle++) begin
            next_edge();
            expect_outputs(cycle, 1'b0, 1'b1, 1'b0);
        end
        checks++;
        if (gated_edges - edges_before != 1)
            fail($sformatf("%0d edges passed the clock gate in sleep, 1 expected", gated_edges - edges_before));
        if (outp != 0.0 || outn != 0.0)
            fail($sformatf("the model gives %0.4f V and %0.4f V with enable low", outp, outn));
    endtask

    // Wake on a range and check the counts and the held output at ready
    task automatic wake(input logic which);
        real first_held;
        bit ready_seen;
        after_edge();
        range = which;
        after_edge();
        expect_outputs(-1, 1'b0, 1'b1, 1'b0);
        lower_sleep();
        follow_sequence(1'b1, ready_rise(which), first_held, ready_seen);
        check_settled(first_held, ready_seen);
    endtask

    // Raise sleep after a number of edges of the wake, then wake in full again
    task automatic sleep_during(input logic which, input int cycles);
        real first_held;
        bit ready_seen;
        after_edge();
        range = which;
        after_edge();
        lower_sleep();
        follow_sequence(1'b1, cycles, first_held, ready_seen);
        #1.0;
        enter_sleep(3);
        after_edge();
        lower_sleep();
        follow_sequence(1'b1, ready_rise(which), first_held, ready_seen);
        check_settled(first_held, ready_seen);
        after_edge();
        enter_sleep(3);
    endtask

    // Change the range a number of edges into a wake, or while running, and follow the new count
    task automatic change_range(input logic from, input int cycles);
        real first_held;
        bit ready_seen;
        after_edge();
        range = from;
        after_edge();
        lower_sleep();
        follow_sequence(1'b1, cycles, first_held, ready_seen);
        #1.0;
        range = !from;
        follow_sequence(1'b0, ready_rise(!from), first_held, ready_seen);
        check_settled(first_held, ready_seen);
        after_edge();
        enter_sleep(3);
    endtask

    initial begin
        failures = 0;
        unknowns = 0;
        checks = 0;
        gated_edges = 0;
        last_rise = -1.0;
        sleep_fall = -1.0;
        inp = 0.9 + INPUT_V / 2.0;
        inn = 0.9 - INPUT_V / 2.0;

        // Reset with sleep high, then stay asleep
        case_name = "reset with sleep high";
        $display("case: %s", case_name);
        rst_n = 1'b0;
        sleep = 1'b1;
        range = 1'b0;
        #1.0;
        expect_outputs(0, 1'b0, 1'b1, 1'b0);
        repeat (3) next_edge();
        #1.0;
        rst_n = 1'b1;
        begin
            int edges_before;
            edges_before = gated_edges;
            for (int cycle = 1; cycle <= 8; cycle++) begin
                next_edge();
                expect_outputs(cycle, 1'b0, 1'b1, 1'b0);
            end
            checks++;
            if (gated_edges != edges_before)
                fail($sformatf("%0d edges passed the clock gate after reset in sleep", gated_edges - edges_before));
        end

        // Wake on each range
        case_name = "wake, 10 MS/s range";
        $display("case: %s", case_name);
        wake(1'b0);
        after_edge();
        enter_sleep(3);

        case_name = "wake, 2.5 MS/s range";
        $display("case: %s", case_name);
        wake(1'b1);
        after_edge();
        enter_sleep(3);

        // Raise sleep after each edge of the counts, on each range
        for (int which = 0; which < 2; which++) begin
            for (int cycles = 1; cycles <= ready_rise(which[0]); cycles++) begin
                case_name = $sformatf("sleep after edge %0d, %0s range", cycles, rate[which]);
                $display("case: %s", case_name);
                sleep_during(which[0], cycles);
            end
        end

        // Change the range while running, and during precharge
        case_name = "range change while running, 10 to 2.5 MS/s";
        $display("case: %s", case_name);
        change_range(1'b0, READY_RISE_HIGH + 3);

        case_name = "range change while running, 2.5 to 10 MS/s";
        $display("case: %s", case_name);
        change_range(1'b1, READY_RISE_LOW + 3);

        case_name = "range change during precharge, 10 to 2.5 MS/s";
        $display("case: %s", case_name);
        change_range(1'b0, 2);

        $display("sequencer_tb: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknowns);
        $finish;
    end

endmodule
