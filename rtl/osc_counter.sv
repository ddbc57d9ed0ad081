// ============================================================================
// osc_counter.sv    Test-mode oscillation period counter
// ============================================================================

`timescale 1ns / 1ps

module osc_counter #(
    parameter int SKIP_PERIODS  = 16,
    parameter int COUNT_PERIODS = 32,
    parameter int TIMEOUT_TICKS = 80,
    parameter int WIDTH         = 10
) (
    input  logic             CLK,
    input  logic             TEST,
    input  logic             COMP,
    output logic [WIDTH-1:0] COUNT,
    output logic             DONE,
    output logic             TIMEOUT
);

    // ------------------------------------------------------------------------
    // Reset and synchroniser
    // ------------------------------------------------------------------------

    // TEST is asynchronous to CLK: it clears at once and is released through
    // two flops, so the first counted edge never meets a half-released state.
    logic [1:0] arm_sync;
    logic       armed;

    always_ff @(posedge CLK or negedge TEST)
        if (!TEST) arm_sync <= 2'b00;
        else       arm_sync <= {arm_sync[0], 1'b1};

    assign armed = arm_sync[1];

    logic [2:0] comp_sync;
    logic       comp_rise;

    always_ff @(posedge CLK or negedge TEST)
        if (!TEST) comp_sync <= 3'b000;
        else       comp_sync <= {comp_sync[1:0], COMP};

    assign comp_rise = armed && comp_sync[1] && !comp_sync[2];

    // ------------------------------------------------------------------------
    // Period and cycle counters
    // ------------------------------------------------------------------------

    localparam int LAST_EDGE = SKIP_PERIODS + COUNT_PERIODS;

    logic [$clog2(LAST_EDGE + 1)-1:0]     edges;
    logic [$clog2(TIMEOUT_TICKS + 1)-1:0] quiet;
    logic                                 counting;

    assign counting = (edges >= SKIP_PERIODS[$bits(edges)-1:0]) && !DONE;

    always_ff @(posedge CLK or negedge TEST) begin
        if (!TEST) begin
            edges   <= '0;
            quiet   <= '0;
            COUNT   <= '0;
            DONE    <= 1'b0;
            TIMEOUT <= 1'b0;
        end else if (armed && !DONE && !TIMEOUT) begin
            if (counting && COUNT != {WIDTH{1'b1}})
                COUNT <= COUNT + 1'b1;

            if (comp_rise) begin
                edges <= edges + 1'b1;
                quiet <= '0;
                if (edges + 1'b1 == LAST_EDGE[$bits(edges)-1:0])
                    DONE <= 1'b1;
            end else if (quiet == TIMEOUT_TICKS[$bits(quiet)-1:0] - 1'b1) begin
                TIMEOUT <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
