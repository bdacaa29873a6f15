// Dousamp wake-up sequencer

module sequencer #(
    // Counts in clk cycles, from the wake-count runs. Precharge counts from
    // the fall of sleep. At 10 MS/s it is one above the shortest whose first
    // sample settles at every corner, and at 2.5 MS/s it keeps three cycles,
    // though one would do. Ready waits until the output common mode is within
    // 1 mV of its steady value at every corner.
    parameter int PRECHARGE_HIGH = 3,
    parameter int SETTLE_HIGH = 5,
    parameter int PRECHARGE_LOW = 3,
    parameter int SETTLE_LOW = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic range,
    output logic enable,
    output logic precharge,
    output logic ready
);

    localparam int WIDTH = 4;

    // Check the counts
    if (PRECHARGE_HIGH < 2 || PRECHARGE_LOW < 2) begin : counts_check
        $error("precharge counts below two cycles");
    end

    typedef enum logic [1:0] {
        ASLEEP,
        PRECHARGING,
        SETTLING,
        RUNNING
    } state_t;

    state_t state;
    logic asleep;
    logic range_used;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] precharge_count;
    logic [WIDTH-1:0] settle_count;
    logic clock_on;
    logic gated_clk;

    // Close the gate only once the power-down state is registered, so the
    // edge after sleep rises still reaches every register and clears it.
    always_latch begin
        if (!clk) clock_on = !(asleep && sleep);
    end

    assign gated_clk = clk && clock_on;

    // Raise enable as soon as sleep falls, and drop it at the edge that
    // registers the power-down state. One gate, and only one input moves at
    // each change, so enable cannot glitch.
    assign enable = rst_n && !(sleep && asleep);

    assign precharge_count = range_used ? WIDTH'(PRECHARGE_LOW) : WIDTH'(PRECHARGE_HIGH);
    assign settle_count = range_used ? WIDTH'(SETTLE_LOW) : WIDTH'(SETTLE_HIGH);

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= ASLEEP;
            asleep <= 1'b1;
            range_used <= 1'b0;
            count <= '0;
            precharge <= 1'b1;
            ready <= 1'b0;
        end else if (sleep) begin
            state <= ASLEEP;
            asleep <= 1'b1;
            count <= '0;
            precharge <= 1'b1;
            ready <= 1'b0;
        end else if (state == ASLEEP || range != range_used) begin
            // Wake, or start over on a range change. A wake counts the cycle
            // since sleep fell, in which enable and precharge were already high.
            state <= PRECHARGING;
            asleep <= 1'b0;
            range_used <= range;
            count <= (state == ASLEEP) ? WIDTH'(2) : WIDTH'(1);
            precharge <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                PRECHARGING: begin
                    if (count == precharge_count) begin
                        state <= SETTLING;
                        count <= WIDTH'(1);
                        precharge <= 1'b0;
                    end else begin
                        count <= count + WIDTH'(1);
                    end
                end
                SETTLING: begin
                    if (count == settle_count) begin
                        state <= RUNNING;
                        count <= '0;
                        ready <= 1'b1;
                    end else begin
                        count <= count + WIDTH'(1);
                    end
                end
                default: begin
                    count <= '0;
                end
            endcase
        end
    end

endmodule
