// Lockstep test of hibskew_logic against its gate netlist

`timescale 1ns / 1ps

module netlist_test;

  localparam int PHASES = 16;
  localparam int UPDATES = 1400;
  localparam int STEP_UPDATE = 900;
  localparam real STEP_PS = 40.0;
  localparam real PERIOD_PS = 1250.0;
  localparam real CODE0_PS = 400.0;
  localparam real BASE_CELLS = 21.0;
  localparam real FINE_OVER_COARSE = 1.95;
  localparam int REPORTED = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic [2:0]  reg_addr = 3'd6;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;

  logic [15:0] rtl_coarse_sel, gate_coarse_sel;
  logic [34:0] rtl_fine_en, gate_fine_en;
  logic        rtl_coarse_odd, gate_coarse_odd;
  logic        rtl_line_clear, gate_line_clear;
  logic        rtl_locked, gate_locked;
  logic        rtl_lock_lost, gate_lock_lost;
  logic        rtl_search_failed, gate_search_failed;
  logic [15:0] rtl_reg_rdata, gate_reg_rdata;

  int compared = 0;
  int mismatches = 0;
  int runs = 0;
  int rtl_runs_locked = 0;
  int gate_runs_locked = 0;
  int rtl_lock_update, gate_lock_update;
  real coarse_step_ps, tree_ps;

  hibskew_logic rtl (
      .clk, .rst_n, .early, .reg_addr, .reg_wdata, .reg_write,
      .coarse_sel(rtl_coarse_sel), .fine_en(rtl_fine_en), .coarse_odd(rtl_coarse_odd),
      .line_clear(rtl_line_clear), .locked(rtl_locked), .lock_lost(rtl_lock_lost),
      .search_failed(rtl_search_failed), .reg_rdata(rtl_reg_rdata)
  );

  hibskew_logic_netlist gates (
      .clk, .rst_n, .early, .reg_addr, .reg_wdata, .reg_write,
      .coarse_sel(gate_coarse_sel), .fine_en(gate_fine_en), .coarse_odd(gate_coarse_odd),
      .line_clear(gate_line_clear), .locked(gate_locked), .lock_lost(gate_lock_lost),
      .search_failed(gate_search_failed), .reg_rdata(gate_reg_rdata)
  );

  always #5 clk = ~clk;

  function automatic int ones(input logic [34:0] value);
    ones = 0;
    for (int i = 0; i < 35; i++)
      ones += value[i];
  endfunction

  // Delay of the fine code m, as 1/(b + n) over the n = 34 - m enabled cells
  function automatic real fine_ps(input int fine_m);
    real scale;
    scale = FINE_OVER_COARSE * coarse_step_ps / (1.0 / BASE_CELLS - 1.0 / (BASE_CELLS + 34.0));
    fine_ps = scale / (BASE_CELLS + 34.0 - fine_m) - scale / (BASE_CELLS + 35.0);
  endfunction

  // Decide on the RTL's codes, so both copies see one decision stream
  function automatic logic leaf_early();
    real delay, skew;
    delay = tree_ps + CODE0_PS + coarse_step_ps * ones({19'd0, rtl_coarse_sel}) +
            fine_ps(34 - ones(rtl_fine_en));
    skew = delay - PERIOD_PS * $floor(delay / PERIOD_PS + 0.5);
    leaf_early = skew < 0.0;
  endfunction

  // Compare every output, unknown bits included
  task automatic compare(input string label, input int update);
    logic [71:0] rtl_outputs, gate_outputs;
    rtl_outputs = {rtl_coarse_sel, rtl_fine_en, rtl_coarse_odd, rtl_line_clear, rtl_locked,
                   rtl_lock_lost, rtl_search_failed, rtl_reg_rdata};
    gate_outputs = {gate_coarse_sel, gate_fine_en, gate_coarse_odd, gate_line_clear, gate_locked,
                    gate_lock_lost, gate_search_failed, gate_reg_rdata};
    compared++;
    if (rtl_outputs !== gate_outputs) begin
      if (mismatches < REPORTED)
        $display("netlist_test: %s, update %0d: RTL %h, netlist %h (reg %0d)", label, update,
                 rtl_outputs, gate_outputs, reg_addr);
      mismatches++;
    end
  endtask

  // Write one register on the next edge
  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    reg_addr = 3'd6;
  endtask

  // Run the loop closed around a behavioural line, comparing on every update
  task automatic run(input string label, input int updates);
    rtl_lock_update = -1;
    gate_lock_update = -1;
    for (int update = 0; update < updates; update++) begin
      @(negedge clk);
      compare(label, update);
      if (rtl_locked === 1'b1 && rtl_lock_update < 0)
        rtl_lock_update = update;
      if (gate_locked === 1'b1 && gate_lock_update < 0)
        gate_lock_update = update;
      if (update == STEP_UPDATE)
        tree_ps += STEP_PS;
      early = leaf_early();
    end
    runs++;
    rtl_runs_locked += rtl_lock_update >= 0;
    gate_runs_locked += gate_lock_update >= 0;
    $display("netlist_test: %s: locked from update %0d in RTL and %0d in the netlist, final status %h and %h",
             label, rtl_lock_update, gate_lock_update, rtl_reg_rdata, gate_reg_rdata);
  endtask

  // Reset both copies and set the dither
  task automatic start(input logic dither);
    early = 1'b0;
    reg_addr = 3'd6;
    reg_write = 1'b0;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if (!dither)
      write(3'd0, 16'd0);
  endtask

  initial begin
    string label;

    // Lock from reset at every tree phase, dithered and in the fallback
    coarse_step_ps = 90.0;
    for (int phase = 0; phase < PHASES; phase++) begin
      for (int dither = 1; dither >= 0; dither--) begin
        tree_ps = PERIOD_PS * phase / PHASES;
        label = $sformatf("tree %0.0f ps, dither %0d", tree_ps, dither);
        start(dither[0]);
        run(label, UPDATES);
      end
    end

    // Preset load by restart, once per mode
    for (int dither = 1; dither >= 0; dither--) begin
      tree_ps = 300.0;
      label = $sformatf("preset restart, dither %0d", dither);
      start(dither[0]);
      write(3'd4, {7'd40, 5'd12, 4'd6});
      write(3'd0, {12'd0, 1'b0, 1'b1, 1'b1, dither[0]});
      run(label, UPDATES);
    end

    // A line whose range falls short of one period
    coarse_step_ps = 40.0;
    for (int phase = 0; phase < 4; phase++) begin
      tree_ps = PERIOD_PS * phase / 4;
      label = $sformatf("short line, tree %0.0f ps", tree_ps);
      start(1'b1);
      run(label, 300);
    end

    $display("netlist_test: %0d runs, %0d locked in RTL and %0d in the netlist", runs, rtl_runs_locked,
             gate_runs_locked);
    $display("netlist_test: %0d mismatching updates in %0d compared", mismatches, compared);
    $finish;
  end

endmodule
