// ----------------------------------------------------------------------------
// dem_cosim.v
// Sequencer wrapper with one vector each way for d_cosim
// ----------------------------------------------------------------------------

// in_vec  = {CHOP, TEST_SEL[2:0], TEST_EN, KSEL, RST_N, SCLK, DEMCLK}
// out_vec = {PHASE, DEM_OK, MUXEN, ST[6:0], ~S6[6:0], S1[6:0]}
module dem_cosim (
  input  wire [8:0]  in_vec,
  output wire [23:0] out_vec
);

  wire [6:0] s6;

  dem_sequencer sequencer (
    .DEMCLK   (in_vec[0]),
    .SCLK     (in_vec[1]),
    .RST_N    (in_vec[2]),
    .KSEL     (in_vec[3]),
    .CHOP     (in_vec[8]),
    .TEST_EN  (in_vec[4]),
    .TEST_SEL (in_vec[7:5]),
    .S1       (out_vec[6:0]),
    .S6       (s6),
    .ST       (out_vec[20:14]),
    .MUXEN    (out_vec[21]),
    .DEM_OK   (out_vec[22]),
    .PHASE    (out_vec[23])
  );

  // d_cosim holds every output at zero through the operating point. S6 leaves
  // inverted, and the netlist inverts it back, so that the operating point
  // already shows the reset state with all units on VBE2.
  assign out_vec[13:7] = ~s6;

  // Every register starts at zero in the compiled model, which leaves all
  // seven units with no switch on, and a bench that starts at the operating
  // point with EN high never drives RST_N low. The registers are therefore
  // preset to the reset state, as after a power-up with BIAS_OK low.
  initial begin
    sequencer.reset_pipe       = 2'b00;
    sequencer.sclk_sample      = 1'b1;
    sequencer.sclk_last        = 1'b1;
    sequencer.test_enable_pipe = 2'b00;
    sequencer.select_meta      = 3'd7;
    sequencer.select_sync      = 3'd7;
    sequencer.select_last      = 3'd7;
    sequencer.test_code        = 3'd7;
    sequencer.pointer          = 3'd0;
    sequencer.await_sample     = 1'b1;
    sequencer.routed_zero      = 1'b0;
    sequencer.S1               = 7'b000_0000;
    sequencer.S6               = 7'b111_1111;
    sequencer.ST               = 7'b000_0000;
    sequencer.MUXEN            = 1'b0;
    sequencer.rate_pipe        = 2'b00;
    sequencer.period_routed    = 1'b0;
    sequencer.period_count     = 4'd0;
    sequencer.cycle_whole      = 1'b0;
    sequencer.cycle_ok         = 1'b0;
    sequencer.dem_toggle       = 1'b0;
    sequencer.sclk_reset_pipe  = 2'b00;
    sequencer.toggle_meta      = 1'b0;
    sequencer.toggle_sync      = 1'b0;
    sequencer.toggle_last      = 1'b0;
    sequencer.check_armed      = 2'b00;
    sequencer.demclk_running   = 1'b1;
    sequencer.chop_pipe        = 2'b00;
    sequencer.phase            = 1'b0;
    sequencer.phase_last       = 1'b0;
    sequencer.PHASE            = 1'b0;
  end

endmodule
