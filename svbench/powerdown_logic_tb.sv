// ----------------------------------------------------------------------------
// powerdown_logic_tb.sv
// Sequencer gate netlist activity held in reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module powerdown_logic_tb;

  localparam real SAMPLE_PERIOD = 30517.578125;

  logic       demclk   = 1'b0;
  logic       sclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       ksel     = 1'b0;
  logic       chop     = 1'b0;
  logic       test_en  = 1'b0;
  logic [2:0] test_sel = 3'd0;
  wire        phase;

  real   dem_period;
  int    k;
  int    clocks;
  string vcd_path;

  dem_sequencer dut (
    .DEMCLK(demclk), .SCLK(sclk), .RST_N(rst_n), .KSEL(ksel), .CHOP(chop), .TEST_EN(test_en),
    .\TEST_SEL[0] (test_sel[0]), .\TEST_SEL[1] (test_sel[1]), .\TEST_SEL[2] (test_sel[2]), .PHASE(phase)
  );

  // Clocks as in the transistor benches, or held low
  initial begin
    if (!$value$plusargs("k=%d", k) || (k != 1 && k != 2)) $fatal(1, "give +k=1 or +k=2");
    if (!$value$plusargs("clocks=%d", clocks) || (clocks != 0 && clocks != 1)) $fatal(1, "give +clocks=0 or +clocks=1");
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "give +vcd=PATH");
    ksel = (k == 2);
    dem_period = SAMPLE_PERIOD / (7 * k);
    if (clocks == 1)
      fork
        begin
          #(dem_period / 2);
          forever begin
            demclk = 1'b1;
            #(dem_period / 2) demclk = 1'b0;
            #(dem_period / 2);
          end
        end
        begin
          #(3.5 * dem_period);
          forever begin
            sclk = 1'b1;
            #(SAMPLE_PERIOD / 2) sclk = 1'b0;
            #(SAMPLE_PERIOD / 2);
          end
        end
      join_none
  end

  // Reset from the first nanosecond, then two sample periods dumped
  initial begin
    #1 rst_n = 1'b0;
    wait (k != 0);
    #(SAMPLE_PERIOD);
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    #(2 * SAMPLE_PERIOD);
    $dumpflush;
    $finish;
  end

endmodule
