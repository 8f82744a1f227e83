// ----------------------------------------------------------------------------
// logic_reset_tb.sv
// Unknown sequencer outputs after an asynchronous reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

  logic       demclk = 1'b0;
  logic       sclk   = 1'b0;
  logic       rst_n  = 1'b1;
  logic       ksel   = 1'b0;
  logic       chop;
  logic       test_en;
  logic [2:0] test_sel;
  logic [6:0] s1, s6, st;
  logic       muxen;
  logic       dem_ok;
  logic       phase;

  int unknown_outputs = 0;
  int wrong_outputs   = 0;
  int checks          = 0;

  dem_sequencer dut (
    .DEMCLK(demclk), .SCLK(sclk), .RST_N(rst_n), .KSEL(ksel), .CHOP(chop), .TEST_EN(test_en),
    .TEST_SEL(test_sel), .S1(s1), .S6(s6), .ST(st), .MUXEN(muxen), .DEM_OK(dem_ok), .PHASE(phase)
  );

  // Count unknown bits and bits away from the reset state
  task automatic check_reset_state();
    logic [23:0] outputs;
    outputs = {phase, dem_ok, muxen, st, s6, s1};
    checks++;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
    if (outputs !== {1'b0, 1'b0, 1'b0, 7'h00, 7'h7f, 7'h00}) wrong_outputs++;
  endtask

  task automatic check_known();
    logic [23:0] outputs;
    outputs = {phase, dem_ok, muxen, st, s6, s1};
    checks++;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
  endtask

  initial begin
    // Registers start unknown, the clock stopped, the test and chopping
    // inputs unknown
    chop     = 1'bx;
    test_en  = 1'bx;
    test_sel = 3'bxxx;
    #5 rst_n = 1'b0;
    #1 check_reset_state();

    // Reset held while the clock runs
    repeat (10) begin
      #100 demclk = ~demclk;
      check_reset_state();
    end

    // Release with defined inputs, then known outputs every edge. SCLK
    // moves with every seventh DEMCLK rising edge, so that the SCLK domain
    // leaves reset too. CHOP is high, so that the chopped routing and PHASE
    // are reached.
    chop     = 1'b1;
    test_en  = 1'b0;
    test_sel = 3'd0;
    #37 rst_n = 1'b1;
    for (int edge_index = 0; edge_index < 60; edge_index++) begin
      #100 demclk = ~demclk;
      if (demclk && edge_index % 14 == 0) sclk = ~sclk;
      #1 check_known();
    end

    // A second reset mid-rotation, asynchronous to the clock
    #33 rst_n = 1'b0;
    #1 check_reset_state();

    $display("reset_checks = %0d", checks);
    $display("reset_state_errors = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
