// ----------------------------------------------------------------------------
// dem_sequencer_tb.sv
// Self-checking testbench of the DEM sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dem_sequencer_tb;

  localparam real SAMPLE_PERIOD_NS = 1.0e9 / 32768.0;
  localparam int  STATE_RESET      = 0;
  localparam int  STATE_NORMAL     = 1;
  localparam int  STATE_TEST       = 2;
  localparam int  STATE_ILLEGAL    = 3;
  localparam int  MAX_PERIODS      = 14;
  localparam int  MAX_REPORTS      = 20;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       demclk   = 1'b0;
  logic       sclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       ksel     = 1'b0;
  logic       test_en  = 1'b0;
  logic [2:0] test_sel = 3'd0;
  logic [6:0] s1;
  logic [6:0] s6;
  logic [6:0] st;
  logic       muxen;

  dem_sequencer dut (
    .DEMCLK   (demclk),
    .SCLK     (sclk),
    .RST_N    (rst_n),
    .KSEL     (ksel),
    .TEST_EN  (test_en),
    .TEST_SEL (test_sel),
    .S1       (s1),
    .S6       (s6),
    .ST       (st),
    .MUXEN    (muxen)
  );

  // --------------------------------------------------------------------------
  // Bench state and checks
  // --------------------------------------------------------------------------

  // SCLK is derived from the DEM period count, so the two clocks are coherent
  // and SCLK rises with a DEMCLK rising edge.
  int  k               = 1;
  real period_ns       = SAMPLE_PERIOD_NS / 7.0;
  int  global_period   = 0;
  int  period_in_cycle = 0;
  bit  sclk_running    = 1'b1;
  int  seed            = 7919;

  int  passed          = 0;
  int  failed          = 0;
  int  reports         = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL  %s  (at %0t)", name, $time);
    end
  endtask

  task automatic report(input string message);
    if (reports < MAX_REPORTS)
      $display("  period %0d: %s", global_period, message);
    reports++;
  endtask

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  function automatic int periods_per_cycle();
    return 7 * k;
  endfunction

  task automatic set_k(input int value);
    k         = value;
    ksel      = (value == 2);
    period_ns = SAMPLE_PERIOD_NS / (7.0 * value);
  endtask

  function automatic real random_fraction();
    return ($random(seed) & 32'hffff) / 65536.0;
  endfunction

  task automatic dem_period();
    dem_period_held(0.0, 0.0);
  endtask

  // A held phase stops DEMCLK high or low for the given time.
  task automatic dem_period_held(input real high_hold_ns, input real low_hold_ns);
    global_period++;
    demclk = 1'b1;
    if (sclk_running && period_in_cycle == 0)
      sclk = 1'b1;
    if (period_in_cycle == (periods_per_cycle() + 1) / 2)
      sclk = 1'b0;
    #(period_ns / 4.0);
    observe();
    #(period_ns / 4.0 + high_hold_ns);
    demclk = 1'b0;
    #(period_ns / 2.0 + low_hold_ns);
    if (period_in_cycle == periods_per_cycle() - 1)
      close_cycle();
    period_in_cycle = (period_in_cycle + 1) % periods_per_cycle();
  endtask

  task automatic run_periods(input int count);
    repeat (count) dem_period();
  endtask

  task automatic run_to_cycle_end();
    do dem_period(); while (period_in_cycle != 0);
  endtask

  // --------------------------------------------------------------------------
  // Monitor
  // --------------------------------------------------------------------------

  int       unknown_outputs  = 0;
  int       exclusive_errors = 0;
  int       illegal_states   = 0;
  int       rotation_errors  = 0;
  int       code_errors      = 0;
  int       hold_errors      = 0;
  int       judged_cycles    = 0;
  int       skipped_cycles   = 0;
  bit [7:0] allowed_codes    = 8'h00;
  bit [7:0] seen_codes       = 8'h00;
  int       code7_periods    = 0;

  int       observed_state;
  int       observed_position;
  int       observed_code;
  int       previous_state   = STATE_RESET;
  logic [2:0] held_pointer;

  bit       cycle_normal;
  int       cycle_positions[MAX_PERIODS];

  // Sweep judging: from the cycle of an event on, every cycle in which the
  // pointer moves must be whole, and once the rotation runs it must not stop.
  bit       sweep_judging    = 1'b0;
  bit       sweep_running    = 1'b0;
  int       sweep_waits      = 0;
  int       sweep_rotations  = 0;
  int       sweep_errors     = 0;

  // Icarus reads $isunknown of a concatenation wrongly, so a reduction is used.
  function automatic bit unknown(input logic [21:0] bits);
    return (^bits) === 1'bx;
  endfunction

  function automatic int one_hot_index(input logic [6:0] bits);
    int index = -1;
    for (int i = 0; i < 7; i++)
      if (bits[i]) index = (index < 0) ? i : 99;
    return index;
  endfunction

  task automatic observe();
    logic [6:0] all_units = 7'h7f;

    if (unknown({muxen, st, s6, s1})) begin
      unknown_outputs++;
      report("unknown output");
    end

    if ((s1 | s6 | st) != all_units || (s1 & s6) != 0 || (s1 & st) != 0 || (s6 & st) != 0) begin
      exclusive_errors++;
      report($sformatf("not one of S1/S6/ST per unit: S1=%b S6=%b ST=%b", s1, s6, st));
    end

    observed_position = -1;
    observed_code     = -1;
    if (!muxen && s1 == 0 && st == 0 && s6 == all_units) begin
      observed_state = STATE_RESET;
    end else if (!muxen && st == 0 && one_hot_index(s1) >= 0 && one_hot_index(s1) < 7) begin
      observed_state    = STATE_NORMAL;
      observed_position = one_hot_index(s1);
    end else if (muxen && s1 == 0 && st == 0) begin
      observed_state = STATE_TEST;
      observed_code  = 7;
    end else if (muxen && s1 == 0 && one_hot_index(st) >= 0 && one_hot_index(st) < 7) begin
      observed_state = STATE_TEST;
      observed_code  = one_hot_index(st);
    end else begin
      observed_state = STATE_ILLEGAL;
      illegal_states++;
      report($sformatf("illegal state: S1=%b ST=%b MUXEN=%b", s1, st, muxen));
    end

    // Test routing and pointer freeze
    if (observed_state == STATE_TEST) begin
      seen_codes[observed_code] = 1'b1;
      if (observed_code == 7) code7_periods++;
      if (!allowed_codes[observed_code]) begin
        code_errors++;
        report($sformatf("test code %0d not allowed (allowed %b)", observed_code, allowed_codes));
      end
      if (previous_state != STATE_TEST)
        held_pointer = dut.pointer;
      else if (dut.pointer !== held_pointer) begin
        hold_errors++;
        report("pointer moved in test mode");
      end
    end

    // Sample cycle record
    if (period_in_cycle == 0)
      cycle_normal = sclk_running;
    if (observed_state != STATE_NORMAL || !sclk_running)
      cycle_normal = 1'b0;
    cycle_positions[period_in_cycle] = observed_position;
    previous_state = observed_state;
  endtask

  // Every sample cycle spent wholly in normal mode must run 0, 1, 2, ... from
  // its first period, which gives exactly k whole rotations. A cycle that a
  // scenario throws out of phase on purpose is skipped.
  task automatic close_cycle();
    int count[7];
    if (skipped_cycles > 0) begin
      skipped_cycles--;
      return;
    end
    if (sweep_judging) judge_sweep_cycle();
    if (!cycle_normal) return;
    judged_cycles++;
    for (int unit = 0; unit < 7; unit++) count[unit] = 0;
    for (int j = 0; j < periods_per_cycle(); j++) begin
      if (cycle_positions[j] != j % 7) begin
        rotation_errors++;
        report($sformatf("cycle position %0d holds unit %0d", j, cycle_positions[j]));
      end
      if (cycle_positions[j] >= 0 && cycle_positions[j] < 7) count[cycle_positions[j]]++;
    end
    for (int unit = 0; unit < 7; unit++)
      if (count[unit] != k) begin
        rotation_errors++;
        report($sformatf("unit %0d served %0d times in a cycle, k = %0d", unit, count[unit], k));
      end
  endtask

  task automatic judge_sweep_cycle();
    int  count[7];
    bit  moved = 1'b0;
    bit  whole = 1'b1;
    for (int unit = 0; unit < 7; unit++) count[unit] = 0;
    for (int j = 0; j < periods_per_cycle(); j++) begin
      if (cycle_positions[j] > 0) moved = 1'b1;
      if (cycle_positions[j] != j % 7) whole = 1'b0;
      if (cycle_positions[j] >= 0 && cycle_positions[j] < 7) count[cycle_positions[j]]++;
    end
    for (int unit = 0; unit < 7; unit++)
      if (count[unit] != k) whole = 1'b0;

    if (moved) begin
      sweep_running = 1'b1;
      sweep_rotations++;
      if (!whole) begin
        sweep_errors++;
        report($sformatf("sweep cycle not whole: %0d %0d %0d %0d %0d %0d %0d ...", cycle_positions[0],
                         cycle_positions[1], cycle_positions[2], cycle_positions[3], cycle_positions[4],
                         cycle_positions[5], cycle_positions[6]));
      end
    end else if (sweep_running) begin
      sweep_errors++;
      report("rotation stopped after it had started");
    end else begin
      sweep_waits++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Scenario helpers
  // --------------------------------------------------------------------------

  // The first sample cycle that follows the one holding an event, or the one
  // after it when the event falls in the last three periods, must be whole.
  task automatic expect_whole_cycle(input string name);
    int judged_before;
    int errors_before;
    bit late;
    late = period_in_cycle > periods_per_cycle() - 4;
    run_to_cycle_end();
    if (late) run_to_cycle_end();
    judged_before = judged_cycles;
    errors_before = rotation_errors;
    run_to_cycle_end();
    check(judged_cycles == judged_before + 1 && rotation_errors == errors_before, name);
  endtask

  task automatic release_reset_at(input int period, input real phase);
    fork
      begin
        wait (period_in_cycle == period && demclk);
        #(phase * period_ns);
        rst_n = 1'b1;
      end
    join_none
    while (!rst_n) dem_period();
  endtask

  task automatic assert_reset();
    fork
      begin
        #(random_fraction() * period_ns);
        rst_n = 1'b0;
        #1;
        check(s1 == 0 && st == 0 && s6 == 7'h7f && muxen == 1'b0 && !unknown({muxen, st, s6, s1}),
              "reset asserts asynchronously to the reset state");
      end
    join_none
    run_periods(3);
  endtask

  // Bits of TEST_SEL change one at a time in random order, spread over less
  // than one DEM period from a random phase.
  task automatic step_select(input logic [2:0] code);
    int order[3];
    int swap;
    int pick;
    real spread;
    order = '{0, 1, 2};
    for (int i = 2; i > 0; i--) begin
      pick        = ($random(seed) & 32'h7fff) % (i + 1);
      swap        = order[i];
      order[i]    = order[pick];
      order[pick] = swap;
    end
    spread = 0.9 * random_fraction() * period_ns / 3.0;
    for (int i = 0; i < 3; i++) begin
      test_sel[order[i]] = code[order[i]];
      #(spread);
    end
  endtask

  task automatic step_code(input logic [2:0] from_code, input logic [2:0] to_code, input string name);
    int errors_before = code_errors;
    allowed_codes            = 8'h00;
    allowed_codes[from_code] = 1'b1;
    allowed_codes[to_code]   = 1'b1;
    seen_codes               = 8'h00;
    fork
      begin
        #(random_fraction() * period_ns);
        step_select(to_code);
      end
    join_none
    run_periods(8);
    check(code_errors == errors_before && seen_codes[to_code] && observed_code == to_code, name);
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  task automatic reset_phases();
    real phases[7] = '{0.001, 0.1, 0.3, 0.5, 0.7, 0.9, 0.999};
    int  period;
    for (int i = 0; i < 7; i++) begin
      assert_reset();
      period = (i * 5 + 2) % periods_per_cycle();
      if (i == 5) period = periods_per_cycle() - 1;
      if (i == 6) period = periods_per_cycle() - 3;
      release_reset_at(period, phases[i]);
      expect_whole_cycle($sformatf("k=%0d first whole cycle after reset released at period %0d, phase %.3f",
                                   k, period, phases[i]));
      run_to_cycle_end();
    end
  endtask

  task automatic steady_rotation();
    int judged_before = judged_cycles;
    int errors_before = rotation_errors;
    repeat (4) run_to_cycle_end();
    check(judged_cycles == judged_before + 4 && rotation_errors == errors_before,
          $sformatf("k=%0d four seamless sample cycles of k whole rotations", k));
  endtask

  task automatic enter_test(input logic [2:0] code);
    test_sel            = code;
    allowed_codes       = 8'h00;
    allowed_codes[code] = 1'b1;
    seen_codes          = 8'h00;
    run_periods(4);
    fork
      #(random_fraction() * period_ns) test_en = 1'b1;
    join_none
    run_periods(5);
  endtask

  task automatic leave_test(input string name);
    fork
      #(random_fraction() * period_ns) test_en = 1'b0;
    join_none
    run_periods(2);
    expect_whole_cycle(name);
  endtask

  task automatic test_mode_checks();
    int errors_before;

    // Entry, glitches and agreement
    run_periods(5);
    enter_test(3'd2);
    check(observed_state == STATE_TEST && observed_code == 2 && muxen,
          $sformatf("k=%0d test mode routes code 2 to ST", k));

    errors_before = code_errors;
    repeat (6) begin
      fork
        begin
          #(period_ns * (0.5 + 0.4 * random_fraction()));
          test_sel = 3'd5;
          #(period_ns * 0.6);
          test_sel = 3'd2;
        end
      join_none
      run_periods(4);
    end
    check(code_errors == errors_before && !seen_codes[5],
          $sformatf("k=%0d code sampled once is never taken", k));

    seen_codes       = 8'h00;
    allowed_codes[5] = 1'b1;
    fork
      begin
        #(period_ns * 0.7);
        test_sel = 3'd5;
        #(period_ns * 1.6);
        test_sel = 3'd2;
      end
    join_none
    run_periods(8);
    check(seen_codes[5] && observed_code == 2,
          $sformatf("k=%0d code sampled twice is taken", k));

    // Steps at random phase
    repeat (4) begin
      step_code(3'd2, 3'd3, "test code 2 to 3");
      step_code(3'd3, 3'd4, $sformatf("k=%0d test code 3 to 4, only 3 and 4 on ST", k));
      step_code(3'd4, 3'd0, "test code 4 to 0");
      step_code(3'd0, 3'd7, $sformatf("k=%0d test code 0 to 7, only 0 and 7", k));
      step_code(3'd7, 3'd3, $sformatf("k=%0d test code 7 to 3, only 7 and 3", k));
      step_code(3'd3, 3'd6, "test code 3 to 6");
      step_code(3'd6, 3'd7, $sformatf("k=%0d test code 6 to 7, only 6 and 7", k));
      step_code(3'd7, 3'd2, "test code 7 to 2");
    end

    // Code 7 held
    step_code(3'd2, 3'd7, "test code 2 to 7");
    code7_periods = 0;
    allowed_codes = 8'h80;
    run_periods(20);
    check(code7_periods == 20 && s6 == 7'h7f && st == 0 && s1 == 0 && muxen,
          $sformatf("k=%0d code 7 holds S6 on all units with MUXEN for 20 periods", k));

    leave_test($sformatf("k=%0d first whole cycle after leaving test mode", k));
    check(hold_errors == 0, $sformatf("k=%0d pointer holds in test mode", k));
  endtask

  task automatic illegal_pointer();
    run_periods(3);
    fork
      #(period_ns * 0.6) dut.pointer = 3'd7;
    join_none
    skipped_cycles = 2;
    run_periods(2);
    check(observed_state == STATE_NORMAL && observed_position == 0,
          $sformatf("k=%0d illegal pointer returns to position 0 in one period", k));
    run_to_cycle_end();
    run_to_cycle_end();
    steady_rotation();
  endtask

  task automatic stopped_clocks();
    logic [21:0] frozen;
    bit          still = 1'b1;
    int          free_errors = 0;
    int          last;

    // DEMCLK stopped high and low
    run_periods(3);
    fork
      begin
        #(period_ns * 0.5);
        frozen = {muxen, st, s6, s1};
        repeat (20) begin
          #(period_ns);
          if ({muxen, st, s6, s1} !== frozen) still = 1'b0;
        end
      end
    join_none
    dem_period_held(period_ns * 10.0, period_ns * 10.0);
    check(still, $sformatf("k=%0d stopped DEMCLK freezes the outputs", k));
    run_to_cycle_end();

    // SCLK stopped, then restarted out of phase
    sclk_running = 1'b0;
    run_periods(1);
    last = observed_position;
    repeat (periods_per_cycle() * 2 + 3) begin
      run_periods(1);
      if (observed_state != STATE_NORMAL || observed_position != (last + 1) % 7) free_errors++;
      last = observed_position;
    end
    check(free_errors == 0 && last != 6, $sformatf("k=%0d stopped SCLK lets the pointer run free", k));
    sclk_running    = 1'b1;
    period_in_cycle = 0;
    skipped_cycles  = 1;
    run_periods(2);
    check(observed_state == STATE_NORMAL && observed_position == 0,
          $sformatf("k=%0d sample edge out of phase sends the pointer to wait at position 0", k));
    run_to_cycle_end();
    steady_rotation();
  endtask

  // Every DEM period of the sample cycle, early and late in the period. The
  // event's own cycle and at most one more may wait at position 0, and the
  // three cycles after them must run whole rotations.
  task automatic judge_sweep(input string name);
    int exclusive_before = exclusive_errors;
    int illegal_before   = illegal_states;
    repeat (5) run_to_cycle_end();
    check(sweep_errors == 0 && sweep_running && sweep_waits <= 2 && sweep_rotations >= 3 &&
          exclusive_errors == exclusive_before && illegal_states == illegal_before, name);
    sweep_judging = 1'b0;
  endtask

  task automatic start_sweep();
    run_to_cycle_end();
    sweep_judging   = 1'b1;
    sweep_running   = 1'b0;
    sweep_waits     = 0;
    sweep_rotations = 0;
    sweep_errors    = 0;
  endtask

  task automatic sweep_test_exit();
    real phases[2] = '{0.2, 0.8};
    for (int period = 0; period < periods_per_cycle(); period++)
      for (int i = 0; i < 2; i++) begin
        enter_test(3'((period + i) % 8));
        start_sweep();
        fork
          begin
            wait (period_in_cycle == period && demclk);
            #(phases[i] * period_ns);
            test_en = 1'b0;
          end
        join_none
        judge_sweep($sformatf("k=%0d TEST_EN falls in period %0d at phase %.1f, whole cycles after it",
                              k, period, phases[i]));
      end
  endtask

  task automatic sweep_reset_release();
    real phases[2] = '{0.2, 0.8};
    for (int period = 0; period < periods_per_cycle(); period++)
      for (int i = 0; i < 2; i++) begin
        assert_reset();
        start_sweep();
        release_reset_at(period, phases[i]);
        judge_sweep($sformatf("k=%0d reset released in period %0d at phase %.1f, whole cycles after it",
                              k, period, phases[i]));
      end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    #1;
    check(!unknown({muxen, st, s6, s1}) && s6 == 7'h7f, "outputs known from reset at start-up");

    for (int value = 1; value <= 2; value++) begin
      set_k(value);
      assert_reset();
      release_reset_at(1, 0.4);
      expect_whole_cycle($sformatf("k=%0d first whole cycle after start-up reset", k));
      steady_rotation();
      reset_phases();
      steady_rotation();
      test_mode_checks();
      steady_rotation();
      illegal_pointer();
      stopped_clocks();
      sweep_test_exit();
      sweep_reset_release();
      steady_rotation();
    end

    check(unknown_outputs == 0, "no unknown output after reset");
    check(exclusive_errors == 0, "exactly one of S1, S6 and ST per unit in every period");
    check(illegal_states == 0, "every period shows a reset, normal or test state");
    check(rotation_errors == 0, $sformatf("every normal sample cycle whole (%0d judged)", judged_cycles));
    check(code_errors == 0, "only old and new test codes on ST");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "dem_sequencer_tb failed");
    $finish;
  end

endmodule
