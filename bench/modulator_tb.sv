// ----------------------------------------------------------------------------
// modulator_tb.sv
// Incremental modulator on the model under four DEM schemes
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

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  logic       en;
  logic       sclk;
  logic       demclk;
  logic       ksel;
  logic       test_en;
  logic [2:0] test_sel;
  wire        dem_ok;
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
    .TEST_EN  (test_en),
    .TEST_SEL (test_sel),
    .DEM_OK   (dem_ok),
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

  // Node voltages at the end of each DEM period of the judged sample cycle,
  // by position (the unit that fed VBE1)
  real position_dvbe [2][UNITS];
  real position_vbe  [2][UNITS];
  int  position_count [UNITS];

  // The run starts with EN low and the nodes at the diode voltages, releases
  // EN, discards two sample cycles after the first sample edge and keeps the
  // last 7k periods of the third.
  task automatic run_model(input int k);
    real dem_period;
    real start;
    int  periods;
    int  kept;

    dem_period = SAMPLE_PERIOD / (7 * k);
    ksel       = (k == 2);
    en         = 1'b0;
    sclk       = 1'b0;
    demclk     = 1'b0;
    #(dem_period);
    model.VBE1 = model.reference_voltage_vbe1;
    model.VBE2 = model.reference_voltage_vbe2;
    en = 1'b1;
    start   = $realtime;
    periods = 4 * 7 * k;
    kept    = 0;
    for (int unit = 0; unit < UNITS; unit++)
      position_count[unit] = 0;

    fork
      for (int edge_count = 0; edge_count < 2 * periods + 8; edge_count++) begin
        #(start + (0.5 + 0.5 * edge_count) * dem_period - $realtime);
        demclk = (edge_count % 2 == 0);
      end
      for (int edge_count = 0; edge_count < 8; edge_count++) begin
        #(start + 0.5 * dem_period + 3 * dem_period + 0.5 * edge_count * SAMPLE_PERIOD - $realtime);
        sclk = (edge_count % 2 == 0);
      end
      forever begin
        @(model.period_done);
        if ($realtime >= start + 0.5 * dem_period + 3 * dem_period + 2 * SAMPLE_PERIOD + 0.5 * dem_period
            && kept < 7 * k) begin
          if (model.period_unit < 0)
            $fatal(1, "judged period without a single unit at %0t", $realtime);
          position_dvbe[position_count[model.period_unit]][model.period_unit] = model.VBE2 - model.VBE1;
          position_vbe[position_count[model.period_unit]][model.period_unit]  = model.VBE1;
          position_count[model.period_unit]++;
          kept++;
        end
      end
    join_any
    disable fork;

    for (int unit = 0; unit < UNITS; unit++)
      if (position_count[unit] != k)
        $fatal(1, "unit %0d was the single unit %0d times in the judged cycle, not %0d",
               unit, position_count[unit], k);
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

  initial begin
    real celsius;
    real matched_dvbe;
    real matched_vbe;
    real dvbe;
    real vbe;
    int  start;
    int  start_seed;

    if (!$value$plusargs("conversions=%d", conversions)) conversions = 240;
    if (!$value$plusargs("mismatch=%f", mismatch)) mismatch = 0.01;
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    test_en  = 1'b0;
    test_sel = 3'd7;
    en       = 1'b0;
    sclk     = 1'b0;
    demclk   = 1'b0;
    ksel     = 1'b0;

    #1;
    keep_nominal();
    for (int unit = 0; unit < UNITS; unit++)
      unit_error[unit] = mismatch * $dist_normal(seed, 0, 1000000) / 1.0e6;
    start_seed = seed + 1;

    if (conversions < 10 || conversions > MOST)
      $fatal(1, "conversions must be 10 to %0d, not %0d", MOST, conversions);

    for (int conversion = 0; conversion < conversions; conversion++) begin
      celsius = 85.0 * (conversion + 0.5) / conversions;
      temperature_of[conversion] = celsius;
      start = $dist_uniform(start_seed, 0, UNITS - 1);

      // Matched units, the reference of every scheme
      configure(celsius, 1'b1);
      run_model(1);
      matched_dvbe = mean_dvbe(0);
      matched_vbe  = mean_vbe(0);
      ideal_of[conversion] = ALPHA * matched_dvbe / (matched_vbe + ALPHA * matched_dvbe);
      hold_cycles(matched_dvbe, matched_vbe);
      estimate_of[SCHEME_MATCHED][conversion] = convert(0, 1'b0);

      // Mismatched units, whole rotations at k = 1, DEM off and one position
      // per sample cycle
      configure(celsius, 1'b0);
      run_model(1);
      hold_cycles(mean_dvbe(0), mean_vbe(0));
      estimate_of[SCHEME_DEM_K1][conversion] = convert(0, 1'b0);
      for (int unit = 0; unit < UNITS; unit++) begin
        cycle_dvbe[unit] = position_dvbe[0][unit];
        cycle_vbe[unit]  = position_vbe[0][unit];
      end
      estimate_of[SCHEME_OFF][conversion]          = convert(0, 1'b0);
      estimate_of[SCHEME_CONVENTIONAL][conversion] = convert(start, 1'b1);

      // Whole rotations at k = 2
      run_model(2);
      dvbe = 0.5 * (mean_dvbe(0) + mean_dvbe(1));
      vbe  = 0.5 * (mean_vbe(0) + mean_vbe(1));
      hold_cycles(dvbe, vbe);
      estimate_of[SCHEME_DEM_K2][conversion] = convert(0, 1'b0);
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
  endtask

endmodule
