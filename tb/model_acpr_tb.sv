// Drives the model with a sampled envelope and records its amplitude and phase at every sample.
`timescale 1ns/1ps

module model_acpr_tb;

  parameter int SAMPLES_PER_CHIP = 64;
  localparam real SAMPLE_NS = 1000.0 / (3.84 * SAMPLES_PER_CHIP);

  real env_in, vref, vdrain, rf_amp, rf_phase;
  logic [3:0] seg_en;
  logic clamp_lo, en, pass_en;

  cupric_polar_model #(.STEP_NS(SAMPLE_NS)) dut (.*);

  string drive_path, response_path;
  int samples, drive_file, response_file, count;
  real level;

  // The model steps at whole samples, so the envelope changes half a sample before each step
  // and the outputs are read half a sample after it.
  initial begin
    if (!$value$plusargs("drive=%s", drive_path) || !$value$plusargs("response=%s", response_path)
        || !$value$plusargs("samples=%d", samples))
      $fatal(1, "model_acpr_tb: +drive, +response and +samples are needed");
    drive_file = $fopen(drive_path, "r");
    if (drive_file == 0)
      $fatal(1, "model_acpr_tb: can't open %0s", drive_path);
    response_file = $fopen(response_path, "w");
    if (response_file == 0)
      $fatal(1, "model_acpr_tb: can't write %0s", response_path);

    // +low_range runs segment 0 alone under the 0.5 V clamp
    vref = 1.0;
    seg_en = $test$plusargs("low_range") ? 4'b0001 : 4'b1111;
    clamp_lo = $test$plusargs("low_range") ? 1'b1 : 1'b0;
    en = 1'b1;
    pass_en = 1'b1;
    env_in = 0.0;

    #(SAMPLE_NS / 2.0);
    for (int k = 0; k < samples; k++) begin
      count = $fscanf(drive_file, "%f", level);
      if (count != 1)
        $fatal(1, "model_acpr_tb: %0s ends at sample %0d of %0d", drive_path, k, samples);
      env_in = level;
      #(SAMPLE_NS);
      $fwrite(response_file, "%0.9f %0.9f %0.6f\n", vdrain, rf_amp, rf_phase);
    end
    $fclose(drive_file);
    $fclose(response_file);
    $finish;
  end

endmodule
