// Holds env_in at each given level, in high range unless +low_range, and prints the model's settled outputs.
`timescale 1ns/1ps

module model_levels_tb;

  real env_in, vref, vdrain, rf_amp, rf_phase;
  logic [3:0] seg_en;
  logic clamp_lo, en, pass_en;

  cupric_polar_model dut (.*);

  int levels;
  real level;
  string name;

  initial begin
    if (!$value$plusargs("levels=%d", levels))
      $fatal(1, "model_levels_tb: +levels is needed");
    if (!$value$plusargs("vref=%f", vref))
      vref = 1.0;
    clamp_lo = $test$plusargs("low_range");
    seg_en = clamp_lo ? 4'b0001 : 4'b1111;
    en = 1'b1;
    pass_en = 1'b1;
    for (int k = 0; k < levels; k++) begin
      name = $sformatf("level%0d=%%f", k);
      if (!$value$plusargs(name, level))
        $fatal(1, "model_levels_tb: no +level%0d", k);
      env_in = level;
      #1000;
      $display("level %0.6f %0.9f %0.9f %0.6f", level, vdrain, rf_amp, rf_phase);
    end
    $finish;
  end

endmodule
