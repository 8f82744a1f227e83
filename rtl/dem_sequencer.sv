// ----------------------------------------------------------------------------
// dem_sequencer.sv
// DEM pointer, test routing and reset state
// ----------------------------------------------------------------------------

// KSEL has no function inside: the pointer counts modulo 7 at either k,
// because DEMCLK already runs at 7k times SCLK.
module dem_sequencer (
  input  logic       DEMCLK,
  input  logic       SCLK,
  input  logic       RST_N,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       KSEL,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       TEST_EN,
  input  logic [2:0] TEST_SEL,
  output logic [6:0] S1,
  output logic [6:0] S6,
  output logic [6:0] ST,
  output logic       MUXEN
);

  localparam logic [2:0] LAST_POSITION = 3'd6;
  localparam logic [2:0] NO_UNIT       = 3'd7;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge DEMCLK or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // --------------------------------------------------------------------------
  // Sample edge
  // --------------------------------------------------------------------------

  // SCLK moves with a DEMCLK rising edge, so it is sampled on the falling
  // edge. Both samples reset high, so that a reset released while SCLK is
  // high is not taken for a sample edge.
  logic sclk_sample;
  logic sclk_last;
  logic sample_edge;

  always_ff @(negedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      sclk_sample <= 1'b1;
      sclk_last   <= 1'b1;
    end else begin
      sclk_sample <= SCLK;
      sclk_last   <= sclk_sample;
    end

  assign sample_edge = sclk_sample & ~sclk_last;

  // --------------------------------------------------------------------------
  // Test inputs
  // --------------------------------------------------------------------------

  logic [1:0] test_enable_pipe;
  logic [2:0] select_meta;
  logic [2:0] select_sync;
  logic [2:0] select_last;
  logic [2:0] test_code;
  logic       test_mode;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      test_enable_pipe <= 2'b00;
      select_meta      <= NO_UNIT;
      select_sync      <= NO_UNIT;
      select_last      <= NO_UNIT;
      test_code        <= NO_UNIT;
    end else begin
      test_enable_pipe <= {test_enable_pipe[0], TEST_EN};
      select_meta      <= TEST_SEL;
      select_sync      <= select_meta;
      select_last      <= select_sync;
      if (select_sync == select_last)
        test_code <= select_last;
    end

  assign test_mode = test_enable_pipe[1];

  // --------------------------------------------------------------------------
  // Pointer
  // --------------------------------------------------------------------------

  // After reset and after test mode the pointer waits at position 0 for the
  // sample edge, so the first whole sample cycle already holds k rotations.
  // A sample edge restarts the rotation only when the DEM period that it
  // closes was routed by the pointer at position 0 (S1 of unit 0 set). An
  // edge that closes a test, reset or other period is passed over, and the
  // pointer waits at position 0 for the next one.
  logic [2:0] pointer;
  logic [2:0] pointer_next;
  logic       await_sample;
  logic       restart;

  assign restart = sample_edge & S1[0];

  always_comb
    if (test_mode)                     pointer_next = pointer;
    else if (restart)                  pointer_next = 3'd1;
    else if (sample_edge)              pointer_next = 3'd0;
    else if (await_sample)             pointer_next = 3'd0;
    else if (pointer >= LAST_POSITION) pointer_next = 3'd0;
    else                               pointer_next = pointer + 3'd1;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      pointer      <= 3'd0;
      await_sample <= 1'b1;
    end else begin
      pointer      <= pointer_next;
      await_sample <= test_mode | (sample_edge ? ~restart : await_sample);
    end

  // --------------------------------------------------------------------------
  // Routing
  // --------------------------------------------------------------------------

  logic [6:0] unit_select;
  logic [6:0] test_select;

  assign unit_select = 7'b000_0001 << pointer_next;
  assign test_select = (test_code == NO_UNIT) ? 7'b000_0000 : 7'b000_0001 << test_code;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      S1    <= 7'b000_0000;
      S6    <= 7'b111_1111;
      ST    <= 7'b000_0000;
      MUXEN <= 1'b0;
    end else if (test_mode) begin
      S1    <= 7'b000_0000;
      S6    <= ~test_select;
      ST    <= test_select;
      MUXEN <= 1'b1;
    end else begin
      S1    <= unit_select;
      S6    <= ~unit_select;
      ST    <= 7'b000_0000;
      MUXEN <= 1'b0;
    end

endmodule
