// Loop co-simulation tops
`timescale 1ps/1fs

// Logic with its preset, step request and trace
module loop_logic #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 16,
    parameter int PRESET_FRACTION = 0,
    parameter int DITHER = 1,
    parameter int ACQUIRE_GAINS = -1,
    parameter int TRACK_GAINS = -1,
    parameter int STEP_UPDATE = -1,
    parameter int BURST_EARLY = 0,
    parameter int START_PS = 5000,
    parameter int RESTART_UPDATE = -1,
    parameter int STOP_WINDOW = -1,
    parameter int WALK_CLOCKS = -1
) (
    input  logic        clk100,
    input  logic        early,
    output logic [15:0] coarse_sel,
    output logic [34:0] fine_en,
    output logic        coarse_odd,
    output logic        locked,
    output logic        lock_lost,
    output logic        search_failed,
    output logic        line_clear,
    output logic        step
);
    logic rst_n = 1'b1;
    logic [2:0] reg_addr = 3'd6;
    logic [15:0] reg_wdata = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic burst = 1'b0;
    logic running = 1'b0;
    logic clocked = 1'b0;
    logic clk, decision;
    logic burst_early = 1'b0;
    logic [15:0] core_sel;
    logic [34:0] core_en;
    logic core_odd;
    logic walk_hidden = 1'b0;
    localparam logic [15:0] CONTROL = 16'(DITHER | 2 | 4);

    assign clk = burst | (clk100 & clocked);
    assign decision = running ? early : burst_early;

    hibskew_logic logic_core (
        .clk, .rst_n, .early(decision), .coarse_sel(core_sel), .fine_en(core_en), .coarse_odd(core_odd),
        .line_clear, .locked, .lock_lost, .search_failed, .reg_addr, .reg_wdata, .reg_write, .reg_rdata
    );

    // Keep the burst's walk off the code outputs, so the pins jump from the search's codes to the
    // preset at its end. With the walk on the pins, a code change every 20 ps gave wrdata rows of
    // equal time in the wiring test, which the waveform reader refuses.
    always @* if (!walk_hidden) {coarse_sel, fine_en, coarse_odd} = {core_sel, core_en, core_odd};

    // One register write on one bench clock of 16 ps, so that a burst with both gain writes and the
    // longest walk (65 clocks, to C = 15) still ends before 3.75 ns
    int pulses = 0;
    task automatic pulse(input logic write, input logic [2:0] address, input logic [15:0] data);
        burst_early = (pulses >= 2) ? 1'(BURST_EARLY >> (pulses - 2)) : 1'b0;
        pulses++;
        reg_write = write;
        reg_addr = address;
        reg_wdata = data;
        #8 burst = 1'b1;
        #8 burst = 1'b0;
    endtask

    // Reset and preset the logic on a burst of bench clocks before the mesh starts, so the
    // transistor runs spend no clk100 edges on the register writes. The decisions of the burst are
    // those the model takes at the same updates, bit k for the k-th pulse after the reset.
    // Hold reset for 2.5 ns, because the kit buffer on the line clear takes over 1 ns to rise at ss, and
    // the clear must bring every coarse select register from its power-up level to 0. The burst and the
    // clear's release still end before the first clk100 edge that the logic sees.
    initial begin
        if (WALK_CLOCKS < 1) $fatal(1, "loop_logic: WALK_CLOCKS is %0d, the walk to the preset needs at least 1",
                                    WALK_CLOCKS);
        #1 rst_n = 1'b0;
        #2500 rst_n = 1'b1;
        pulse(1'b0, 3'd6, '0);
        pulse(1'b0, 3'd6, '0);
        pulse(1'b1, 3'd4, 16'((PRESET_FRACTION << 9) | (PRESET_FINE << 4) | PRESET_COARSE));
        if (ACQUIRE_GAINS >= 0) pulse(1'b1, 3'd1, 16'(ACQUIRE_GAINS));
        if (TRACK_GAINS >= 0) pulse(1'b1, 3'd2, 16'(TRACK_GAINS));
        pulse(1'b1, 3'd0, CONTROL);

        // Walk from the search's codes to the preset, one move a clock. The last clock puts the
        // preset codes on the pins and takes the first filter step. Where the logic is held, a
        // second restart on that clock undoes the step, which with Ki + Kp above the fraction would
        // move the held code, and loads a walk that already stands on the preset.
        walk_hidden = 1'b1;
        repeat (WALK_CLOCKS - 1) pulse(1'b0, 3'd6, '0);
        if (RESTART_UPDATE >= 0) pulse(1'b1, 3'd0, CONTROL);
        else pulse(1'b0, 3'd6, '0);
        reg_write = 1'b0;
        reg_addr = 3'd6;

        // Stop where the burst ran into the mesh or left the codes short of the preset
        if ($time >= START_PS)
            $fatal(1, "loop_logic: the burst ends at %0t ps, past the start at %0d ps", $time, START_PS);
        if ($countones(core_sel) != PRESET_COARSE || 34 - $countones(core_en) != PRESET_FINE + 1)
            $fatal(1, "loop_logic: the burst left C=%0d m=%0d, not the preset C=%0d m=%0d",
                   $countones(core_sel), 34 - $countones(core_en), PRESET_COARSE, PRESET_FINE + 1);
        walk_hidden = 1'b0;
    end

    // Let clk100 through from its first falling edge after the analog start-up. Where
    // RESTART_UPDATE is set, the logic is held until the edge that ends that update, which
    // restarts it on the preset codes, while the updates are still counted and traced. That
    // restart's walk makes no move and hands over on the next edge, so the first decision that the
    // filter takes is that of the update after RESTART_UPDATE.
    int update = -1;
    always @(negedge clk100) begin
        if ($time >= START_PS) running = 1'b1;
        if (running && RESTART_UPDATE < 0) clocked = 1'b1;
        if (running && !clocked && update == RESTART_UPDATE) begin
            clocked = 1'b1;
            reg_write = 1'b1;
            reg_addr = 3'd0;
            reg_wdata = CONTROL;
        end
    end

    // End the restart write just after its edge
    always @(posedge clk) if (running && reg_write) begin
        #0.5;
        reg_write = 1'b0;
        reg_addr = 3'd6;
    end

    // Request the tree step at the edge that starts STEP_UPDATE
    initial step = 1'b0;
    always @(posedge clk100) if (running) begin
        update <= update + 1;
        if (STEP_UPDATE >= 0 && update + 1 == STEP_UPDATE) step <= 1'b1;
    end

    // Request the halt where the window judged at STOP_WINDOW or later has been traced
    always @(posedge clk100) if (running && STOP_WINDOW >= 0) begin
        #2;
        if (logic_core.window_done && update >= STOP_WINDOW) step = 1'b1;
    end

    // Trace one line per update, just after its clk100 edge
    int trace;
    initial begin
        $timeformat(-12, 3, "", 0);
        trace = $fopen("trace.txt", "w");
    end
    always @(posedge clk100) if (running) begin
        #1;
        $fdisplay(trace, "%0d %0t %0d %0d %0d %0b %0b %0b %0b %0b %0b %0d %0b",
                  update, $realtime, $countones(coarse_sel), 34 - $countones(fine_en),
                  reg_rdata[4:3], early, locked, lock_lost, search_failed,
                  logic_core.window_done, logic_core.window_locked, reg_rdata[13:9], step);
        $fflush(trace);
    end
endmodule

// Logic for the transistor line: clk100 and early in, codes out
module loop_top #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 16,
    parameter int PRESET_FRACTION = 0,
    parameter int DITHER = 1,
    parameter int ACQUIRE_GAINS = -1,
    parameter int TRACK_GAINS = -1,
    parameter int STEP_UPDATE = -1,
    parameter int BURST_EARLY = 0,
    parameter int START_PS = 5000,
    parameter int RESTART_UPDATE = -1,
    parameter int STOP_WINDOW = -1,
    parameter int WALK_CLOCKS = -1
) (
    input  logic [1:0]  pins_in,
    output logic [31:0] codes_high,
    output logic [31:0] codes_low
);
    logic [15:0] coarse_sel;
    logic [34:0] fine_en;
    logic coarse_odd, locked, lock_lost, search_failed, line_clear, step;

    // ngspice hands vector bits over most significant first
    loop_logic #(
        .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_FRACTION(PRESET_FRACTION),
        .DITHER(DITHER), .ACQUIRE_GAINS(ACQUIRE_GAINS), .TRACK_GAINS(TRACK_GAINS),
        .STEP_UPDATE(STEP_UPDATE), .BURST_EARLY(BURST_EARLY), .START_PS(START_PS),
        .RESTART_UPDATE(RESTART_UPDATE), .STOP_WINDOW(STOP_WINDOW), .WALK_CLOCKS(WALK_CLOCKS)
    ) control (
        .clk100(pins_in[1]), .early(pins_in[0]), .coarse_sel, .fine_en, .coarse_odd, .locked, .lock_lost,
        .search_failed, .line_clear, .step
    );

    // code bits leave inverted because kit inverters drive the line pins, and coarse_odd leaves as
    // the logic drives it
    // d_cosim passes only the low 32 bits of a port to ngspice, so the outputs go out as two full
    // 32-bit words, each most significant bit first.
    assign codes_high = {~coarse_sel, ~fine_en[34:19]};
    assign codes_low = {~fine_en[18:0], locked, lock_lost, search_failed, step, line_clear, coarse_odd, 7'b0};
endmodule
