// ----------------------------------------------------------------------------
// sopra_ratio_model.sv
// Real-number model of the bias DAC and NPN pair
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The sequencer's reset is EN alone, so BIAS_OK is taken as immediate: the
// units carry their current as soon as EN is high. I_VBE1 and I_VBE2 are the
// unit currents delivered into the VBE nodes, I_ATEST the current delivered
// through ATEST into the tester's 0.70 V. Each VBE node holds its NPN pair
// and every capacitance on it, the modulator's 1 pF sampling load included.
module sopra_ratio_model (
  input  logic       EN,
  input  logic       SCLK,
  input  logic       DEMCLK,
  input  logic       KSEL,
  input  logic       CHOP,
  input  logic       TEST_EN,
  input  logic [2:0] TEST_SEL,
  output wire        DEM_OK,
  output wire        PHASE,
  output real        I_VBE1,
  output real        I_VBE2,
  output real        I_ATEST,
  output real        VBE1,
  output real        VBE2
);

  localparam int  UNITS     = 7;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  // Unit currents through each switch at the reference voltage of its bus,
  // and the output resistance seen through that switch
  real unit_current_vbe1      [0:UNITS-1];
  real unit_current_vbe2      [0:UNITS-1];
  real unit_current_test      [0:UNITS-1];
  real output_resistance_vbe1 [0:UNITS-1];
  real output_resistance_vbe2 [0:UNITS-1];
  real reference_voltage_vbe1;
  real reference_voltage_vbe2;

  // Off switches and junctions, per bus
  real leakage_vbe1;
  real leakage_vbe2;

  // Charge beyond the unit currents that the transition into position p
  // (unit p becomes the single unit) moves into each bus, in the straight
  // and in the chopped phase
  real transition_charge_vbe1         [0:UNITS-1];
  real transition_charge_vbe2         [0:UNITS-1];
  real chopped_transition_charge_vbe1 [0:UNITS-1];
  real chopped_transition_charge_vbe2 [0:UNITS-1];

  // NPN pair and node of each side
  real saturation_current_vbe1;
  real saturation_current_vbe2;
  real ideality_vbe1;
  real ideality_vbe2;
  real node_capacitance_vbe1;
  real node_capacitance_vbe2;
  real temperature;

  // Typical values, until a bench loads its own
  initial begin
    for (int unit = 0; unit < UNITS; unit++) begin
      unit_current_vbe1[unit]              = 0.4e-6;
      unit_current_vbe2[unit]              = 0.4e-6;
      unit_current_test[unit]              = 0.4e-6;
      output_resistance_vbe1[unit]         = 4e11;
      output_resistance_vbe2[unit]         = 4e11;
      transition_charge_vbe1[unit]         = 0.0;
      transition_charge_vbe2[unit]         = 0.0;
      chopped_transition_charge_vbe1[unit] = 0.0;
      chopped_transition_charge_vbe2[unit] = 0.0;
    end
    reference_voltage_vbe1  = 0.623;
    reference_voltage_vbe2  = 0.670;
    leakage_vbe1            = 0.0;
    leakage_vbe2            = 0.0;
    saturation_current_vbe1 = 2.5e-17;
    saturation_current_vbe2 = 2.5e-17;
    ideality_vbe1           = 1.02;
    ideality_vbe2           = 1.02;
    node_capacitance_vbe1   = 1.05e-12;
    node_capacitance_vbe2   = 1.05e-12;
    temperature             = 27.0;
  end

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------

  // One 'name value' pair a line, arrays as name[index]. '#' starts a
  // comment. An unknown name, a garbled line or a missing parameter ends
  // the simulation. The chopped transition charges may be left out as a
  // whole, by a bench that never chops, and a chopped transition then ends
  // the simulation.
  localparam int SCALARS        = 11;
  localparam int ARRAYS         = 9;
  localparam int CHOPPED_ARRAYS = 2;
  bit scalar_given [0:SCALARS-1];
  bit array_given  [0:ARRAYS-1][0:UNITS-1];
  bit chopped_loaded = 1'b1;

  // Icarus can't take a string as a case expression, so names are compared
  // one by one
  task automatic set_parameter(input string name, input real value);
    int    open_at;
    int    index;
    string base;

    open_at = -1;
    for (int n = 0; n < name.len(); n++)
      if (name[n] == "[") open_at = n;

    if (open_at < 0) begin
      if      (name == "reference_voltage_vbe1")  begin reference_voltage_vbe1  = value; index = 0;  end
      else if (name == "reference_voltage_vbe2")  begin reference_voltage_vbe2  = value; index = 1;  end
      else if (name == "leakage_vbe1")            begin leakage_vbe1            = value; index = 2;  end
      else if (name == "leakage_vbe2")            begin leakage_vbe2            = value; index = 3;  end
      else if (name == "saturation_current_vbe1") begin saturation_current_vbe1 = value; index = 4;  end
      else if (name == "saturation_current_vbe2") begin saturation_current_vbe2 = value; index = 5;  end
      else if (name == "ideality_vbe1")           begin ideality_vbe1           = value; index = 6;  end
      else if (name == "ideality_vbe2")           begin ideality_vbe2           = value; index = 7;  end
      else if (name == "node_capacitance_vbe1")   begin node_capacitance_vbe1   = value; index = 8;  end
      else if (name == "node_capacitance_vbe2")   begin node_capacitance_vbe2   = value; index = 9;  end
      else if (name == "temperature")             begin temperature             = value; index = 10; end
      else $fatal(1, "model parameter %s is unknown", name);
      scalar_given[index] = 1'b1;
      return;
    end

    base = name.substr(0, open_at - 1);
    if (name[name.len() - 1] != "]" || name.len() != open_at + 3
        || name[open_at + 1] < "0" || name[open_at + 1] > "6")
      $fatal(1, "model parameter %s has no unit index 0 to 6", name);
    index = name[open_at + 1] - "0";
    if      (base == "unit_current_vbe1")      begin unit_current_vbe1[index]      = value; array_given[0][index] = 1'b1; end
    else if (base == "unit_current_vbe2")      begin unit_current_vbe2[index]      = value; array_given[1][index] = 1'b1; end
    else if (base == "unit_current_test")      begin unit_current_test[index]      = value; array_given[2][index] = 1'b1; end
    else if (base == "output_resistance_vbe1") begin output_resistance_vbe1[index] = value; array_given[3][index] = 1'b1; end
    else if (base == "output_resistance_vbe2") begin output_resistance_vbe2[index] = value; array_given[4][index] = 1'b1; end
    else if (base == "transition_charge_vbe1") begin transition_charge_vbe1[index] = value; array_given[5][index] = 1'b1; end
    else if (base == "transition_charge_vbe2") begin transition_charge_vbe2[index] = value; array_given[6][index] = 1'b1; end
    else if (base == "chopped_transition_charge_vbe1")
      begin chopped_transition_charge_vbe1[index] = value; array_given[7][index] = 1'b1; end
    else if (base == "chopped_transition_charge_vbe2")
      begin chopped_transition_charge_vbe2[index] = value; array_given[8][index] = 1'b1; end
    else $fatal(1, "model parameter %s is unknown", name);
  endtask

  task automatic load_parameters(input string path);
    int    file;
    int    count;
    int    line_number;
    string line;
    string name;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "no model parameter file %s", path);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      name = "";
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (count != 2)
        $fatal(1, "%s line %0d is not 'name value': %s", path, line_number, line);
      set_parameter(name, value);
    end
    $fclose(file);

    // Every parameter must be given, the chopped ones all or none
    for (int n = 0; n < SCALARS; n++)
      if (!scalar_given[n]) $fatal(1, "%s gives no scalar parameter %0d", path, n);
    for (int n = 0; n < ARRAYS - CHOPPED_ARRAYS; n++)
      for (int unit = 0; unit < UNITS; unit++)
        if (!array_given[n][unit]) $fatal(1, "%s misses array parameter %0d of unit %0d", path, n, unit);
    chopped_loaded = array_given[ARRAYS - CHOPPED_ARRAYS][0];
    for (int n = ARRAYS - CHOPPED_ARRAYS; n < ARRAYS; n++)
      for (int unit = 0; unit < UNITS; unit++)
        if (array_given[n][unit] != chopped_loaded)
          $fatal(1, "%s gives part of the chopped transition charges", path);
  endtask

  initial begin
    string path;
    #0;
    if ($value$plusargs("model_parameters=%s", path))
      load_parameters(path);
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  logic [UNITS-1:0] s1;
  logic [UNITS-1:0] s6;
  logic [UNITS-1:0] st;
  logic             muxen;

  dem_sequencer sequencer (
    .DEMCLK   (DEMCLK),
    .SCLK     (SCLK),
    .RST_N    (EN),
    .KSEL     (KSEL),
    .CHOP     (CHOP),
    .TEST_EN  (TEST_EN),
    .TEST_SEL (TEST_SEL),
    .S1       (s1),
    .S6       (s6),
    .ST       (st),
    .MUXEN    (muxen),
    .DEM_OK   (DEM_OK),
    .PHASE    (PHASE)
  );

  // --------------------------------------------------------------------------
  // Bus currents
  // --------------------------------------------------------------------------

  // Each bus current is held as I(V) = base - conductance V, summed over the
  // units that the routing puts on it. They are summed again at every change
  // of routing, so a parameter set by another bench acts from the next one.
  real base_vbe1;
  real base_vbe2;
  real conductance_vbe1;
  real conductance_vbe2;

  function automatic real thermal_voltage();
    return BOLTZMANN * (temperature + KELVIN) / CHARGE;
  endfunction

  task automatic sum_currents();
    base_vbe1        = leakage_vbe1;
    base_vbe2        = leakage_vbe2;
    conductance_vbe1 = 0.0;
    conductance_vbe2 = 0.0;
    I_ATEST          = 0.0;
    for (int unit = 0; unit < UNITS; unit++) begin
      if (s1[unit] === 1'b1) begin
        base_vbe1        += unit_current_vbe1[unit] + reference_voltage_vbe1 / output_resistance_vbe1[unit];
        conductance_vbe1 += 1.0 / output_resistance_vbe1[unit];
      end
      if (s6[unit] === 1'b1) begin
        base_vbe2        += unit_current_vbe2[unit] + reference_voltage_vbe2 / output_resistance_vbe2[unit];
        conductance_vbe2 += 1.0 / output_resistance_vbe2[unit];
      end
      if (st[unit] === 1'b1 && muxen === 1'b1)
        I_ATEST += unit_current_test[unit];
    end
    if (EN !== 1'b1) begin
      base_vbe1        = 0.0;
      base_vbe2        = 0.0;
      conductance_vbe1 = 0.0;
      conductance_vbe2 = 0.0;
      I_ATEST          = 0.0;
    end
  endtask

  // --------------------------------------------------------------------------
  // VBE nodes
  // --------------------------------------------------------------------------

  // With the bus current I held over a step, C dV/dt = I - Is exp(V/a) is
  // linear in x = exp(-V/a), so each step is solved exactly:
  // x(t) = x0 exp(-g) + (Is/I)(1 - exp(-g)), with g = I t / (a C).
  function automatic real node_step(input real voltage, input real current, input real time_step,
                                    input real saturation, input real slope, input real capacitance);
    real x0;
    real g;
    real x;
    x0 = $exp(-voltage / slope);
    g  = current * time_step / (slope * capacitance);
    if (g < 1e-6 && g > -1e-6)
      x = x0 * (1.0 - g) + saturation * time_step / (slope * capacitance) * (1.0 - 0.5 * g);
    else
      x = x0 * $exp(-g) + saturation / current * (1.0 - $exp(-g));
    return -slope * $ln(x);
  endfunction

  // Running charges since time zero: into each bus and into each NPN pair
  real bus_charge_vbe1;
  real bus_charge_vbe2;
  real emitter_charge_vbe1;
  real emitter_charge_vbe2;

  // Charges of the last whole DEM period, set at each rising DEMCLK edge,
  // with the transition at that edge counted to the next period. The load
  // is the charge that each node took from its bus over the period.
  real  period_charge_vbe1;
  real  period_charge_vbe2;
  real  period_bus_charge_vbe1;
  real  period_bus_charge_vbe2;
  real  period_load_vbe1;
  real  period_load_vbe2;
  int   period_unit;
  bit   period_chopped;
  event period_done;

  real mark_vbe1;
  real mark_vbe2;
  real mark_bus_vbe1;
  real mark_bus_vbe2;
  real last_time;
  int  single_unit;
  bit  single_chopped;

  function automatic int one_hot_unit(input logic [UNITS-1:0] select);
    int found;
    found = -1;
    for (int unit = 0; unit < UNITS; unit++)
      if (select[unit] === 1'b1) begin
        if (found >= 0) return -1;
        found = unit;
      end
    return found;
  endfunction

  // The single unit is alone on S1 in the straight phase and alone on S6 in
  // the chopped phase. Reset and test routing have none.
  task automatic find_single(output int unit, output bit chopped);
    unit    = one_hot_unit(s1);
    chopped = 1'b0;
    if (unit < 0) begin
      unit    = one_hot_unit(s6);
      chopped = (unit >= 0);
    end
  endtask

  // Moves both nodes from last_time to now with the routing held. The
  // output resistance term is taken again at the voltage that the step
  // reaches, because a node settles early in a long step. After a phase
  // change both nodes move by DVBE, and the term taken at the start would
  // hold the wrong current for the whole period.
  task automatic advance();
    real now;
    real step;
    real current;
    real voltage;
    now  = $realtime * 1e-9;
    step = now - last_time;
    if (step <= 0.0) return;

    current = base_vbe1 - conductance_vbe1 * VBE1;
    voltage = node_step(VBE1, current, step, saturation_current_vbe1,
                        ideality_vbe1 * thermal_voltage(), node_capacitance_vbe1);
    current = base_vbe1 - conductance_vbe1 * voltage;
    voltage = node_step(VBE1, current, step, saturation_current_vbe1,
                        ideality_vbe1 * thermal_voltage(), node_capacitance_vbe1);
    bus_charge_vbe1     += current * step;
    emitter_charge_vbe1 += current * step - node_capacitance_vbe1 * (voltage - VBE1);
    VBE1 = voltage;

    current = base_vbe2 - conductance_vbe2 * VBE2;
    voltage = node_step(VBE2, current, step, saturation_current_vbe2,
                        ideality_vbe2 * thermal_voltage(), node_capacitance_vbe2);
    current = base_vbe2 - conductance_vbe2 * voltage;
    voltage = node_step(VBE2, current, step, saturation_current_vbe2,
                        ideality_vbe2 * thermal_voltage(), node_capacitance_vbe2);
    bus_charge_vbe2     += current * step;
    emitter_charge_vbe2 += current * step - node_capacitance_vbe2 * (voltage - VBE2);
    VBE2 = voltage;

    last_time = now;
  endtask

  // New routing: the transition's charge goes into each node at once and
  // leaves through its NPN pair over the following steps. A change of phase
  // moves no transition charge, and its swing of both nodes is left to the
  // node equation.
  task automatic route();
    int  unit;
    bit  chopped;
    real charge_vbe1;
    real charge_vbe2;
    find_single(unit, chopped);
    if (EN === 1'b1 && unit >= 0 && single_unit >= 0 && chopped == single_chopped
        && unit == (single_unit + 1) % UNITS) begin
      if (chopped && !chopped_loaded)
        $fatal(1, "chopped transition at %0t without chopped transition charges", $realtime);
      charge_vbe1      = chopped ? chopped_transition_charge_vbe1[unit] : transition_charge_vbe1[unit];
      charge_vbe2      = chopped ? chopped_transition_charge_vbe2[unit] : transition_charge_vbe2[unit];
      VBE1            += charge_vbe1 / node_capacitance_vbe1;
      VBE2            += charge_vbe2 / node_capacitance_vbe2;
      bus_charge_vbe1 += charge_vbe1;
      bus_charge_vbe2 += charge_vbe2;
    end
    single_unit    = unit;
    single_chopped = chopped;
    sum_currents();
    I_VBE1 = base_vbe1 - conductance_vbe1 * VBE1;
    I_VBE2 = base_vbe2 - conductance_vbe2 * VBE2;
  endtask

  initial begin
    VBE1                = 0.0;
    VBE2                = 0.0;
    I_VBE1              = 0.0;
    I_VBE2              = 0.0;
    I_ATEST             = 0.0;
    bus_charge_vbe1     = 0.0;
    bus_charge_vbe2     = 0.0;
    emitter_charge_vbe1 = 0.0;
    emitter_charge_vbe2 = 0.0;
    mark_vbe1           = 0.0;
    mark_vbe2           = 0.0;
    mark_bus_vbe1       = 0.0;
    mark_bus_vbe2       = 0.0;
    period_charge_vbe1  = 0.0;
    period_charge_vbe2  = 0.0;
    period_unit         = -1;
    period_chopped      = 1'b0;
    last_time           = 0.0;
    single_unit         = -1;
    single_chopped      = 1'b0;
    base_vbe1           = 0.0;
    base_vbe2           = 0.0;
    conductance_vbe1    = 0.0;
    conductance_vbe2    = 0.0;
  end

  always @(s1, s6, st, muxen, EN) begin
    advance();
    route();
  end

  always @(posedge DEMCLK) begin
    advance();
    period_charge_vbe1     = emitter_charge_vbe1 - mark_vbe1;
    period_charge_vbe2     = emitter_charge_vbe2 - mark_vbe2;
    period_bus_charge_vbe1 = bus_charge_vbe1 - mark_bus_vbe1;
    period_bus_charge_vbe2 = bus_charge_vbe2 - mark_bus_vbe2;
    period_load_vbe1       = period_bus_charge_vbe1 - period_charge_vbe1;
    period_load_vbe2       = period_bus_charge_vbe2 - period_charge_vbe2;
    period_unit            = single_unit;
    period_chopped         = single_chopped;
    mark_vbe1              = emitter_charge_vbe1;
    mark_vbe2              = emitter_charge_vbe2;
    mark_bus_vbe1          = bus_charge_vbe1;
    mark_bus_vbe2          = bus_charge_vbe2;
    -> period_done;
  end

endmodule
