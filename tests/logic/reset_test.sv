// Reset test of hibskew_logic

`timescale 1ns / 1ps

module reset_test;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] coarse_sel;
  logic [34:0] fine_en;
  logic        coarse_odd;
  logic        line_clear;
  logic        locked, lock_lost, search_failed;
  logic [15:0] reg_rdata;
  logic [15:0] lfsr = 16'hACE1;

  int unknowns = 0;
  int checks = 0;
  int clear_failures = 0;

  hibskew_logic dut (
      .clk(clk), .rst_n(rst_n), .early(early),
      .coarse_sel(coarse_sel), .fine_en(fine_en), .coarse_odd(coarse_odd), .line_clear(line_clear),
      .locked(locked), .lock_lost(lock_lost), .search_failed(search_failed),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata)
  );

  always #5 clk = ~clk;

  // Count output bits that are neither 0 nor 1
  task automatic check_outputs(input string phase);
    logic [71:0] outputs;
    int found;
    outputs = {coarse_sel, fine_en, coarse_odd, line_clear, locked, lock_lost, search_failed, reg_rdata};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        found++;
    if (found != 0)
      $display("reset_test: %0d unknown output bits %s at %0t ns (%b)", found, phase, $time, outputs);
    unknowns += found;
    checks++;
  endtask

  // Count line_clear values other than the expected one
  task automatic check_clear(input logic expected, input string phase);
    if (line_clear !== expected) begin
      $display("reset_test: line_clear is %b %s at %0t ns, expected %b", line_clear, phase, $time,
               expected);
      clear_failures++;
    end
  endtask

  initial begin
    // Assert reset by an edge, because an initial low level never reaches an edge-triggered reset
    #1 rst_n = 1'b0;
    $display("reset_test: reset asserted");
    #1 check_outputs("in reset");
    check_clear(1'b1, "in reset");
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(negedge clk);
      reg_addr = cycle[2:0];
      check_outputs("in reset");
      check_clear(1'b1, "in reset");
    end

    // Release between edges, then run on pseudo-random decisions
    rst_n = 1'b1;
    $display("reset_test: reset released, running %0d cycles", RUN_CYCLES);
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs("after release");
      check_clear(cycle == 0, "after release");
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      early = lfsr[0];
      reg_addr = cycle[2:0];
      #1 check_outputs("after address change");
    end

    // Assert reset again between edges, where only the asynchronous clear can raise line_clear
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_clear(1'b1, "on reassertion");

    $display("reset_test: %0d unknown output bits in %0d checks of 72 bits", unknowns, checks);
    $display("reset_test: %0d line_clear failures", clear_failures);
    $finish;
  end

endmodule
