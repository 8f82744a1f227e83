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
  localparam int  HISTORY          = 64;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       demclk   = 1'b0;
  logic       sclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       ksel     = 1'b0;
  logic       chop     = 1'b0;
  logic       test_en  = 1'b0;
  logic [2:0] test_sel = 3'd0;
  logic [6:0] s1;
  logic [6:0] s6;
  logic [6:0] st;
  logic       muxen;
  logic       dem_ok;
  logic       phase_pin;

  dem_sequencer dut (
    .DEMCLK   (demclk),
    .SCLK     (sclk),
    .RST_N    (rst_n),
    .KSEL     (ksel),
    .CHOP     (chop),
    .TEST_EN  (test_en),
    .TEST_SEL (test_sel),
    .S1       (s1),
    .S6       (s6),
    .ST       (st),
    .MUXEN    (muxen),
    .DEM_OK   (dem_ok),
    .PHASE    (phase_pin)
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

  function automatic string mode();
    if (chop) return $sformatf("k=%0d CHOP high", k);
    return $sformatf("k=%0d", k);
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
    read_chop();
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

  // Chopping phase: 0 straight (single unit on S1), 1 chopped (single unit
  // on S6). A sample cycle that begins at the DEMCLK edge of global period g
  // must be routed wholly in the phase of CHOP as read at edge g - 2. CHOP
  // reads low until the third edge after RST_N rises, the first that the
  // sequencer clocks out of reset.
  int       edges_since_release = 0;
  bit       chop_read[HISTORY];
  int       observed_phase      = 0;
  int       previous_phase      = 0;
  int       cycle_phases[MAX_PERIODS];
  int       cycle_first_period  = 0;
  int       last_cycle_phase    = -1;
  int       phase_errors        = 0;
  int       latency_errors      = 0;
  int       phase_move_errors   = 0;
  int       phase_pin_errors    = 0;
  int       vouch_errors        = 0;
  int       phase_reads         = 0;
  int       closed_cycles       = 0;
  int       chopped_periods     = 0;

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

  task automatic read_chop();
    if (rst_n === 1'b1) edges_since_release++;
    else                edges_since_release = 0;
    chop_read[global_period % HISTORY] = (edges_since_release >= 3) ? chop : 1'b0;
  endtask

  function automatic bit expected_phase(input int first_period);
    return chop_read[(first_period - 2 + HISTORY) % HISTORY];
  endfunction

  task automatic observe();
    logic [6:0] all_units = 7'h7f;

    if (unknown({phase_pin, dem_ok, muxen, st, s6, s1})) begin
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
      observed_phase    = 0;
    end else if (!muxen && st == 0 && one_hot_index(s6) >= 0 && one_hot_index(s6) < 7) begin
      observed_state    = STATE_NORMAL;
      observed_position = one_hot_index(s6);
      observed_phase    = 1;
      chopped_periods++;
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

    // The phase moves only where a sample cycle may begin, at position 0
    if (observed_state == STATE_NORMAL && previous_state == STATE_NORMAL &&
        observed_phase != previous_phase && observed_position != 0) begin
      phase_move_errors++;
      report($sformatf("phase changed at position %0d", observed_position));
    end

    // DEM_OK vouches for a whole cycle in one phase, and PHASE names it
    if (period_in_cycle == 1 && dem_ok === 1'b1 && last_cycle_phase != -2) begin
      phase_reads++;
      if (last_cycle_phase < 0) begin
        vouch_errors++;
        report("DEM_OK high after a cycle that was not whole in one phase");
      end else if (phase_pin !== last_cycle_phase[0]) begin
        phase_pin_errors++;
        report($sformatf("PHASE %b after a cycle in phase %0d", phase_pin, last_cycle_phase));
      end
    end

    // Sample cycle record
    // A cycle whose first period follows a reset or test period is a wait
    if (period_in_cycle == 0) begin
      cycle_normal       = sclk_running && previous_state == STATE_NORMAL;
      cycle_first_period = global_period;
    end
    if (observed_state != STATE_NORMAL || !sclk_running)
      cycle_normal = 1'b0;
    cycle_positions[period_in_cycle] = observed_position;
    cycle_phases[period_in_cycle]    = (observed_state == STATE_NORMAL) ? observed_phase : -1;
    previous_state = observed_state;
    if (observed_state == STATE_NORMAL) previous_phase = observed_phase;
  endtask

  // Every sample cycle spent wholly in normal mode must run 0, 1, 2, ... from
  // its first period, which gives exactly k whole rotations. A cycle that a
  // scenario throws out of phase on purpose is skipped.
  task automatic close_cycle();
    int count[7];
    int errors_before = rotation_errors;
    bit one_phase;
    closed_cycles++;
    last_cycle_phase = -1;
    if (skipped_cycles > 0) begin
      skipped_cycles--;
      last_cycle_phase = -2;
      return;
    end
    if (sweep_judging) judge_sweep_cycle();
    if (!cycle_normal) return;
    judge_cycle_phase(one_phase);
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
    if (one_phase && rotation_errors == errors_before) last_cycle_phase = cycle_phases[0];
  endtask

  // A whole cycle holds one phase, the one that CHOP set two edges before
  // its first period.
  task automatic judge_cycle_phase(output bit one_phase);
    one_phase = 1'b1;
    for (int j = 1; j < periods_per_cycle(); j++)
      if (cycle_phases[j] != cycle_phases[0]) one_phase = 1'b0;
    if (!one_phase) begin
      phase_errors++;
      report($sformatf("cycle not in one phase: %0d %0d %0d %0d %0d %0d %0d ...", cycle_phases[0],
                       cycle_phases[1], cycle_phases[2], cycle_phases[3], cycle_phases[4], cycle_phases[5],
                       cycle_phases[6]));
      return;
    end
    if (cycle_phases[0] != expected_phase(cycle_first_period)) begin
      latency_errors++;
      report($sformatf("cycle in phase %0d, CHOP read two edges before it %b", cycle_phases[0],
                       expected_phase(cycle_first_period)));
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
  // after it when the event falls in the last four periods, must be whole.
  task automatic expect_whole_cycle(input string name);
    int judged_before;
    int errors_before;
    bit late;
    late = period_in_cycle > periods_per_cycle() - 5;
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
      expect_whole_cycle($sformatf("%s first whole cycle after reset released at period %0d, phase %.3f",
                                   mode(), period, phases[i]));
      run_to_cycle_end();
    end
  endtask

  task automatic steady_rotation();
    int judged_before = judged_cycles;
    int errors_before = rotation_errors;
    repeat (4) run_to_cycle_end();
    check(judged_cycles == judged_before + 4 && rotation_errors == errors_before,
          $sformatf("%s four seamless sample cycles of k whole rotations", mode()));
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
          $sformatf("%s test mode routes code 2 to ST", mode()));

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
          $sformatf("%s code sampled once is never taken", mode()));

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
          $sformatf("%s code sampled twice is taken", mode()));

    // Steps at random phase
    repeat (4) begin
      step_code(3'd2, 3'd3, "test code 2 to 3");
      step_code(3'd3, 3'd4, $sformatf("%s test code 3 to 4, only 3 and 4 on ST", mode()));
      step_code(3'd4, 3'd0, "test code 4 to 0");
      step_code(3'd0, 3'd7, $sformatf("%s test code 0 to 7, only 0 and 7", mode()));
      step_code(3'd7, 3'd3, $sformatf("%s test code 7 to 3, only 7 and 3", mode()));
      step_code(3'd3, 3'd6, "test code 3 to 6");
      step_code(3'd6, 3'd7, $sformatf("%s test code 6 to 7, only 6 and 7", mode()));
      step_code(3'd7, 3'd2, "test code 7 to 2");
    end

    // Code 7 held
    step_code(3'd2, 3'd7, "test code 2 to 7");
    code7_periods = 0;
    allowed_codes = 8'h80;
    run_periods(20);
    check(code7_periods == 20 && s6 == 7'h7f && st == 0 && s1 == 0 && muxen,
          $sformatf("%s code 7 holds S6 on all units with MUXEN for 20 periods", mode()));

    leave_test($sformatf("%s first whole cycle after leaving test mode", mode()));
    check(hold_errors == 0, $sformatf("%s pointer holds in test mode", mode()));
  endtask

  task automatic illegal_pointer();
    run_periods(3);
    fork
      #(period_ns * 0.6) dut.pointer = 3'd7;
    join_none
    skipped_cycles = 2;
    run_periods(2);
    check(observed_state == STATE_NORMAL && observed_position == 0,
          $sformatf("%s illegal pointer returns to position 0 in one period", mode()));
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
    check(still, $sformatf("%s stopped DEMCLK freezes the outputs", mode()));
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
    check(free_errors == 0 && last != 6, $sformatf("%s stopped SCLK lets the pointer run free", mode()));
    sclk_running    = 1'b1;
    period_in_cycle = 0;
    skipped_cycles  = 1;
    run_periods(2);
    check(observed_state == STATE_NORMAL && observed_position == 0,
          $sformatf("%s sample edge out of phase sends the pointer to wait at position 0", mode()));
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
        judge_sweep($sformatf("%s TEST_EN falls in period %0d at phase %.1f, whole cycles after it",
                              mode(), period, phases[i]));
      end
  endtask

  task automatic sweep_reset_release();
    real phases[2] = '{0.2, 0.8};
    for (int period = 0; period < periods_per_cycle(); period++)
      for (int i = 0; i < 2; i++) begin
        assert_reset();
        start_sweep();
        release_reset_at(period, phases[i]);
        judge_sweep($sformatf("%s reset released in period %0d at phase %.1f, whole cycles after it",
                              mode(), period, phases[i]));
      end
  endtask

  // --------------------------------------------------------------------------
  // Chopping phase
  // --------------------------------------------------------------------------

  function automatic int phase_failures();
    return phase_errors + latency_errors + phase_move_errors + phase_pin_errors + vouch_errors + rotation_errors +
           exclusive_errors + illegal_states;
  endfunction

  // Runs one sample cycle and counts the periods in which DEM_OK is low
  task automatic run_cycle_counting(inout int low_periods);
    do begin
      dem_period();
      if (dem_ok !== 1'b1) low_periods++;
    end while (period_in_cycle != 0);
  endtask

  // CHOP changed in every period of the sample cycle, just after the period's
  // DEMCLK edge, in its middle and just before the next edge. Each change
  // is given as the number of sample edges from the change to the start of
  // the first cycle in the new phase. DEM_OK must stay high throughout.
  task automatic chop_latency_sweep();
    real   offsets[3] = '{0.001, 0.5, 0.999};
    int    latency;
    int    expected;
    int    low_periods;
    int    failures_before;
    int    reads_before;
    int    change_cycle;
    bit    level;
    bit    row_ok;
    string row;

    for (int i = 0; i < 3; i++) begin
      row    = "";
      row_ok = 1'b1;
      for (int period = 0; period < periods_per_cycle(); period++) begin
        run_to_cycle_end();
        failures_before = phase_failures();
        reads_before    = phase_reads;
        low_periods     = 0;
        latency         = -1;
        level           = ~chop;
        change_cycle    = closed_cycles;
        fork
          begin
            wait (period_in_cycle == period && demclk);
            #(offsets[i] * period_ns);
            chop = level;
          end
        join_none
        repeat (4) begin
          run_cycle_counting(low_periods);
          if (latency < 0 && last_cycle_phase == int'(level)) latency = closed_cycles - change_cycle - 1;
        end
        expected = (period <= periods_per_cycle() - 3) ? 1 : 2;
        row      = {row, $sformatf(" %0d", latency)};
        if (latency != expected || low_periods != 0 || phase_failures() != failures_before ||
            phase_reads != reads_before + 4)
          row_ok = 1'b0;
      end
      $display("  k=%0d CHOP change %.3f of a period after DEMCLK rises, sample edges to the new phase by period:%s",
               k, offsets[i], row);
      check(row_ok, $sformatf({"k=%0d CHOP changed %.3f of a period after each DEMCLK edge acts at the next ",
                              "sample edge, or the one after within two periods of it; DEM_OK high"}, k, offsets[i]));
    end
  endtask

  // CHOP toggled once in every cycle, and then in every period
  task automatic chop_toggling();
    int low_periods  = 0;
    int alternations = 0;
    int failures_before;
    int reads_before;
    int last;

    run_to_cycle_end();
    failures_before = phase_failures();
    reads_before    = phase_reads;
    last            = last_cycle_phase;
    repeat (6) begin
      fork
        begin
          #((3.0 + random_fraction()) * period_ns);
          chop = ~chop;
        end
      join_none
      run_cycle_counting(low_periods);
      if (last_cycle_phase >= 0 && last >= 0 && last_cycle_phase != last) alternations++;
      last = last_cycle_phase;
    end
    check(low_periods == 0 && alternations >= 5 && phase_failures() == failures_before &&
          phase_reads == reads_before + 6,
          $sformatf("k=%0d CHOP toggled every cycle: phases alternate, cycles whole, DEM_OK high, PHASE right", k));

    low_periods     = 0;
    failures_before = phase_failures();
    reads_before    = phase_reads;
    repeat (4) begin
      repeat (periods_per_cycle()) begin
        fork
          #((0.2 + 0.6 * random_fraction()) * period_ns) chop = ~chop;
        join_none
        dem_period();
        if (dem_ok !== 1'b1) low_periods++;
      end
    end
    check(low_periods == 0 && phase_failures() == failures_before && phase_reads == reads_before + 4,
          $sformatf("k=%0d CHOP toggled every period: each cycle whole in the phase read two edges before it", k));
    chop = 1'b0;
    repeat (2) run_to_cycle_end();
  endtask

  // In test mode CHOP changes nothing: every code keeps its routing
  task automatic chop_in_test_mode();
    int         wrong = 0;
    logic [6:0] select;
    for (int code = 0; code < 8; code++) begin
      enter_test(3'(code));
      select = (code == 7) ? 7'h00 : 7'h01 << code;
      repeat (3 * periods_per_cycle()) begin
        fork
          #((0.1 + 0.8 * random_fraction()) * period_ns) chop = ~chop;
        join_none
        dem_period();
        if (!(muxen && s1 == 0 && st == select && s6 == ~select)) wrong++;
      end
      chop = 1'b0;
      leave_test($sformatf("k=%0d first whole cycle after test code %0d with CHOP toggling", k, code));
    end
    check(wrong == 0, $sformatf("k=%0d test routing of codes 0 to 7 unchanged while CHOP toggles", k));
  endtask

  // CHOP changed near the reset release or the fall of TEST_EN, from 2.5 DEM
  // periods before it to 2.5 after it, from either level, with the release
  // in every period of the sample cycle early and late. At most two cycles
  // may wait, and the four or more after them must run whole, each in one
  // phase, the last in the new one.
  localparam int OFFSETS = 5;
  real chop_offsets[OFFSETS] = '{-2.5, -1.0, 0.3, 1.0, 2.5};

  task automatic judge_chop_sweep(input bit level, input int failures_before, input string name);
    int reads_before = phase_reads;
    repeat (6) run_to_cycle_end();
    check(sweep_errors == 0 && sweep_running && sweep_waits <= 2 && sweep_rotations >= 4 &&
          phase_failures() == failures_before && phase_reads >= reads_before + 3 &&
          last_cycle_phase == int'(level), name);
    sweep_judging = 1'b0;
  endtask

  task automatic sweep_chop_reset_release();
    real phases[2] = '{0.2, 0.8};
    int  failures_before;
    bit  level;
    int  reset_wrong = 0;
    for (int period = 0; period < periods_per_cycle(); period++)
      for (int i = 0; i < 2; i++)
        for (int offset = 0; offset < OFFSETS; offset++) begin
          chop  = (period + i + offset) % 2;
          level = ~chop;
          assert_reset();
          if (!(s1 == 0 && st == 0 && s6 == 7'h7f && !muxen)) reset_wrong++;
          start_sweep();
          failures_before = phase_failures();
          fork
            begin
              wait (period_in_cycle == period && demclk);
              #((phases[i] + chop_offsets[offset] + 3.0) * period_ns);
              chop = level;
            end
            begin
              wait (period_in_cycle == period && demclk);
              #((phases[i] + 3.0) * period_ns);
              rst_n = 1'b1;
            end
          join_none
          while (!rst_n) dem_period();
          judge_chop_sweep(level, failures_before,
                           $sformatf({"k=%0d reset released in period %0d at phase %.1f, CHOP to %b %.1f ",
                                      "periods from it: cycles whole, one phase each"}, k,
                                     (period + 3) % periods_per_cycle(), phases[i], level, chop_offsets[offset]));
        end
    check(reset_wrong == 0, $sformatf("k=%0d reset routes all seven units to S6 at either level of CHOP", k));
    chop = 1'b0;
  endtask

  task automatic sweep_chop_test_exit();
    real phases[2] = '{0.2, 0.8};
    int  failures_before;
    bit  level;
    for (int period = 0; period < periods_per_cycle(); period++)
      for (int i = 0; i < 2; i++)
        for (int offset = 0; offset < OFFSETS; offset++) begin
          chop  = (period + i + offset) % 2;
          level = ~chop;
          enter_test(3'((period + offset) % 8));
          start_sweep();
          failures_before = phase_failures();
          fork
            begin
              wait (period_in_cycle == period && demclk);
              #((phases[i] + chop_offsets[offset] + 3.0) * period_ns);
              chop = level;
            end
            begin
              wait (period_in_cycle == period && demclk);
              #((phases[i] + 3.0) * period_ns);
              test_en = 1'b0;
            end
          join_none
          while (test_en) dem_period();
          judge_chop_sweep(level, failures_before,
                           $sformatf({"k=%0d TEST_EN falls in period %0d at phase %.1f, CHOP to %b %.1f ",
                                      "periods from it: cycles whole, one phase each"}, k,
                                     (period + 3) % periods_per_cycle(), phases[i], level, chop_offsets[offset]));
        end
    chop = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    #1;
    check(!unknown({muxen, st, s6, s1}) && s6 == 7'h7f, "outputs known from reset at start-up");

    // Every scenario with CHOP held low, then held high
    for (int level = 0; level <= 1; level++)
      for (int value = 1; value <= 2; value++) begin
        set_k(value);
        chop = level;
        assert_reset();
        release_reset_at(1, 0.4);
        expect_whole_cycle($sformatf("%s first whole cycle after start-up reset", mode()));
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

    // CHOP changes
    for (int value = 1; value <= 2; value++) begin
      set_k(value);
      chop = 1'b0;
      assert_reset();
      release_reset_at(1, 0.4);
      expect_whole_cycle($sformatf("k=%0d first whole cycle before the CHOP changes", k));
      steady_rotation();
      chop_latency_sweep();
      chop_toggling();
      chop_in_test_mode();
      sweep_chop_reset_release();
      sweep_chop_test_exit();
      steady_rotation();
    end

    check(unknown_outputs == 0, "no unknown output after reset");
    check(exclusive_errors == 0 && chopped_periods > 0,
          $sformatf("exactly one of S1, S6 and ST per unit in every period (%0d chopped)", chopped_periods));
    check(illegal_states == 0, "every period shows a reset, normal or test state");
    check(rotation_errors == 0, $sformatf("every normal sample cycle whole (%0d judged)", judged_cycles));
    check(code_errors == 0, "only old and new test codes on ST");
    check(phase_errors == 0, "every whole sample cycle in one phase");
    check(latency_errors == 0, "every whole sample cycle in the phase of CHOP read two DEMCLK edges before it");
    check(phase_move_errors == 0, "the phase changes only at position 0");
    check(vouch_errors == 0, "DEM_OK high only after a whole cycle in one phase");
    check(phase_pin_errors == 0 && phase_reads > 0,
          $sformatf("PHASE gives the phase of the cycle that DEM_OK judges (%0d reads)", phase_reads));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "dem_sequencer_tb failed");
    $finish;
  end

endmodule
