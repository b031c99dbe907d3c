// Behavioural line and divider of the settling run
`timescale 1ps/1fs

module line_model (
    input  logic [15:0] coarse_sel,
    input  logic [34:0] fine_en,
    output logic        tree_in,
    output logic        clk100,
    output logic        hold
);
    // fitted delays, duty and divider timing of this corner
    `include "line_fit.svh"

    // codes as the line pins see them, one kit inverter after the logic
    logic [15:0] coarse_code;
    logic [34:0] fine_code;
    always @(coarse_sel) coarse_code <= #(CODE_DELAY_PS) coarse_sel;
    always @(fine_en) fine_code <= #(CODE_DELAY_PS) fine_en;

    int record;

    // One mesh edge through the line: the coarse code counts when the edge enters, the fine code
    // when it reaches the fine line, as the lines register them.
    task automatic launch(input int index);
        int coarse, fine;
        real arrive, delay, rise_at, fall_at;
        coarse = $countones(coarse_code);
        arrive = coarse_ps(coarse) - FINE_BASE_PS;
        #(arrive);
        fine = 34 - $countones(fine_code);
        delay = coarse_ps(coarse) + fine_ps(fine);
        rise_at = delay - arrive - TREE_RISE_PS / 2 - OUTPUT_LAG_PS;
        fall_at = rise_at + (TREE_RISE_PS - TREE_FALL_PS) / 2 + duty_pct(coarse, fine) / 100.0 * PERIOD_PS;
        tree_in <= #(rise_at) 1'b1;
        tree_in <= #(fall_at) 1'b0;
        $fdisplay(record, "%0d %0d %0d %.3f", index, coarse, fine, delay);
    endtask

    // mesh-node edges and the divide-by-8
    initial begin
        record = $fopen("line.txt", "w");
        tree_in = 1'b0;
        clk100 = 1'b0;
        hold = 1'b0;
        #(MESH_FIRST_PS);
        for (int index = 0; index < MESH_EDGES; index++) begin
            fork
                launch(index);
            join_none
            if (index % 8 == 0) begin
                clk100 <= #(CLOCK_RISE_PS) 1'b1;
                clk100 <= #(CLOCK_FALL_PS) 1'b0;
                hold <= #(HOLD_RISE_PS - OUTPUT_LAG_PS) 1'b1;
                hold <= #(HOLD_FALL_PS - OUTPUT_LAG_PS) 1'b0;
            end
            #(PERIOD_PS);
        end
    end
endmodule

// Logic and behavioural line: early in, tree input and hold out
module settling_top #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 16,
    parameter int START_PS = 5000,
    parameter int WALK_CLOCKS = -1
) (
    input  logic        early,
    output logic [31:0] pins_out
);
    logic [15:0] coarse_sel;
    logic [34:0] fine_en;
    logic locked, lock_lost, search_failed, step, clk100, tree_in, hold;

    loop_logic #(
        .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .START_PS(START_PS), .WALK_CLOCKS(WALK_CLOCKS)
    ) control (
        .clk100, .early, .coarse_sel, .fine_en, .coarse_odd(), .locked, .lock_lost, .search_failed, .line_clear(),
        .step
    );

    line_model line (.coarse_sel, .fine_en, .tree_in, .clk100, .hold);

    assign pins_out = {tree_in, hold, locked, 29'b0};
endmodule
