// ----------------------------------------------------------------------------
// logic_tb.sv
// Self-checking bench of the sequencer, counted as failures
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ============================================================================
// Stimulus
// ============================================================================

// SCLK is derived from the DEM period count, so the two clocks are coherent
// and SCLK rises with a DEMCLK rising edge. Every period gives one observe
// pulse a quarter period after its rising edge, with the period's place in
// the sample cycle and whether the clocks were regular in it.
module logic_tb_stimulus (
  output logic       DEMCLK,
  output logic       SCLK,
  output logic       RST_N,
  output logic       KSEL,
  output logic       CHOP,
  output logic       TEST_EN,
  output logic [2:0] TEST_SEL,
  output logic       observe,
  output logic [4:0] period_index,
  output logic [4:0] cycle_length,
  output logic [1:0] rate,
  output logic       regular
);

  localparam real SAMPLE_PERIOD_NS = 1.0e9 / 32768.0;

  real period_ns;
  int  seed;

  // Clock faults, set between periods
  bit  sclk_rise_enable;
  bit  sclk_fall_enable;
  bit  demclk_frozen;
  int  stop_request;

  localparam int STOP_NONE = 0;
  localparam int STOP_HIGH = 1;
  localparam int STOP_LOW  = 2;

  initial begin
    DEMCLK           = 1'b0;
    SCLK             = 1'b0;
    RST_N            = 1'b1;
    KSEL             = 1'b0;
    CHOP             = 1'b0;
    TEST_EN          = 1'b0;
    TEST_SEL         = 3'd0;
    observe          = 1'b0;
    period_index     = 5'd0;
    cycle_length     = 5'd7;
    rate             = 2'd1;
    regular          = 1'b0;
    period_ns        = SAMPLE_PERIOD_NS / 7.0;
    seed             = 7919;
    sclk_rise_enable = 1'b1;
    sclk_fall_enable = 1'b1;
    demclk_frozen    = 1'b0;
    stop_request     = STOP_NONE;
  end

  function automatic int nominal_length();
    return 7 * rate;
  endfunction

  // DEMCLK keeps its period, so a cycle of 7k +- 1 periods is a sample
  // clock off by one period in 7k.
  task automatic set_k(input int value);
    rate         = 2'(value);
    KSEL         = (value == 2);
    period_ns    = SAMPLE_PERIOD_NS / (7.0 * value);
    cycle_length = 5'(7 * value);
  endtask

  // KSEL against the DEMCLK rate
  task automatic set_ksel(input bit value);
    KSEL = value;
  endtask

  task automatic set_cycle_length(input int length);
    cycle_length = 5'(length);
  endtask

  function automatic real random_fraction();
    return ($random(seed) & 32'hffff) / 65536.0;
  endfunction

  // --------------------------------------------------------------------------
  // One DEM period
  // --------------------------------------------------------------------------

  task automatic dem_period();
    bit demclk_rose;
    bit sclk_ok;

    demclk_rose = !demclk_frozen && !DEMCLK;
    if (!demclk_frozen) DEMCLK = 1'b1;

    sclk_ok = 1'b1;
    if (period_index == 0) begin
      sclk_ok = sclk_rise_enable && !SCLK;
      if (sclk_rise_enable) SCLK = 1'b1;
    end
    if (period_index == (cycle_length + 1) / 2) begin
      sclk_ok = sclk_fall_enable && SCLK;
      if (sclk_fall_enable) SCLK = 1'b0;
    end

    regular = demclk_rose && sclk_ok && sclk_rise_enable && sclk_fall_enable && cycle_length == nominal_length();
    #(period_ns / 4.0);
    observe = 1'b1;
    #(period_ns / 4.0);
    observe = 1'b0;

    if (stop_request == STOP_HIGH) demclk_frozen = 1'b1;
    if (!demclk_frozen) DEMCLK = 1'b0;
    #(period_ns / 2.0);
    if (stop_request == STOP_LOW) demclk_frozen = 1'b1;
    stop_request = STOP_NONE;

    period_index = (period_index + 5'd1 == cycle_length) ? 5'd0 : period_index + 5'd1;
  endtask

  task automatic run_periods(input int count);
    repeat (count) dem_period();
  endtask

  task automatic run_to_cycle_end();
    do dem_period(); while (period_index != 0);
  endtask

  task automatic run_to_period(input int index);
    while (period_index != index) dem_period();
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  task automatic assert_reset();
    fork
      #(random_fraction() * period_ns) RST_N = 1'b0;
    join_none
    run_periods(3);
  endtask

  task automatic release_reset_at(input int period, input real phase);
    fork
      begin
        wait (period_index == period && DEMCLK);
        #(phase * period_ns);
        RST_N = 1'b1;
      end
    join_none
    while (!RST_N) dem_period();
  endtask

  // --------------------------------------------------------------------------
  // Chopping input
  // --------------------------------------------------------------------------

  // A CHOP change is booked for a delay after the DEMCLK edge of a period,
  // which may run into later periods, and the call returns at once. The
  // booking is held in module variables, because Icarus does not keep a
  // task's arguments for a process that it forks and leaves running.
  bit  chop_booked = 1'b0;
  bit  chop_value;
  int  chop_period;
  real chop_delay;

  task automatic set_chop_at(input bit value, input int period, input real delay);
    chop_value  = value;
    chop_period = period;
    chop_delay  = delay;
    chop_booked = 1'b1;
  endtask

  always @(posedge DEMCLK)
    if (chop_booked && period_index == chop_period) begin
      chop_booked = 1'b0;
      #(chop_delay * period_ns);
      CHOP = chop_value;
    end

  // CHOP toggles at a random phase of the current period, clear of its edges
  task automatic toggle_chop();
    fork
      #((0.1 + 0.8 * random_fraction()) * period_ns) CHOP = !CHOP;
    join_none
  endtask

  // --------------------------------------------------------------------------
  // Test inputs
  // --------------------------------------------------------------------------

  task automatic set_test_enable_at(input bit value, input int period, input real phase);
    fork
      begin
        wait (period_index == period && DEMCLK);
        #(phase * period_ns);
        TEST_EN = value;
      end
    join_none
    do dem_period(); while (TEST_EN != value);
  endtask

  // The bits of TEST_SEL change one at a time in random order, spread over
  // less than one DEM period from a random phase.
  task automatic step_select(input logic [2:0] code);
    int  order[3];
    int  swap;
    int  pick;
    real spread;

    order = '{0, 1, 2};
    for (int i = 2; i > 0; i--) begin
      pick        = ($random(seed) & 32'h7fff) % (i + 1);
      swap        = order[i];
      order[i]    = order[pick];
      order[pick] = swap;
    end
    spread = 0.9 * random_fraction() * period_ns / 3.0;
    #(random_fraction() * period_ns);
    for (int i = 0; i < 3; i++) begin
      TEST_SEL[order[i]] = code[order[i]];
      #(spread);
    end
  endtask

  // --------------------------------------------------------------------------
  // Clock faults
  // --------------------------------------------------------------------------

  // A stop request takes effect after the rising edge of the next period
  // (high) or after its falling edge (low).
  task automatic stop_demclk(input bit high);
    stop_request = high ? STOP_HIGH : STOP_LOW;
  endtask

  task automatic restart_demclk();
    demclk_frozen = 1'b0;
  endtask

endmodule

// ============================================================================
// Checks on one device under test
// ============================================================================

// Every observed period is classed from the routing outputs, and every
// sample cycle is closed at the next period 0. A cycle is whole when its
// periods hold positions 0 to 6 in turn, k times, the position being the
// single unit's in either phase. DEM_OK is expected high from period 1 of a
// cycle exactly when the cycle before was whole and regular and the period 0
// that follows it was routed at position 0, which is the period that the
// sample edge closes. PHASE must then give that cycle's phase.
module logic_tb_checks (
  input logic       observe,
  input logic [4:0] period_index,
  input logic [1:0] rate,
  input logic       regular,
  input logic       DEMCLK,
  input logic       RST_N,
  input logic       CHOP,
  input logic [6:0] S1,
  input logic [6:0] S6,
  input logic [6:0] ST,
  input logic       MUXEN,
  input logic       DEM_OK,
  input logic       PHASE
);

  localparam int STATE_RESET   = 0;
  localparam int STATE_NORMAL  = 1;
  localparam int STATE_TEST    = 2;
  localparam int STATE_ILLEGAL = 3;

  localparam int CLASS_WHOLE       = 0;
  localparam int CLASS_IDLE        = 1;
  localparam int CLASS_INTERRUPTED = 2;
  localparam int CLASS_BROKEN      = 3;

  localparam logic [6:0] ALL_UNITS = 7'h7f;

  localparam int MAX_PERIODS = 16;
  localparam int MAX_REPORTS = 30;
  localparam int HISTORY     = 64;

  // --------------------------------------------------------------------------
  // Counters
  // --------------------------------------------------------------------------

  int observations      = 0;
  int unknown_outputs   = 0;
  int exclusive_errors  = 0;
  int illegal_states    = 0;
  int rotation_errors   = 0;
  int code_errors       = 0;
  int dem_ok_errors     = 0;
  int dem_ok_judged     = 0;
  int whole_cycles      = 0;
  int cycle_count       = 0;
  int reports           = 0;
  int chopped_periods   = 0;
  int chopped_cycles    = 0;
  int phase_errors      = 0;
  int latency_errors    = 0;
  int phase_move_errors = 0;
  int phase_pin_errors  = 0;
  int phase_pin_judged  = 0;

  bit [7:0] allowed_codes = 8'h00;
  bit [7:0] seen_codes    = 8'h00;
  int       code7_periods = 0;

  // Set by the sequence: judge DEM_OK against the expectation, and judge
  // regular cycles for whole rotations once the rotation runs
  bit judge_dem_ok   = 1'b0;
  bit judge_rotation = 1'b0;

  // --------------------------------------------------------------------------
  // Last observation and cycle record
  // --------------------------------------------------------------------------

  int  observed_state    = STATE_RESET;
  int  observed_position = -1;
  int  observed_code     = -1;
  int  observed_phase    = 0;
  int  previous_state    = STATE_RESET;
  int  previous_phase    = 0;

  int  positions[MAX_PERIODS];
  int  states[MAX_PERIODS];
  int  phases[MAX_PERIODS];
  int  recorded          = 0;
  bit  record_regular    = 1'b0;

  int  last_class        = CLASS_IDLE;
  bit  last_regular      = 1'b0;
  int  first_whole       = -1;

  bit  expected_ok       = 1'b0;
  bit  expectation_valid = 1'b0;

  // Chopping phase: 0 straight (single unit on S1), 1 chopped (single unit
  // on S6). A whole cycle that begins at DEMCLK rising edge n must hold the
  // phase of CHOP as read at edge n - 2. CHOP reads low until the third
  // edge after RST_N rises, the first that the sequencer clocks out of reset.
  int  edge_count          = 0;
  int  edges_since_release = 0;
  bit  chop_read[HISTORY];
  int  cycle_first_edge    = 0;
  int  last_phase          = -1;
  int  judged_phase        = -1;
  int  phase_log[HISTORY];

  int  rise_cycle        = -1;
  int  rise_period       = -1;
  bit  previous_ok       = 1'b0;

  function automatic int one_hot_index(input logic [6:0] bits);
    int index = -1;
    for (int i = 0; i < 7; i++)
      if (bits[i]) index = (index < 0) ? i : 99;
    return index;
  endfunction

  task automatic report(input string message);
    if (reports < MAX_REPORTS)
      $display("  %0t cycle %0d period %0d: %s", $time, cycle_count, period_index, message);
    reports++;
  endtask

  // --------------------------------------------------------------------------
  // Cycle close and DEM_OK expectation
  // --------------------------------------------------------------------------

  // Idle cycles hold the pointer at position 0, interrupted ones hold a
  // reset or test period, and broken ones are any other.
  function automatic int cycle_class();
    int  count[7];
    bit  whole       = (recorded == 7 * rate);
    bit  moved       = 1'b0;
    bit  interrupted = 1'b0;
    for (int unit = 0; unit < 7; unit++) count[unit] = 0;
    for (int j = 0; j < recorded && j < MAX_PERIODS; j++) begin
      if (states[j] != STATE_NORMAL || positions[j] != j % 7) whole = 1'b0;
      if (states[j] == STATE_NORMAL && positions[j] > 0) moved = 1'b1;
      if (states[j] == STATE_NORMAL) count[positions[j]]++;
      else interrupted = 1'b1;
    end
    for (int unit = 0; unit < 7; unit++)
      if (count[unit] != rate) whole = 1'b0;
    if (whole) return CLASS_WHOLE;
    if (interrupted) return CLASS_INTERRUPTED;
    if (!moved) return CLASS_IDLE;
    return CLASS_BROKEN;
  endfunction

  always @(posedge DEMCLK) begin
    if (RST_N === 1'b1) edges_since_release++;
    else                edges_since_release = 0;
    chop_read[edge_count % HISTORY] = (edges_since_release >= 3) ? CHOP : 1'b0;
    edge_count++;
  end

  // A whole cycle holds one phase, the one that CHOP set two edges before
  // its first period.
  task automatic judge_phase();
    bit one_phase = 1'b1;
    bit expected  = chop_read[(cycle_first_edge - 2 + HISTORY) % HISTORY];
    last_phase = -1;
    for (int j = 1; j < recorded && j < MAX_PERIODS; j++)
      if (phases[j] != phases[0]) one_phase = 1'b0;
    if (!one_phase) begin
      phase_errors++;
      report($sformatf("whole cycle not in one phase: %0d %0d %0d %0d %0d %0d %0d ...", phases[0], phases[1],
                       phases[2], phases[3], phases[4], phases[5], phases[6]));
    end else if (phases[0] != int'(expected)) begin
      latency_errors++;
      report($sformatf("cycle in phase %0d, CHOP read two edges before it %b", phases[0], expected));
    end else begin
      last_phase = phases[0];
      if (last_phase == 1) chopped_cycles++;
    end
  endtask

  // A regular cycle routed by the pointer alone must be whole or idle.
  task automatic close_cycle();
    last_class   = cycle_class();
    last_regular = record_regular && recorded == 7 * rate;
    last_phase   = -1;
    if (last_class == CLASS_WHOLE && last_regular) begin
      whole_cycles++;
      if (first_whole < 0) first_whole = cycle_count;
      judge_phase();
    end
    if (judge_rotation && last_regular && last_class == CLASS_BROKEN) begin
      rotation_errors++;
      report($sformatf("cycle not whole: %0d %0d %0d %0d %0d %0d %0d ...", positions[0], positions[1],
                       positions[2], positions[3], positions[4], positions[5], positions[6]));
    end
    phase_log[cycle_count % HISTORY] = last_phase;
    cycle_count++;
    recorded       = 0;
    record_regular = 1'b1;
  endtask

  task automatic update_expectation();
    bit routed_first = states[0] == STATE_NORMAL && positions[0] == 0;
    expectation_valid = last_regular && record_regular;
    expected_ok       = last_regular && record_regular && last_class == CLASS_WHOLE && routed_first;
    judged_phase      = last_phase;
  endtask

  // A reset also spoils the cycle in progress, even before its period 1
  always @(negedge RST_N) begin
    expected_ok    = 1'b0;
    record_regular = 1'b0;
    #1;
    if (DEM_OK !== 1'b0) begin
      dem_ok_errors++;
      report("DEM_OK not cleared at once by reset");
    end
  end

  // --------------------------------------------------------------------------
  // Each period
  // --------------------------------------------------------------------------

  // Outputs known and each unit on exactly one path
  task automatic check_outputs();
    if ((^{PHASE, DEM_OK, MUXEN, ST, S6, S1}) === 1'bx) begin
      unknown_outputs++;
      report("unknown output");
    end
    if ((S1 | S6 | ST) != ALL_UNITS || (S1 & S6) != 0 || (S1 & ST) != 0 || (S6 & ST) != 0) begin
      exclusive_errors++;
      report($sformatf("not one of S1/S6/ST per unit: S1=%b S6=%b ST=%b", S1, S6, ST));
    end
  endtask

  // Reset, normal in either phase, test with its code, or illegal
  task automatic classify_routing();
    observed_position = -1;
    observed_code     = -1;
    if (!MUXEN && S1 == 0 && ST == 0 && S6 == ALL_UNITS) begin
      observed_state = STATE_RESET;
    end else if (!MUXEN && ST == 0 && one_hot_index(S1) >= 0 && one_hot_index(S1) < 7) begin
      observed_state    = STATE_NORMAL;
      observed_position = one_hot_index(S1);
      observed_phase    = 0;
    end else if (!MUXEN && ST == 0 && one_hot_index(S6) >= 0 && one_hot_index(S6) < 7) begin
      observed_state    = STATE_NORMAL;
      observed_position = one_hot_index(S6);
      observed_phase    = 1;
      chopped_periods++;
    end else if (MUXEN && S1 == 0 && ST == 0) begin
      observed_state = STATE_TEST;
      observed_code  = 7;
    end else if (MUXEN && S1 == 0 && one_hot_index(ST) >= 0 && one_hot_index(ST) < 7) begin
      observed_state = STATE_TEST;
      observed_code  = one_hot_index(ST);
    end else begin
      observed_state = STATE_ILLEGAL;
      illegal_states++;
      report($sformatf("illegal state: S1=%b ST=%b MUXEN=%b", S1, ST, MUXEN));
    end
  endtask

  task automatic check_test_code();
    if (observed_state != STATE_TEST) return;
    seen_codes[observed_code] = 1'b1;
    if (observed_code == 7) code7_periods++;
    if (!allowed_codes[observed_code]) begin
      code_errors++;
      report($sformatf("test code %0d not allowed (allowed %b)", observed_code, allowed_codes));
    end
  endtask

  // The phase moves only where a sample cycle may begin, at position 0
  task automatic check_phase_move();
    if (observed_state == STATE_NORMAL && previous_state == STATE_NORMAL &&
        observed_phase != previous_phase && observed_position != 0) begin
      phase_move_errors++;
      report($sformatf("phase changed at position %0d", observed_position));
    end
    previous_state = observed_state;
    if (observed_state == STATE_NORMAL) previous_phase = observed_phase;
  endtask

  task automatic record_period();
    if (period_index == 0) cycle_first_edge = edge_count - 1;
    if (recorded < MAX_PERIODS) begin
      positions[recorded] = observed_position;
      states[recorded]    = observed_state;
      phases[recorded]    = (observed_state == STATE_NORMAL) ? observed_phase : -1;
    end
    recorded++;
    if (!regular) record_regular = 1'b0;
  endtask

  task automatic check_dem_ok();
    if (DEM_OK === 1'b1 && previous_ok !== 1'b1 && rise_cycle < 0) begin
      rise_cycle  = cycle_count;
      rise_period = period_index;
    end
    previous_ok = DEM_OK;
    if (judge_dem_ok && expectation_valid) begin
      dem_ok_judged++;
      if (DEM_OK !== expected_ok) begin
        dem_ok_errors++;
        report($sformatf("DEM_OK %b, expected %b", DEM_OK, expected_ok));
      end
    end
  endtask

  // PHASE beside a DEM_OK that vouches for a cycle
  task automatic check_phase_pin();
    if (judge_dem_ok && expectation_valid && expected_ok) begin
      phase_pin_judged++;
      if (judged_phase < 0 || PHASE !== judged_phase[0]) begin
        phase_pin_errors++;
        report($sformatf("PHASE %b, the judged cycle's phase %0d", PHASE, judged_phase));
      end
    end
  endtask

  always @(posedge observe) begin
    observations++;
    if (period_index == 0) close_cycle();
    check_outputs();
    classify_routing();
    check_test_code();
    check_phase_move();
    record_period();
    if (period_index == 1) update_expectation();
    check_dem_ok();
    check_phase_pin();
  end

  // --------------------------------------------------------------------------
  // For the sequence
  // --------------------------------------------------------------------------

  task automatic allow_codes(input bit [7:0] codes);
    allowed_codes = codes;
    seen_codes    = 8'h00;
  endtask

  function automatic bit outputs_known();
    return (^{PHASE, DEM_OK, MUXEN, ST, S6, S1}) !== 1'bx;
  endfunction

  function automatic int phase_failures();
    return phase_errors + latency_errors + phase_move_errors + phase_pin_errors + dem_ok_errors + rotation_errors +
           exclusive_errors + illegal_states;
  endfunction

  // Restart the record of the first whole cycle and of the DEM_OK rise
  task automatic mark_event();
    first_whole = -1;
    rise_cycle  = -1;
    rise_period = -1;
  endtask

endmodule

// ============================================================================
// Bench
// ============================================================================

module logic_tb;

  localparam real TIME_LIMIT_NS = 100.0e6;

  logic       demclk;
  logic       sclk;
  logic       rst_n;
  logic       ksel;
  logic       chop;
  logic       test_en;
  logic [2:0] test_sel;
  logic       observe;
  logic [4:0] period_index;
  logic [4:0] cycle_length;
  logic [1:0] rate;
  logic       regular;

  logic [6:0] s1;
  logic [6:0] s6;
  logic [6:0] st;
  logic       muxen;
  logic       dem_ok;
  logic       phase;

  logic_tb_stimulus stimulus (
    .DEMCLK       (demclk),
    .SCLK         (sclk),
    .RST_N        (rst_n),
    .KSEL         (ksel),
    .CHOP         (chop),
    .TEST_EN      (test_en),
    .TEST_SEL     (test_sel),
    .observe      (observe),
    .period_index (period_index),
    .cycle_length (cycle_length),
    .rate         (rate),
    .regular      (regular)
  );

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
    .PHASE    (phase)
  );

  // --------------------------------------------------------------------------
  // Real-number model on the same stimulus
  // --------------------------------------------------------------------------

  wire dem_ok_model;
  wire phase_model;
  real current_vbe1;
  real current_vbe2;
  real current_atest;
  real node_vbe1;
  real node_vbe2;

  sopra_ratio_model model (
    .EN       (rst_n),
    .SCLK     (sclk),
    .DEMCLK   (demclk),
    .KSEL     (ksel),
    .CHOP     (chop),
    .TEST_EN  (test_en),
    .TEST_SEL (test_sel),
    .DEM_OK   (dem_ok_model),
    .PHASE    (phase_model),
    .I_VBE1   (current_vbe1),
    .I_VBE2   (current_vbe2),
    .I_ATEST  (current_atest),
    .VBE1     (node_vbe1),
    .VBE2     (node_vbe2)
  );

  // Units 1% apart, so that a current names the units that carry it
  initial begin
    #0.1;
    for (int unit = 0; unit < 7; unit++) begin
      model.unit_current_vbe1[unit] = 0.4e-6 * (1.0 + 0.01 * unit);
      model.unit_current_vbe2[unit] = 0.4e-6 * (1.0 + 0.01 * unit);
      model.unit_current_test[unit] = 0.4e-6 * (1.0 + 0.01 * unit);
    end
  end

  // In every period the model's routing, DEM_OK and PHASE must be the
  // sequencer's, and its bus currents the sums of the units routed to each
  // bus, so that a chopped period puts six units on I_VBE1 and one on
  // I_VBE2. Every unit on exactly one path means that the three currents add
  // up to all seven units. The 100 pA tolerance holds the output-resistance
  // term while the model's nodes charge, and is far below the 4 nA between
  // units.
  int model_errors          = 0;
  int model_observations    = 0;
  int model_chopped_periods = 0;

  function automatic real routed(input logic [6:0] select);
    real total = 0.0;
    for (int unit = 0; unit < 7; unit++)
      if (select[unit] === 1'b1) total += 0.4e-6 * (1.0 + 0.01 * unit);
    return total;
  endfunction

  always @(posedge observe) begin
    bit wrong;
    model_observations++;
    wrong = {model.s1, model.s6, model.st, model.muxen, dem_ok_model, phase_model} !==
            {s1, s6, st, muxen, dem_ok, phase};
    if (rst_n === 1'b1 && !muxen && $countones(s6) == 1 && $countones(s1) == 6) begin
      model_chopped_periods++;
      wrong |= $abs(current_vbe1 - routed(~s6)) > 1e-10;
      wrong |= $abs(current_vbe2 - routed(s6)) > 1e-10;
    end
    if (rst_n === 1'b1) begin
      wrong |= $abs(current_vbe1 - routed(s1)) > 1e-10;
      wrong |= $abs(current_vbe2 - routed(s6)) > 1e-10;
      wrong |= $abs(current_atest - (muxen === 1'b1 ? routed(st) : 0.0)) > 1e-10;
      wrong |= $abs(current_vbe1 + current_vbe2 + current_atest - routed(7'h7f)) > 1e-10;
    end
    if (wrong) begin
      if (model_errors < 10)
        $display({"  %0t model: routing %b %b %b %b, DEM_OK %b, PHASE %b, currents %.4e %.4e %.4e; ",
                  "sequencer %b %b %b %b, DEM_OK %b, PHASE %b"}, $time, model.s1, model.s6, model.st, model.muxen,
                 dem_ok_model, phase_model, current_vbe1, current_vbe2, current_atest, s1, s6, st, muxen, dem_ok, phase);
      model_errors++;
    end
  end

  logic_tb_checks checks (
    .observe      (observe),
    .period_index (period_index),
    .rate         (rate),
    .regular      (regular),
    .DEMCLK       (demclk),
    .RST_N        (rst_n),
    .CHOP         (chop),
    .S1           (s1),
    .S6           (s6),
    .ST           (st),
    .MUXEN        (muxen),
    .DEM_OK       (dem_ok),
    .PHASE        (phase)
  );

  // --------------------------------------------------------------------------
  // Check count
  // --------------------------------------------------------------------------

  int passed   = 0;
  int failed   = 0;
  bit finished = 1'b0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL  %s  (at %0t)", name, $time);
    end
  endtask

  task automatic print_figures();
    $display("checks = %0d", passed + failed);
    $display("whole_cycles = %0d", checks.whole_cycles);
    $display("chopped_cycles = %0d", checks.chopped_cycles);
    $display("dem_ok_judged = %0d", checks.dem_ok_judged);
    $display("observed_periods = %0d", checks.observations);
    $display("model_periods = %0d", model_observations);
    $display("failures = %0d", failed);
  endtask

  // A bench that stops before its end counts that as a failure.
  initial begin
    #(TIME_LIMIT_NS);
    if (!finished) begin
      failed++;
      $display("FAIL  bench stopped at its time limit before the end");
      print_figures();
      $finish;
    end
  end

  // --------------------------------------------------------------------------
  // Scenario helpers
  // --------------------------------------------------------------------------

  int k;

  function automatic int cycle_periods();
    return 7 * k;
  endfunction

  function automatic string mode();
    if (chop) return $sformatf("k=%0d CHOP high", k);
    return $sformatf("k=%0d", k);
  endfunction

  // Cycles whole and DEM_OK high at every period, in steady rotation
  task automatic steady_rotation(input int cycles, input string name);
    int whole_before  = checks.whole_cycles;
    int errors_before = checks.rotation_errors;
    int low_periods   = 0;
    repeat (cycles * cycle_periods()) begin
      stimulus.dem_period();
      if (dem_ok !== 1'b1) low_periods++;
    end
    check(checks.whole_cycles == whole_before + cycles && checks.rotation_errors == errors_before,
          $sformatf("%s %s: %0d sample cycles of k whole rotations, each unit single exactly k times", mode(), name,
                    cycles));
    check(low_periods == 0, $sformatf("%s %s: DEM_OK high through %0d sample cycles of 7k periods", mode(), name,
                                      cycles));
  endtask

  // After an event in period 'event_period' of the current cycle, the next
  // cycle must be whole, or the one after it for an event in the last three
  // periods. DEM_OK must first rise at period 1 of the cycle after the first
  // whole one.
  task automatic expect_first_whole(input int event_period, input string name);
    int event_cycle = checks.cycle_count;
    int allowed     = (event_period >= cycle_periods() - 3) ? 2 : 1;
    repeat (4) stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(checks.first_whole > event_cycle && checks.first_whole <= event_cycle + allowed,
          $sformatf("%s: first whole cycle %0d after the event's", name, checks.first_whole - event_cycle));
    check(checks.rise_cycle == checks.first_whole + 1 && checks.rise_period == 1,
          $sformatf("%s: DEM_OK first rises at period 1 after the first whole cycle", name));
  endtask

  // --------------------------------------------------------------------------
  // Reset and test exit at every phase
  // --------------------------------------------------------------------------

  // CHOP starts at either level and changes near the event, from just
  // after the event period's DEMCLK edge to 2.6 periods after it.
  real chop_delays[4] = '{0.1, 0.5, 1.3, 2.6};

  task automatic reset_sweep();
    real   phases[2] = '{0.2, 0.8};
    bit    level;
    real   delay;
    string name;
    for (int period = 0; period < cycle_periods(); period++)
      for (int i = 0; i < 2; i++) begin
        level = (period + i) % 2;
        delay = chop_delays[(period + 3 * i) % 4];
        set_chop(level);
        stimulus.assert_reset();
        check(dem_ok === 1'b0 && phase === 1'b0 && s6 == 7'h7f && s1 == 0 && st == 0 && !muxen,
              $sformatf("%s reset holds S6 on all units, DEM_OK and PHASE low", mode()));
        stimulus.run_to_cycle_end();
        checks.mark_event();
        name = $sformatf("k=%0d reset released in period %0d at phase %.1f, CHOP %b to %b at %.1f", k, period,
                         phases[i], level, !level, delay);
        chop_event_check(name, 1'b1, period, phases[i], !level, delay);
      end
  endtask

  task automatic test_exit_sweep();
    real   phases[2] = '{0.2, 0.8};
    bit    level;
    real   delay;
    string name;
    for (int period = 0; period < cycle_periods(); period++)
      for (int i = 0; i < 2; i++) begin
        level = (period + i + 1) % 2;
        delay = chop_delays[(period + 3 * i + 1) % 4];
        checks.allow_codes(8'hff);
        stimulus.TEST_SEL = 3'((period + i) % 8);
        set_chop(level);
        stimulus.run_periods(3);
        stimulus.set_test_enable_at(1'b1, (period + 3) % cycle_periods(), 0.5);
        repeat (2) stimulus.run_to_cycle_end();
        stimulus.run_periods(2);
        check(dem_ok === 1'b0 && muxen, $sformatf("%s DEM_OK low after a sample cycle in test mode", mode()));
        checks.mark_event();
        name = $sformatf("k=%0d TEST_EN falls in period %0d at phase %.1f, CHOP %b to %b at %.1f", k, period,
                         phases[i], level, !level, delay);
        chop_event_check(name, 1'b0, period, phases[i], !level, delay);
      end
    checks.allow_codes(8'h00);
    set_chop(1'b0);
    stimulus.run_to_cycle_end();
  endtask

  // Releases reset or clears TEST_EN in 'period' at 'phase', changes CHOP to
  // 'level' 'delay' periods after that period's DEMCLK edge, and judges the
  // first whole cycle. The cycles after it must be whole and in one phase
  // each, the last in the new phase, with PHASE beside DEM_OK.
  task automatic chop_event_check(input string name, input bit reset, input int period, input real phase,
                                  input bit level, input real delay);
    int failures_before = checks.phase_failures();
    int judged_before   = checks.phase_pin_judged;
    stimulus.set_chop_at(level, period, delay);
    if (reset) stimulus.release_reset_at(period, phase);
    else       stimulus.set_test_enable_at(1'b0, period, phase);
    expect_first_whole(period, name);
    stimulus.run_to_cycle_end();
    stimulus.dem_period();
    check(checks.phase_failures() == failures_before && checks.last_phase == int'(level) &&
          checks.phase_pin_judged > judged_before,
          $sformatf("%s: every whole cycle in one phase, the last in the new one, PHASE right", name));
  endtask

  // --------------------------------------------------------------------------
  // Chopping phase
  // --------------------------------------------------------------------------

  // CHOP moves half a period after the next DEMCLK edge, clear of it
  task automatic set_chop(input bit level);
    stimulus.set_chop_at(level, stimulus.period_index, 0.5);
  endtask

  // CHOP changed in every period of the sample cycle, just after the
  // period's DEMCLK edge, in its middle and just before the next edge. Each
  // change is given as the number of sample edges from it to the start of
  // the first cycle in the new phase, which must be the next edge for a
  // change more than two DEM periods before it and the one after otherwise.
  // DEM_OK must stay high and PHASE must follow one cycle behind.
  task automatic chop_sweep();
    real   offsets[3] = '{0.001, 0.5, 0.999};
    int    latency;
    int    expected;
    int    low_periods;
    int    failures_before;
    int    judged_before;
    int    change_cycle;
    bit    level;
    bit    row_ok;
    string row;

    for (int i = 0; i < 3; i++) begin
      row    = "";
      row_ok = 1'b1;
      for (int period = 0; period < cycle_periods(); period++) begin
        stimulus.run_to_cycle_end();
        failures_before = checks.phase_failures();
        judged_before   = checks.phase_pin_judged;
        low_periods     = 0;
        level           = !chop;
        change_cycle    = checks.cycle_count + 1;
        stimulus.set_chop_at(level, period, offsets[i]);
        repeat (4 * cycle_periods() + 1) begin
          stimulus.dem_period();
          if (dem_ok !== 1'b1) low_periods++;
        end
        latency = -1;
        for (int cycle = change_cycle + 3; cycle > change_cycle; cycle--)
          if (checks.phase_log[cycle % 64] == int'(level)) latency = cycle - change_cycle;
        expected = (period <= cycle_periods() - 3) ? 1 : 2;
        row      = {row, $sformatf(" %0d", latency)};
        if (latency != expected || low_periods != 0 || checks.phase_failures() != failures_before ||
            checks.phase_pin_judged < judged_before + 3 * cycle_periods())
          row_ok = 1'b0;
      end
      check(row_ok, $sformatf({"k=%0d CHOP changed %.3f of a period after each DEMCLK edge acts at the next ",
                               "sample edge, or the one after within two periods of it; DEM_OK high, PHASE right ",
                               "(sample edges by period:%s)"}, k, offsets[i], row));
    end
  endtask

  // CHOP toggled once in every cycle, then in every period
  task automatic chop_toggling();
    int low_periods     = 0;
    int alternations    = 0;
    int failures_before = checks.phase_failures();
    int last            = checks.last_phase;

    repeat (8) begin
      stimulus.set_chop_at(!chop, 4, 0.3);
      stimulus.run_to_cycle_end();
      stimulus.dem_period();
      if (dem_ok !== 1'b1) low_periods++;
      if (checks.last_phase >= 0 && last >= 0 && checks.last_phase != last) alternations++;
      last = checks.last_phase;
      repeat (cycle_periods() - 1) begin
        stimulus.dem_period();
        if (dem_ok !== 1'b1) low_periods++;
      end
    end
    check(low_periods == 0 && alternations >= 7 && checks.phase_failures() == failures_before,
          $sformatf("k=%0d CHOP toggled every cycle: phases alternate, DEM_OK high, PHASE right", k));

    low_periods     = 0;
    failures_before = checks.phase_failures();
    repeat (4 * cycle_periods()) begin
      stimulus.toggle_chop();
      stimulus.dem_period();
      if (dem_ok !== 1'b1) low_periods++;
    end
    check(low_periods == 0 && checks.phase_failures() == failures_before,
          $sformatf("k=%0d CHOP toggled every period: each cycle whole in the phase read two edges before it", k));
    set_chop(1'b0);
    repeat (2) stimulus.run_to_cycle_end();
  endtask

  // --------------------------------------------------------------------------
  // Test codes
  // --------------------------------------------------------------------------

  task automatic step_code(input logic [2:0] from_code, input logic [2:0] to_code, input string name);
    int errors_before = checks.code_errors;
    checks.allow_codes((8'h01 << from_code) | (8'h01 << to_code));
    fork
      stimulus.step_select(to_code);
    join_none
    stimulus.run_periods(8);
    check(checks.code_errors == errors_before && checks.seen_codes[to_code] && checks.observed_code == to_code,
          name);
  endtask

  task automatic test_codes();
    int         code7_before;
    int         errors_before;
    bit         code7_routing = 1'b1;
    bit         test_routing;
    logic [2:0] codes[2] = '{3'd7, 3'd5};
    logic [6:0] select;

    checks.allow_codes(8'h01 << 3);
    stimulus.TEST_SEL = 3'd3;
    stimulus.run_periods(3);
    stimulus.set_test_enable_at(1'b1, 2, 0.3);
    stimulus.run_periods(4);
    check(checks.observed_state == 2 && checks.observed_code == 3 && muxen,
          $sformatf("%s test mode routes code 3 to ST with MUXEN", mode()));

    repeat (6) begin
      step_code(3'd3, 3'd4, $sformatf("%s TEST_SEL 3 to 4 at random phase, only 3 and 4 on ST", mode()));
      step_code(3'd4, 3'd0, $sformatf("%s TEST_SEL 4 to 0", mode()));
      step_code(3'd0, 3'd7, $sformatf("%s TEST_SEL 0 to 7 at random phase, only 0 and 7", mode()));
      step_code(3'd7, 3'd3, $sformatf("%s TEST_SEL 7 to 3 at random phase, only 7 and 3", mode()));
      step_code(3'd3, 3'd6, $sformatf("%s TEST_SEL 3 to 6", mode()));
      step_code(3'd6, 3'd7, $sformatf("%s TEST_SEL 6 to 7 at random phase, only 6 and 7", mode()));
      step_code(3'd7, 3'd3, $sformatf("%s TEST_SEL 7 to 3", mode()));
    end

    // Code 7 held
    step_code(3'd3, 3'd7, $sformatf("%s TEST_SEL 3 to 7", mode()));
    checks.allow_codes(8'h80);
    code7_before  = checks.code7_periods;
    errors_before = checks.code_errors;
    repeat (20) begin
      stimulus.dem_period();
      if (!(s6 == 7'h7f && st == 0 && s1 == 0 && muxen)) code7_routing = 1'b0;
    end
    check(checks.code7_periods == code7_before + 20 && code7_routing && checks.code_errors == errors_before,
          $sformatf("%s code 7 holds S6 on all units, ST clear and MUXEN set for 20 DEM periods", mode()));
    check(dem_ok === 1'b0, $sformatf("%s DEM_OK low in test mode", mode()));

    // CHOP toggled in every period, with code 7 and code 5
    foreach (codes[i]) begin
      if (codes[i] != 3'd7) step_code(3'd7, codes[i], $sformatf("%s TEST_SEL 7 to %0d", mode(), codes[i]));
      checks.allow_codes(8'h01 << codes[i]);
      select        = (codes[i] == 3'd7) ? 7'h00 : 7'h01 << codes[i];
      errors_before = checks.code_errors;
      test_routing  = 1'b1;
      repeat (3 * cycle_periods()) begin
        stimulus.toggle_chop();
        stimulus.dem_period();
        if (!(s1 == 0 && st == select && s6 == ~select && muxen)) test_routing = 1'b0;
      end
      check(test_routing && checks.code_errors == errors_before,
            $sformatf("k=%0d test code %0d routing unchanged while CHOP toggles in every period", k, codes[i]));
    end
    set_chop(1'b0);

    // An exit in the last four periods waits a cycle more
    stimulus.set_test_enable_at(1'b0, 4, 0.6);
    repeat (4) stimulus.run_to_cycle_end();
    checks.allow_codes(8'h00);
  endtask

  // --------------------------------------------------------------------------
  // DEM_OK on a wrong DEMCLK rate
  // --------------------------------------------------------------------------

  // DEM_OK judges the cycle of 7k +- 1 periods at period 1 of the next
  // cycle, and stays low while the rate is off.
  task automatic wrong_rate(input int offset);
    int    high_periods = 0;
    bit    high_first;
    string sign = offset > 0 ? "+" : "-";

    checks.judge_dem_ok   = 1'b0;
    checks.judge_rotation = 1'b0;
    stimulus.run_to_cycle_end();
    stimulus.set_cycle_length(cycle_periods() + offset);
    stimulus.run_to_cycle_end();
    stimulus.dem_period();
    high_first = dem_ok === 1'b1;
    repeat (6 * (cycle_periods() + offset) - 1) begin
      stimulus.dem_period();
      if (dem_ok !== 1'b0) high_periods++;
    end
    check(high_first && high_periods == 0,
          $sformatf("%s DEM_OK low from period 1 after a sample cycle of 7k%s1 DEM periods", mode(), sign));
    stimulus.run_to_cycle_end();
    stimulus.set_cycle_length(cycle_periods());
    repeat (4) stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(dem_ok === 1'b1, $sformatf("%s DEM_OK back high after 7k%s1 periods", mode(), sign));
    checks.judge_dem_ok   = 1'b1;
    checks.judge_rotation = 1'b1;
  endtask

  // KSEL set for the other k, with DEMCLK at 7k periods per sample cycle.
  // The rotation stays whole, and DEM_OK must be low from the first count
  // after KSEL has passed its synchroniser.
  task automatic wrong_ksel();
    int high_periods = 0;
    int errors_before = checks.rotation_errors;
    int whole_before  = checks.whole_cycles;

    checks.judge_dem_ok = 1'b0;
    stimulus.run_to_cycle_end();
    stimulus.set_ksel(k == 1);
    stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    repeat (3 * cycle_periods()) begin
      stimulus.dem_period();
      if (dem_ok !== 1'b0) high_periods++;
    end
    check(high_periods == 0 && checks.rotation_errors == errors_before && checks.whole_cycles > whole_before,
          $sformatf("%s KSEL set for k=%0d: rotations whole, DEM_OK low", mode(), 3 - k));
    stimulus.set_ksel(k == 2);
    repeat (2) stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(dem_ok === 1'b1, $sformatf("%s DEM_OK back high with KSEL restored", mode()));
    checks.judge_dem_ok = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Stopped clocks
  // --------------------------------------------------------------------------

  // SCLK stopped low after its fall, or high after its rise. DEM_OK must
  // stay high through period 1 of the cycle that misses its sample edge
  // and be low from period 2 on, and the pointer must run free.
  task automatic stopped_sclk(input bit high);
    bit high_at_first = 1'b1;
    int high_after    = 0;
    int free_errors   = 0;
    int last;
    string level = high ? "high" : "low";

    checks.judge_dem_ok   = 1'b0;
    checks.judge_rotation = 1'b0;
    stimulus.run_to_cycle_end();
    if (high) stimulus.sclk_fall_enable = 1'b0;
    else      stimulus.run_periods(cycle_periods() / 2 + 1);
    if (!high) stimulus.sclk_rise_enable = 1'b0;
    stimulus.run_to_cycle_end();

    stimulus.dem_period();
    if (dem_ok !== 1'b1) high_at_first = 1'b0;
    stimulus.dem_period();
    if (dem_ok !== 1'b1) high_at_first = 1'b0;
    last = checks.observed_position;
    repeat (3 * cycle_periods()) begin
      stimulus.dem_period();
      if (dem_ok !== 1'b0) high_after++;
      if (checks.observed_state != 1 || checks.observed_position != (last + 1) % 7) free_errors++;
      last = checks.observed_position;
    end
    check(high_at_first && high_after == 0,
          $sformatf("%s SCLK stopped %s: DEM_OK high to period 1, low from period 2 of the missed cycle", mode(),
                    level));
    check(free_errors == 0, $sformatf("%s SCLK stopped %s: the pointer runs free", mode(), level));

    stimulus.sclk_rise_enable = 1'b1;
    stimulus.sclk_fall_enable = 1'b1;
    repeat (4) stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(dem_ok === 1'b1, $sformatf("%s DEM_OK back high after SCLK stopped %s", mode(), level));
    checks.judge_dem_ok   = 1'b1;
    checks.judge_rotation = 1'b1;
  endtask

  // DEMCLK stopped in period 'period' for three sample cycles. DEM_OK must
  // fall at the second SCLK rising edge when DEMCLK missed the sample edge
  // of its own cycle (stopped in period 0), else at the third. The outputs
  // must hold with one unit on VBE1.
  task automatic stopped_demclk(input bit high, input int period);
    logic [21:0] frozen;
    bit    held       = 1'b1;
    bit    high_first = 1'b1;
    int    high_after = 0;
    int    fall_cycle;
    int    stop_cycle;
    string level = high ? "high" : "low";

    checks.judge_dem_ok   = 1'b0;
    checks.judge_rotation = 1'b0;
    stimulus.run_to_cycle_end();
    stimulus.run_to_period(period);
    stimulus.stop_demclk(high);
    stimulus.dem_period();
    stop_cycle = checks.cycle_count;
    fall_cycle = stop_cycle + ((period == 0) ? 2 : 3);
    frozen     = {muxen, st, s6, s1};

    repeat (3 * cycle_periods()) begin
      stimulus.dem_period();
      if ({muxen, st, s6, s1} !== frozen) held = 1'b0;
      if (checks.cycle_count < fall_cycle && dem_ok !== 1'b1) high_first = 1'b0;
      if (checks.cycle_count >= fall_cycle && dem_ok !== 1'b0) high_after++;
    end
    check(held && s1 != 0 && (s1 | s6) == 7'h7f,
          $sformatf("%s DEMCLK stopped %s in period %0d: outputs frozen with the 1:6 split", mode(), level, period));
    check(high_first && high_after == 0,
          $sformatf("%s DEMCLK stopped %s in period %0d: DEM_OK falls at SCLK rising edge %0d", mode(), level,
                    period, fall_cycle - stop_cycle));

    stimulus.restart_demclk();
    repeat (4) stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(dem_ok === 1'b1, $sformatf("%s DEM_OK back high after DEMCLK stopped %s", mode(), level));
    checks.judge_dem_ok   = 1'b1;
    checks.judge_rotation = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Pointer upset
  // --------------------------------------------------------------------------

  // An illegal pointer is forced in the sequencer itself. The cycle that
  // holds the recovery must give DEM_OK low.
  task automatic pointer_upset();
    int low_periods = 0;
    stimulus.run_to_cycle_end();
    stimulus.run_periods(3);
    checks.judge_rotation = 1'b0;
    fork
      #(stimulus.period_ns * 0.6) begin
        dut.pointer             = 3'd7;
        model.sequencer.pointer = 3'd7;
      end
    join_none
    stimulus.run_periods(2);
    check(checks.observed_state == 1 && checks.observed_position == 0,
          $sformatf("%s illegal pointer returns to position 0 in one period", mode()));
    stimulus.run_to_cycle_end();
    stimulus.run_periods(1);
    repeat (cycle_periods() - 1) begin
      stimulus.dem_period();
      if (dem_ok !== 1'b0) low_periods++;
    end
    check(low_periods == 0 && dem_ok === 1'b0, $sformatf("%s DEM_OK low after the cycle of a recovery", mode()));
    repeat (2) stimulus.run_to_cycle_end();
    checks.judge_rotation = 1'b1;
  endtask

  // A legal pointer moved on by two places keeps every period routed, but
  // leaves the pointer away from position 0 at the sample edge.
  task automatic pointer_skip();
    stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    checks.judge_rotation = 1'b0;
    fork
      #(stimulus.period_ns * 0.6) begin
        dut.pointer             = dut.pointer + 3'd2;
        model.sequencer.pointer = model.sequencer.pointer + 3'd2;
      end
    join_none
    stimulus.run_to_cycle_end();
    stimulus.run_periods(2);
    check(dem_ok === 1'b0, $sformatf("%s DEM_OK low after a cycle in which the pointer skipped", mode()));
    repeat (3) stimulus.run_to_cycle_end();
    checks.judge_rotation = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    #1;
    stimulus.RST_N = 1'b0;
    #1;
    check(checks.outputs_known() && s6 == 7'h7f && dem_ok === 1'b0 && phase === 1'b0,
          "outputs known from reset at start-up");

    for (int value = 1; value <= 2; value++) begin
      int stop_periods[4];
      k = value;
      stop_periods = '{0, 1, cycle_periods() / 2, cycle_periods() - 1};
      stimulus.set_k(value);
      checks.judge_rotation = 1'b0;
      checks.judge_dem_ok   = 1'b0;
      stimulus.assert_reset();
      stimulus.run_to_cycle_end();
      checks.mark_event();
      stimulus.release_reset_at(1, 0.4);
      expect_first_whole(1, $sformatf("%s start-up", mode()));
      checks.judge_rotation = 1'b1;
      checks.judge_dem_ok   = 1'b1;

      steady_rotation(4, "start");
      reset_sweep();
      steady_rotation(2, "after reset sweep");
      test_exit_sweep();
      steady_rotation(2, "after test exit sweep");
      test_codes();
      steady_rotation(2, "after test codes");
      chop_sweep();
      chop_toggling();
      steady_rotation(2, "after CHOP changes");

      // Clock faults and pointer upsets in either phase
      for (int level = 0; level <= 1; level++) begin
        set_chop(level);
        repeat (2) stimulus.run_to_cycle_end();
        wrong_rate(+1);
        wrong_rate(-1);
        wrong_ksel();
        steady_rotation(2, "after wrong rates");
        stopped_sclk(1'b0);
        stopped_sclk(1'b1);
        steady_rotation(2, "after SCLK stops");
        foreach (stop_periods[i]) begin
          stopped_demclk(1'b1, stop_periods[i]);
          stopped_demclk(1'b0, stop_periods[i]);
        end
        steady_rotation(2, "after DEMCLK stops");
        pointer_upset();
        pointer_skip();
        steady_rotation(2, "after pointer upsets");
      end
      set_chop(1'b0);
      repeat (2) stimulus.run_to_cycle_end();
    end

    check(checks.unknown_outputs == 0, "no unknown output after reset");
    check(checks.exclusive_errors == 0 && checks.observations > 0 && checks.chopped_periods > 0,
          $sformatf("exactly one of S1, S6 and ST per unit in every period (%0d periods, %0d chopped)",
                    checks.observations, checks.chopped_periods));
    check(checks.illegal_states == 0, "every period shows a reset, normal or test state");
    check(checks.rotation_errors == 0, "every judged cycle routed by the pointer alone is whole or idle");
    check(checks.code_errors == 0, "only the old and new test codes on ST");
    check(checks.phase_errors == 0 && checks.chopped_cycles > 0,
          $sformatf("every whole cycle in one phase (%0d chopped)", checks.chopped_cycles));
    check(checks.latency_errors == 0, "every whole cycle in the phase of CHOP read two DEMCLK edges before it");
    check(checks.phase_move_errors == 0, "the phase changes only at position 0");
    check(checks.phase_pin_errors == 0 && checks.phase_pin_judged > 0,
          $sformatf("PHASE gives the judged cycle's phase wherever DEM_OK is expected high (%0d periods)",
                    checks.phase_pin_judged));
    check(model_errors == 0 && model_observations > 0 && model_chopped_periods > 0,
          $sformatf({"model routing, DEM_OK, PHASE and bus currents as the sequencer's in every period ",
                     "(%0d periods, %0d chopped)"}, model_observations, model_chopped_periods));
    check(checks.dem_ok_errors == 0 && checks.dem_ok_judged > 0,
          $sformatf("DEM_OK as expected in every judged period (%0d judged)", checks.dem_ok_judged));

    finished = 1'b1;
    print_figures();
    $finish;
  end

endmodule
