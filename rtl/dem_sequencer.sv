// ----------------------------------------------------------------------------
// dem_sequencer.sv
// DEM pointer, test routing and reset state
// ----------------------------------------------------------------------------

// The pointer counts modulo 7 at either k, because DEMCLK already runs at
// 7k times SCLK. KSEL only sets the period count that DEM_OK expects.
module dem_sequencer (
  input  logic       DEMCLK,
  input  logic       SCLK,
  input  logic       RST_N,
  input  logic       KSEL,
  input  logic       CHOP,
  input  logic       TEST_EN,
  input  logic [2:0] TEST_SEL,
  output logic [6:0] S1,
  output logic [6:0] S6,
  output logic [6:0] ST,
  output logic       MUXEN,
  output logic       DEM_OK,
  output logic       PHASE
);

  localparam logic [2:0] LAST_POSITION = 3'd6;
  localparam logic [2:0] NO_UNIT       = 3'd7;
  localparam logic [3:0] COUNT_FULL    = 4'd15;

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
  // closes was routed by the pointer at position 0. An edge that closes a
  // test, reset or other period is passed over, and the pointer waits at
  // position 0 for the next one.
  //
  // The period that the sequencer sees a sample edge close is the first
  // period of the new cycle. A waiting pointer therefore also needs the
  // period before it at position 0, so that VBE1, which no unit fed in
  // reset or test mode, has recharged before the first whole cycle begins.
  logic [2:0] pointer;
  logic [2:0] pointer_next;
  logic       await_sample;
  logic       routed_zero;
  logic       zero_before;
  logic       restart;

  assign restart = sample_edge & routed_zero & (~await_sample | zero_before);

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
      routed_zero  <= 1'b0;
      zero_before  <= 1'b0;
    end else begin
      pointer      <= pointer_next;
      await_sample <= test_mode | (sample_edge ? ~restart : await_sample);
      routed_zero  <= ~test_mode & (pointer_next == 3'd0);
      zero_before  <= routed_zero;
    end

  // --------------------------------------------------------------------------
  // Period count against 7k
  // --------------------------------------------------------------------------

  // KSEL is a static setting, but it is synchronised all the same, so that
  // a change while running spoils at most the one count that it meets.
  logic [1:0] rate_pipe;
  logic [3:0] period_limit;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) rate_pipe <= 2'b00;
    else          rate_pipe <= {rate_pipe[0], KSEL};

  assign period_limit = rate_pipe[1] ? 4'd14 : 4'd7;

  // Every DEM period closed since the last sample edge is counted, saturating,
  // and the cycle stays whole only while each one was routed by the running
  // pointer. Test, reset, wait and recovery periods are not. The period that
  // a sample edge closes belongs to the cycle that the edge judges.
  logic       period_routed;
  logic       routed_next;
  logic [3:0] period_count;
  logic [3:0] count_closed;
  logic       cycle_whole;
  logic       whole_closed;
  logic       cycle_ok;
  logic       dem_toggle;

  assign routed_next  = ~test_mode & (restart | (~sample_edge & ~await_sample & (pointer != NO_UNIT)));
  assign count_closed = (period_count == COUNT_FULL) ? COUNT_FULL : period_count + 4'd1;
  assign whole_closed = cycle_whole & period_routed;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      period_routed <= 1'b0;
      period_count  <= 4'd0;
      cycle_whole   <= 1'b0;
      cycle_ok      <= 1'b0;
      dem_toggle    <= 1'b0;
    end else begin
      period_routed <= routed_next;
      if (sample_edge) begin
        period_count <= 4'd0;
        cycle_whole  <= 1'b1;
        cycle_ok     <= restart & whole_closed & (count_closed == period_limit);
        dem_toggle   <= ~dem_toggle;
      end else begin
        period_count <= count_closed;
        cycle_whole  <= whole_closed;
        if (count_closed > period_limit)
          cycle_ok <= 1'b0;
      end
    end

  // --------------------------------------------------------------------------
  // DEMCLK check in the SCLK domain
  // --------------------------------------------------------------------------

  // The SCLK domain has its own release of the same reset. DEMCLK flips
  // dem_toggle on every sample edge that it registers, one DEM period after
  // SCLK rises. The toggle is caught on the SCLK falling edge and again on
  // the rising edge, and each rising edge registers whether the samples of
  // two successive cycles differ. The result is registered, because both
  // samples change on every edge and their XOR would glitch on DEM_OK. The
  // check is armed once both samples are real.
  logic [1:0] sclk_reset_pipe;
  logic       sclk_reset_n;
  logic       toggle_meta;
  logic       toggle_sync;
  logic       toggle_last;
  logic [1:0] check_armed;
  logic       demclk_running;

  always_ff @(posedge SCLK or negedge reset_n)
    if (!reset_n) sclk_reset_pipe <= 2'b00;
    else          sclk_reset_pipe <= {sclk_reset_pipe[0], 1'b1};

  assign sclk_reset_n = sclk_reset_pipe[1];

  always_ff @(negedge SCLK or negedge sclk_reset_n)
    if (!sclk_reset_n) toggle_meta <= 1'b0;
    else               toggle_meta <= dem_toggle;

  always_ff @(posedge SCLK or negedge sclk_reset_n)
    if (!sclk_reset_n) begin
      toggle_sync    <= 1'b0;
      toggle_last    <= 1'b0;
      check_armed    <= 2'b00;
      demclk_running <= 1'b1;
    end else begin
      toggle_sync    <= toggle_meta;
      toggle_last    <= toggle_sync;
      check_armed    <= {check_armed[0], 1'b1};
      demclk_running <= ~check_armed[1] | (toggle_sync ^ toggle_last);
    end

  // cycle_ok moves one or two DEM periods after SCLK rises and
  // demclk_running moves as SCLK rises, so the two never change together.
  assign DEM_OK = cycle_ok & demclk_running;

  // --------------------------------------------------------------------------
  // Chopping phase
  // --------------------------------------------------------------------------

  // The sample edge is seen half a DEM period after the edge that begins its
  // cycle, so a new phase is taken at the edge that the period count
  // predicts, the 7k-th since the last cycle began. While the pointer waits
  // at position 0 the phase follows CHOP at every edge, so the wait is
  // already routed in the phase of the cycle that it begins. Test mode holds
  // the phase. PHASE gives the phase of the cycle that DEM_OK judges and
  // moves on the same edge as DEM_OK.
  logic [1:0] chop_pipe;
  logic       cycle_start;
  logic       phase_load;
  logic       phase;
  logic       phase_next;
  logic       phase_last;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) chop_pipe <= 2'b00;
    else          chop_pipe <= {chop_pipe[0], CHOP};

  assign cycle_start = ~await_sample & ~sample_edge & (count_closed == period_limit - 4'd1);
  assign phase_load  = ~test_mode & ((await_sample & ~restart) | cycle_start);
  assign phase_next  = phase_load ? chop_pipe[1] : phase;

  always_ff @(posedge DEMCLK or negedge reset_n)
    if (!reset_n) begin
      phase      <= 1'b0;
      phase_last <= 1'b0;
      PHASE      <= 1'b0;
    end else begin
      phase <= phase_next;
      if (phase_load)
        phase_last <= phase;
      if (sample_edge)
        PHASE <= phase_last;
    end

  // --------------------------------------------------------------------------
  // Routing
  // --------------------------------------------------------------------------

  // In the chopped phase the single unit feeds VBE2 and the other six VBE1.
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
      S1    <= phase_next ? ~unit_select : unit_select;
      S6    <= phase_next ? unit_select : ~unit_select;
      ST    <= 7'b000_0000;
      MUXEN <= 1'b0;
    end

endmodule
