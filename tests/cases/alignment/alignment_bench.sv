// Loop logic under scripted decisions
`timescale 1ps/1fs

module alignment_bench #(
    parameter int PRESET_COARSE = 5,
    parameter int PRESET_FINE = 16,
    parameter int PRESET_FRACTION = 64,
    parameter int GAINS = 0,
    parameter int STEP_UPDATE = 2,
    parameter int START_PS = 3750,
    parameter int UPDATES = 40,
    parameter int WALK_CLOCKS = -1
);
    logic clk100 = 1'b0;
    logic early = 1'b0;
    logic [15:0] coarse_sel;
    logic [34:0] fine_en;
    logic locked, lock_lost, search_failed, step;

    loop_logic #(
        .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_FRACTION(PRESET_FRACTION),
        .DITHER(0), .ACQUIRE_GAINS(GAINS), .TRACK_GAINS(GAINS), .STEP_UPDATE(STEP_UPDATE),
        .BURST_EARLY(0), .START_PS(START_PS), .RESTART_UPDATE(STEP_UPDATE), .WALK_CLOCKS(WALK_CLOCKS)
    ) control (
        .clk100, .early, .coarse_sel, .fine_en, .coarse_odd(), .locked, .lock_lost, .search_failed, .step
    );

    // Read one decision an update
    logic script [0:UPDATES - 1];
    initial $readmemb("decisions.txt", script);

    // Run clk100 at 100 MHz from a first rise at 5 ns
    initial begin
        #5000;
        forever begin
            clk100 = 1'b1;
            #5000 clk100 = 1'b0;
            #5000;
        end
    end

    // Change early mid-update, as the detector's hold does
    always @(negedge clk100)
        early <= (control.update >= 0 && control.update < UPDATES) ? script[control.update] : 1'b0;

    initial begin
        #(10000 * (UPDATES + 2) + 15000);
        $finish;
    end
endmodule
