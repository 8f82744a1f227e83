// ----------------------------------------------------------------------------
// modulator_tb.sv
// Incremental modulator on the model, DEM schemes and chopping
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module modulator_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam int  CYCLES        = 192;
  localparam int  UNITS         = 7;
  localparam real ALPHA         = 14.0;
  localparam real SAMPLE_PERIOD = 30517.578125;
  localparam real KELVIN        = 273.15;
  localparam real REFERENCE     = 27.0;

  // Textbook silicon values for the saturation current's temperature law.
  // The noise is judged against matched units under the same law, so the
  // kit's own values would move both alike.
  localparam real BANDGAP  = 1.17;
  localparam real XTI      = 3.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;

  localparam int SCHEMES             = 5;
  localparam int SCHEME_MATCHED      = 0;
  localparam int SCHEME_DEM_K1       = 1;
  localparam int SCHEME_DEM_K2       = 2;
  localparam int SCHEME_OFF          = 3;
  localparam int SCHEME_CONVENTIONAL = 4;

  int  conversions;
  real mismatch;
  int  seed;
  int  pair_devices;
  real area_sigma;
  real area_error [2];

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  logic       en;
  logic       sclk;
  logic       demclk;
  logic       ksel;
  logic       chop;
  logic       test_en;
  logic [2:0] test_sel;
  wire        dem_ok;
  wire        phase;
  real        i_vbe1;
  real        i_vbe2;
  real        i_atest;
  real        vbe1;
  real        vbe2;

  sopra_ratio_model model (
    .EN       (en),
    .SCLK     (sclk),
    .DEMCLK   (demclk),
    .KSEL     (ksel),
    .CHOP     (chop),
    .TEST_EN  (test_en),
    .TEST_SEL (test_sel),
    .DEM_OK   (dem_ok),
    .PHASE    (phase),
    .I_VBE1   (i_vbe1),
    .I_VBE2   (i_vbe2),
    .I_ATEST  (i_atest),
    .VBE1     (vbe1),
    .VBE2     (vbe2)
  );

  // Block-run figures at 27 C, kept before any change
  real nominal_current_vbe1 [UNITS];
  real nominal_current_vbe2 [UNITS];
  real nominal_current_test [UNITS];
  real nominal_saturation_vbe1;
  real nominal_saturation_vbe2;
  real unit_error [UNITS];

  task automatic keep_nominal();
    for (int unit = 0; unit < UNITS; unit++) begin
      nominal_current_vbe1[unit] = model.unit_current_vbe1[unit];
      nominal_current_vbe2[unit] = model.unit_current_vbe2[unit];
      nominal_current_test[unit] = model.unit_current_test[unit];
    end
    nominal_saturation_vbe1 = model.saturation_current_vbe1;
    nominal_saturation_vbe2 = model.saturation_current_vbe2;
  endtask

  function automatic real saturation_at(input real nominal, input real celsius);
    real ratio;
    ratio = (celsius + KELVIN) / (REFERENCE + KELVIN);
    return nominal * ratio ** XTI
           * $exp(BANDGAP * CHARGE / BOLTZMANN * (1.0 / (REFERENCE + KELVIN) - 1.0 / (celsius + KELVIN)));
  endfunction

  function automatic real diode_voltage(input real current, input real saturation,
                                        input real ideality, input real celsius);
    return ideality * BOLTZMANN * (celsius + KELVIN) / CHARGE * $ln(current / saturation);
  endfunction

  // The bias is PTAT, so each unit current scales with absolute temperature.
  // The bus reference voltages follow the pair, so that the output
  // resistance term stays a small correction at every temperature.
  task automatic configure(input real celsius, input bit matched);
    real scale;
    real total_vbe1;
    real total_vbe2;
    scale = (celsius + KELVIN) / (REFERENCE + KELVIN);
    for (int unit = 0; unit < UNITS; unit++) begin
      model.unit_current_vbe1[unit] = scale * (matched ? 1.0 : 1.0 + unit_error[unit]) * nominal_current_vbe1[unit];
      model.unit_current_vbe2[unit] = scale * (matched ? 1.0 : 1.0 + unit_error[unit]) * nominal_current_vbe2[unit];
      model.unit_current_test[unit] = scale * (matched ? 1.0 : 1.0 + unit_error[unit]) * nominal_current_test[unit];
    end
    model.temperature             = celsius;
    model.saturation_current_vbe1 = saturation_at(nominal_saturation_vbe1, celsius);
    model.saturation_current_vbe2 = saturation_at(nominal_saturation_vbe2, celsius);
    total_vbe1 = model.unit_current_vbe1[0];
    total_vbe2 = 0.0;
    for (int unit = 1; unit < UNITS; unit++)
      total_vbe2 += model.unit_current_vbe2[unit];
    model.reference_voltage_vbe1 = diode_voltage(total_vbe1, model.saturation_current_vbe1,
                                                 model.ideality_vbe1, celsius);
    model.reference_voltage_vbe2 = diode_voltage(total_vbe2, model.saturation_current_vbe2,
                                                 model.ideality_vbe2, celsius);
  endtask

  // --------------------------------------------------------------------------
  // One model run
  // --------------------------------------------------------------------------

  // Node voltages at the end of each DEM period of a judged sample cycle, by
  // position (the single unit). DVBE is the six units' side less the single
  // unit's, and VBE the single unit's side.
  real position_dvbe [2][UNITS];
  real position_vbe  [2][UNITS];

  // The same for every sample cycle of a run, counted from the first sample
  // edge, with the phase and DEM_OK that the model reports for it
  localparam int RUN_CYCLES = 5;
  real sample_dvbe    [RUN_CYCLES][2][UNITS];
  real sample_vbe     [RUN_CYCLES][2][UNITS];
  int  sample_count   [RUN_CYCLES][UNITS];
  int  chopped_count  [RUN_CYCLES];
  bit  reported_phase [RUN_CYCLES];
  bit  reported_ok    [RUN_CYCLES];

  // The run starts with EN low and the nodes at the diode voltages, releases
  // EN and runs three sample cycles after the first sample edge, or five
  // when CHOP is toggled. CHOP moves with the falling SCLK edge in the third
  // cycle, so the sequencer's own latency decides where the phase changes.
  task automatic run_model(input int k, input bit toggle);
    real dem_period;
    real settle;
    real start;
    real offset;
    int  cycles;
    int  periods;
    int  cycle;
    int  unit;
    int  pass;

    dem_period = SAMPLE_PERIOD / (7 * k);
    cycles     = toggle ? 5 : 3;
    ksel       = (k == 2);
    chop       = 1'b0;
    en         = 1'b0;
    sclk       = 1'b0;
    demclk     = 1'b0;
    #(dem_period);
    model.VBE1 = model.reference_voltage_vbe1;
    model.VBE2 = model.reference_voltage_vbe2;
    en = 1'b1;
    start   = $realtime;
    settle  = start + 0.5 * dem_period + 3 * dem_period;
    periods = (cycles + 1) * 7 * k;
    for (cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      chopped_count[cycle]  = 0;
      reported_phase[cycle] = 1'b0;
      reported_ok[cycle]    = 1'b0;
      for (unit = 0; unit < UNITS; unit++)
        sample_count[cycle][unit] = 0;
    end

    // PHASE and DEM_OK of a cycle move one DEM period after its sample edge,
    // so they are read at the end of the period after that
    fork
      for (int edge_count = 0; edge_count < 2 * periods + 8; edge_count++) begin
        #(start + (0.5 + 0.5 * edge_count) * dem_period - $realtime);
        demclk = (edge_count % 2 == 0);
      end
      for (int edge_count = 0; edge_count < 2 * cycles + 2; edge_count++) begin
        #(start + 0.5 * dem_period + 3 * dem_period + 0.5 * edge_count * SAMPLE_PERIOD - $realtime);
        sclk = (edge_count % 2 == 0);
        if (toggle && edge_count == 5) chop = ~chop;
      end
      forever begin
        @(model.period_done);
        cycle = $floor(($realtime - settle - 0.5 * dem_period) / SAMPLE_PERIOD);
        if (cycle >= 0 && cycle < cycles) begin
          if (model.period_unit < 0)
            $fatal(1, "sample cycle %0d holds a period without a single unit at %0t", cycle, $realtime);
          unit = model.period_unit;
          pass = sample_count[cycle][unit];
          if (pass < 2) begin
            sample_dvbe[cycle][pass][unit] = model.period_chopped ? model.VBE1 - model.VBE2 : model.VBE2 - model.VBE1;
            sample_vbe[cycle][pass][unit]  = model.period_chopped ? model.VBE2 : model.VBE1;
          end
          sample_count[cycle][unit]++;
          if (model.period_chopped) chopped_count[cycle]++;
        end
        cycle  = $floor(($realtime - settle - 2.0 * dem_period) / SAMPLE_PERIOD + 0.5) - 1;
        offset = $realtime - settle - (cycle + 1) * SAMPLE_PERIOD - 2.0 * dem_period;
        if (cycle >= 0 && cycle < cycles && offset > -0.25 * dem_period && offset < 0.25 * dem_period) begin
          reported_phase[cycle] = (phase === 1'b1);
          reported_ok[cycle]    = (dem_ok === 1'b1);
        end
      end
    join_any
    disable fork;
    chop = 1'b0;
  endtask

  // Takes one cycle of the last run as the judged one, after checking that
  // DEM_OK vouched for it, that PHASE names its phase and that its routing
  // held that phase with every unit single k times
  task automatic take_cycle(input int cycle, input int k, input bit chopped);
    if (!reported_ok[cycle])
      $fatal(1, "DEM_OK was low after sample cycle %0d", cycle);
    if (reported_phase[cycle] != chopped)
      $fatal(1, "PHASE gave %0d for sample cycle %0d, not %0d", reported_phase[cycle], cycle, chopped);
    if (chopped_count[cycle] != (chopped ? 7 * k : 0))
      $fatal(1, "sample cycle %0d held %0d chopped periods of %0d", cycle, chopped_count[cycle], 7 * k);
    for (int unit = 0; unit < UNITS; unit++) begin
      if (sample_count[cycle][unit] != k)
        $fatal(1, "unit %0d was the single unit %0d times in sample cycle %0d, not %0d",
               unit, sample_count[cycle][unit], cycle, k);
      for (int pass = 0; pass < k; pass++) begin
        position_dvbe[pass][unit] = sample_dvbe[cycle][pass][unit];
        position_vbe[pass][unit]  = sample_vbe[cycle][pass][unit];
      end
    end
  endtask

  // First cycle after the judged straight one that PHASE reports chopped,
  // and the first such cycle that follows a chopped one
  task automatic find_chopped(output int first, output int steady);
    first  = -1;
    steady = -1;
    for (int cycle = 3; cycle < RUN_CYCLES; cycle++) begin
      if (reported_phase[cycle] && first < 0) first = cycle;
      if (reported_phase[cycle] && reported_phase[cycle - 1] && steady < 0) steady = cycle;
    end
    if (first < 0 || steady < 0)
      $fatal(1, "PHASE reported no steady chopped cycle after CHOP moved");
  endtask

  // --------------------------------------------------------------------------
  // Modulator
  // --------------------------------------------------------------------------

  // Sample-cycle means of DVBE and VBE1, one entry per starting position for
  // the conventional scheme and the same entry throughout for the others
  real cycle_dvbe [UNITS];
  real cycle_vbe  [UNITS];

  // Second-order charge-balancing loop with feed-forward, reset at the start
  // of each conversion and decimated by two cascaded integrators. Its
  // bitstream's weighted mean estimates alpha DVBE / (VBE + alpha DVBE).
  function automatic real convert(input int start, input bit rotate);
    real    first;
    real    second;
    real    step;
    longint weighted;
    bit     bitstream;
    int     position;

    first    = 0.0;
    second   = 0.0;
    weighted = 0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      position  = rotate ? (start + cycle) % UNITS : start;
      bitstream = (second + 0.5 * first) > 0.0;
      step      = bitstream ? -cycle_vbe[position] : ALPHA * cycle_dvbe[position];
      first     = first + step / 1.2;
      second    = second + 0.5 * first;
      if (bitstream) weighted += CYCLES - cycle;
    end
    return real'(weighted) / (0.5 * CYCLES * (CYCLES + 1));
  endfunction

  function automatic real mean_dvbe(input int pass);
    real sum;
    sum = 0.0;
    for (int unit = 0; unit < UNITS; unit++)
      sum += position_dvbe[pass][unit];
    return sum / UNITS;
  endfunction

  function automatic real mean_vbe(input int pass);
    real sum;
    sum = 0.0;
    for (int unit = 0; unit < UNITS; unit++)
      sum += position_vbe[pass][unit];
    return sum / UNITS;
  endfunction

  function automatic real larger(input real most, input real value);
    return (value > most) ? value : (-value > most) ? -value : most;
  endfunction

  task automatic hold_cycles(input real dvbe, input real vbe);
    for (int unit = 0; unit < UNITS; unit++) begin
      cycle_dvbe[unit] = dvbe;
      cycle_vbe[unit]  = vbe;
    end
  endtask

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------

  localparam int MOST = 1000;

  real temperature_of [MOST];
  real ideal_of       [MOST];
  real estimate_of    [SCHEMES][MOST];

  // Chopping: the straight half and the mean of both halves, with the pair
  // mismatched, and the DVBE and VBE that each moves from the straight
  // cycle of the same units with the pair matched
  real chop_estimate_of [2][MOST];
  real chop_dvbe_shift  [2][MOST];
  real chop_vbe_shift   [2][MOST];
  real chop_first_move;

  initial begin
    real celsius;
    real matched_dvbe;
    real matched_vbe;
    real unit_dvbe;
    real unit_vbe;
    real dvbe;
    real vbe;
    real straight_dvbe;
    real straight_vbe;
    real chopped_dvbe;
    real chopped_vbe;
    real straight_half;
    real chopped_half;
    int  first;
    int  steady;
    int  start;
    int  start_seed;
    int  pair_seed;
    bit  error1_given;
    bit  error2_given;
    real given_error1;
    real given_error2;

    if (!$value$plusargs("conversions=%d", conversions)) conversions = 240;
    if (!$value$plusargs("mismatch=%f", mismatch)) mismatch = 0.01;
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    if (!$value$plusargs("pair_devices=%d", pair_devices)) pair_devices = 2;
    if (!$value$plusargs("area_sigma=%f", area_sigma)) area_sigma = 0.1;
    if (pair_devices < 1)
      $fatal(1, "pair_devices must be at least 1, not %0d", pair_devices);
    if (area_sigma < 0.0 || area_sigma >= 1.0)
      $fatal(1, "area_sigma must lie from 0 to 1, not %f", area_sigma);
    pair_seed = seed + 1000;
    test_en  = 1'b0;
    test_sel = 3'd7;
    en       = 1'b0;
    sclk     = 1'b0;
    demclk   = 1'b0;
    ksel     = 1'b0;
    chop     = 1'b0;

    #1;
    keep_nominal();
    for (int unit = 0; unit < UNITS; unit++)
      unit_error[unit] = mismatch * $dist_normal(seed, 0, 1000000) / 1.0e6;
    start_seed = seed + 1;
    chop_first_move = 0.0;

    // Each device's area varies with area_sigma, so the sum of a side's
    // devices varies with area_sigma / sqrt(pair_devices). A test gives
    // both errors instead.
    for (int side = 0; side < 2; side++)
      area_error[side] = area_sigma / $sqrt(pair_devices) * $dist_normal(pair_seed, 0, 1000000) / 1.0e6;
    error1_given = $value$plusargs("area_error1=%f", given_error1);
    error2_given = $value$plusargs("area_error2=%f", given_error2);
    if (error1_given != error2_given)
      $fatal(1, "area_error1 and area_error2 must be given together");
    if (error1_given) begin
      area_error[0] = given_error1;
      area_error[1] = given_error2;
    end
    if (area_error[0] <= -1.0 || area_error[1] <= -1.0)
      $fatal(1, "an area error of -100%% or less leaves no device");

    if (conversions < 10 || conversions > MOST)
      $fatal(1, "conversions must be 10 to %0d, not %0d", MOST, conversions);

    for (int conversion = 0; conversion < conversions; conversion++) begin
      celsius = 85.0 * (conversion + 0.5) / conversions;
      temperature_of[conversion] = celsius;
      start = $dist_uniform(start_seed, 0, UNITS - 1);

      // Matched units, the reference of every scheme
      configure(celsius, 1'b1);
      run_model(1, 1'b0);
      take_cycle(2, 1, 1'b0);
      matched_dvbe = mean_dvbe(0);
      matched_vbe  = mean_vbe(0);
      ideal_of[conversion] = ALPHA * matched_dvbe / (matched_vbe + ALPHA * matched_dvbe);
      hold_cycles(matched_dvbe, matched_vbe);
      estimate_of[SCHEME_MATCHED][conversion] = convert(0, 1'b0);

      // Mismatched units, whole rotations at k = 1, DEM off and one position
      // per sample cycle
      configure(celsius, 1'b0);
      run_model(1, 1'b0);
      take_cycle(2, 1, 1'b0);
      unit_dvbe = mean_dvbe(0);
      unit_vbe  = mean_vbe(0);
      hold_cycles(mean_dvbe(0), mean_vbe(0));
      estimate_of[SCHEME_DEM_K1][conversion] = convert(0, 1'b0);
      for (int unit = 0; unit < UNITS; unit++) begin
        cycle_dvbe[unit] = position_dvbe[0][unit];
        cycle_vbe[unit]  = position_vbe[0][unit];
      end
      estimate_of[SCHEME_OFF][conversion]          = convert(0, 1'b0);
      estimate_of[SCHEME_CONVENTIONAL][conversion] = convert(start, 1'b1);

      // Whole rotations at k = 2
      run_model(2, 1'b0);
      take_cycle(2, 2, 1'b0);
      dvbe = 0.5 * (mean_dvbe(0) + mean_dvbe(1));
      vbe  = 0.5 * (mean_vbe(0) + mean_vbe(1));
      hold_cycles(dvbe, vbe);
      estimate_of[SCHEME_DEM_K2][conversion] = convert(0, 1'b0);

      // The pair mismatched as well, at k = 1, with one half conversion on
      // the straight cycle and one on the steady chopped cycle
      model.saturation_current_vbe1 *= 1.0 + area_error[0];
      model.saturation_current_vbe2 *= 1.0 + area_error[1];
      run_model(1, 1'b1);
      find_chopped(first, steady);
      take_cycle(first, 1, 1'b1);
      take_cycle(steady, 1, 1'b1);
      for (int unit = 0; unit < UNITS; unit++)
        chop_first_move = larger(chop_first_move, position_dvbe[0][unit] - sample_dvbe[first][0][unit]);
      chopped_dvbe = mean_dvbe(0);
      chopped_vbe  = mean_vbe(0);
      take_cycle(2, 1, 1'b0);
      straight_dvbe = mean_dvbe(0);
      straight_vbe  = mean_vbe(0);

      hold_cycles(straight_dvbe, straight_vbe);
      straight_half = convert(0, 1'b0);
      hold_cycles(chopped_dvbe, chopped_vbe);
      chopped_half = convert(0, 1'b0);
      chop_estimate_of[0][conversion] = straight_half;
      chop_estimate_of[1][conversion] = 0.5 * (straight_half + chopped_half);
      chop_dvbe_shift[0][conversion]  = straight_dvbe - unit_dvbe;
      chop_dvbe_shift[1][conversion]  = 0.5 * (straight_dvbe + chopped_dvbe) - unit_dvbe;
      chop_vbe_shift[0][conversion]   = straight_vbe - unit_vbe;
      chop_vbe_shift[1][conversion]   = 0.5 * (straight_vbe + chopped_vbe) - unit_vbe;
    end

    report();
    $finish;
  end

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  // The conversion error is the estimate's departure from the ideal ratio of
  // matched units, in kelvin through the slope of a straight line fitted to
  // temperature against the ideal ratio.
  task automatic report();
    real   mean_t, mean_r, covariance, variance, slope;
    real   error, sum, square;
    real   noise [SCHEMES];
    real   offset [SCHEMES];
    real   chop_noise [2];
    real   chop_offset [2];
    real   chop_shift [2];
    real   chop_vbe [2];
    string name;
    mean_t = 0.0;
    mean_r = 0.0;
    for (int n = 0; n < conversions; n++) begin
      mean_t += temperature_of[n] / conversions;
      mean_r += ideal_of[n] / conversions;
    end
    covariance = 0.0;
    variance   = 0.0;
    for (int n = 0; n < conversions; n++) begin
      covariance += (temperature_of[n] - mean_t) * (ideal_of[n] - mean_r);
      variance   += (ideal_of[n] - mean_r) ** 2;
    end
    slope = covariance / variance;

    for (int scheme = 0; scheme < SCHEMES; scheme++) begin
      sum    = 0.0;
      square = 0.0;
      for (int n = 0; n < conversions; n++) begin
        error   = slope * (estimate_of[scheme][n] - ideal_of[n]);
        sum    += error;
        square += error * error;
      end
      offset[scheme] = sum / conversions;
      noise[scheme]  = $sqrt(square / conversions - offset[scheme] ** 2);
    end

    for (int chopped = 0; chopped < 2; chopped++) begin
      sum    = 0.0;
      square = 0.0;
      chop_shift[chopped] = 0.0;
      chop_vbe[chopped]   = 0.0;
      for (int n = 0; n < conversions; n++) begin
        error   = slope * (chop_estimate_of[chopped][n] - ideal_of[n]);
        sum    += error;
        square += error * error;
        chop_shift[chopped] += chop_dvbe_shift[chopped][n] / conversions;
        chop_vbe[chopped]   += chop_vbe_shift[chopped][n] / conversions;
      end
      chop_offset[chopped] = sum / conversions;
      chop_noise[chopped]  = $sqrt(square / conversions - chop_offset[chopped] ** 2);
    end

    $display("conversions = %0d", conversions);
    $display("slope_k = %.6f", slope);
    for (int scheme = 0; scheme < SCHEMES; scheme++) begin
      case (scheme)
        SCHEME_MATCHED: name = "matched";
        SCHEME_DEM_K1:  name = "k1";
        SCHEME_DEM_K2:  name = "k2";
        SCHEME_OFF:     name = "off";
        default:        name = "conventional";
      endcase
      $display("noise_%s_mk = %.4f", name, 1e3 * noise[scheme]);
      $display("offset_%s_mk = %.4f", name, 1e3 * offset[scheme]);
      if (scheme != SCHEME_MATCHED)
        $display("noise_delta_%s_db = %.4f", name, 20.0 * $log10(noise[scheme] / noise[SCHEME_MATCHED]));
    end
    $display("noise_delta_db = %.4f", 20.0 * $log10(
             (noise[SCHEME_DEM_K1] > noise[SCHEME_DEM_K2] ? noise[SCHEME_DEM_K1] : noise[SCHEME_DEM_K2])
             / noise[SCHEME_MATCHED]));
    for (int unit = 0; unit < UNITS; unit++)
      $display("unit_error_%0d_pct = %.4f", unit, 100.0 * unit_error[unit]);

    $display("pair_devices = %0d", pair_devices);
    $display("pair_area_error1_pct = %.4f", 100.0 * area_error[0]);
    $display("pair_area_error2_pct = %.4f", 100.0 * area_error[1]);
    $display("pair_log_ratio = %.6f", $ln((1.0 + area_error[0]) / (1.0 + area_error[1])));
    $display("chop_off_dvbe_shift_uv = %.4f", 1e6 * chop_shift[0]);
    $display("chop_on_dvbe_shift_uv = %.4f", 1e6 * chop_shift[1]);
    $display("chop_off_vbe_shift_uv = %.4f", 1e6 * chop_vbe[0]);
    $display("chop_on_vbe_shift_uv = %.4f", 1e6 * chop_vbe[1]);
    $display("chop_off_offset_mk = %.4f", 1e3 * chop_offset[0]);
    $display("chop_off_noise_mk = %.4f", 1e3 * chop_noise[0]);
    $display("chop_on_offset_mk = %.4f", 1e3 * chop_offset[1]);
    $display("chop_on_noise_mk = %.4f", 1e3 * chop_noise[1]);
    $display("chop_first_cycle_uv = %.4f", 1e6 * chop_first_move);
  endtask

endmodule
