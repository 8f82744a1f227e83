// ----------------------------------------------------------------------------
// model_tb.sv
// Per-position charges of the model over one judged cycle
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The timing is that of the transistor benches: SCLK rises with a DEMCLK
// rising edge, the settling sample cycle after the first restart is
// discarded, and the next sample cycle is judged. CHOP is held from reset
// on, but it passes its synchroniser only after the first cycle has begun.
// That cycle is straight, so a chopped run judges the third cycle, after
// the phase change.
module model_tb;

  localparam real SAMPLE_PERIOD = 30517.578125;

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

  int  k;
  real dem_period;
  real clock_start;
  real settle;
  real judged;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  initial begin
    int select;
    int chopped;
    if (!$value$plusargs("ksel=%d", select)) select = 1;
    if (select != 0 && select != 1) $fatal(1, "ksel must be 0 or 1, not %0d", select);
    if (!$value$plusargs("chop=%d", chopped)) chopped = 0;
    if (chopped != 0 && chopped != 1) $fatal(1, "chop must be 0 or 1, not %0d", chopped);
    ksel        = select[0];
    k           = select + 1;
    dem_period  = SAMPLE_PERIOD / (7 * k);
    clock_start = 0.5 * dem_period;
    settle      = clock_start + 3 * dem_period;
    judged      = settle + (chopped + 1) * SAMPLE_PERIOD;

    chop     = chopped[0];
    test_en  = 1'b0;
    test_sel = 3'd0;
    sclk     = 1'b0;
    demclk   = 1'b0;
    en       = 1'b0;
    #(0.25 * dem_period) en = 1'b1;
  end

  initial begin
    #0;
    for (int edge_count = 0; ; edge_count++) begin
      #(clock_start + 0.5 * edge_count * dem_period - $realtime);
      demclk = (edge_count % 2 == 0);
    end
  end

  initial begin
    #0;
    for (int edge_count = 0; ; edge_count++) begin
      #(settle + 0.5 * edge_count * SAMPLE_PERIOD - $realtime);
      sclk = (edge_count % 2 == 0);
    end
  end

  // --------------------------------------------------------------------------
  // Judged periods
  // --------------------------------------------------------------------------

  // The ratio is the six units' side over the single unit's
  initial begin
    int  window;
    real ratio;
    window = 0;
    #0;
    while (window < 7 * k) begin
      @(model.period_done);
      if ($realtime - dem_period < judged - 0.5 * dem_period) continue;
      if (model.period_chopped !== chop)
        $fatal(1, "judged period %0d is not in the phase that CHOP sets", window);
      ratio = chop ? model.period_charge_vbe1 / model.period_charge_vbe2
                   : model.period_charge_vbe2 / model.period_charge_vbe1;
      $display("window %0d %0d %.9f %.12e %.12e %.12e %.12e %.12e %.12e", window, model.period_unit, ratio,
               model.period_charge_vbe1, model.period_charge_vbe2,
               model.period_bus_charge_vbe1, model.period_bus_charge_vbe2,
               model.period_load_vbe1, model.period_load_vbe2);
      window++;
    end
    $display("judged_start_us = %.6f", 1e-3 * judged);
    $finish;
  end

endmodule
