// Runs the predistorter on a file of envelope codes and records both outputs after every clock edge.
`timescale 1ns/1ps

module predistort_frame_tb;

  localparam real PERIOD_NS = 1000.0 / 61.44;
  localparam int FLUSH_CLOCKS = 4;   // beyond the latency, so that every code reaches the outputs

  logic clk, rst_n, bank_sel, wr_en, wr_table;
  logic [11:0] env_code, wr_data, env_pd_code;
  logic [4:0] wr_addr;
  logic signed [11:0] phase_pd_code;

  predistort dut (.*);

  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  string codes_path, outputs_path;
  int samples, bank, codes_file, outputs_file, count, code;

  // The host launches each code 1 ns after a rising edge, as a register on the same clock would, so the
  // line written after edge n holds the outputs for the code launched on edge n - 2.
  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("outputs=%s", outputs_path)
        || !$value$plusargs("samples=%d", samples))
      $fatal(1, "predistort_frame_tb: +codes, +outputs and +samples are needed");
    if (!$value$plusargs("bank=%d", bank))
      bank = 0;
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "predistort_frame_tb: can't open %0s", codes_path);
    outputs_file = $fopen(outputs_path, "w");
    if (outputs_file == 0)
      $fatal(1, "predistort_frame_tb: can't write %0s", outputs_path);

    rst_n = 1'b0;
    bank_sel = bank[0];
    wr_en = 1'b0;
    wr_table = 1'b0;
    wr_addr = '0;
    wr_data = '0;
    env_code = '0;
    #(PERIOD_NS / 4.0);
    rst_n = 1'b1;

    for (int k = 0; k < samples + FLUSH_CLOCKS; k++) begin
      @(posedge clk);
      #1;
      $fwrite(outputs_file, "%0d %0d\n", env_pd_code, phase_pd_code);
      if (k < samples) begin
        count = $fscanf(codes_file, "%d", code);
        if (count != 1)
          $fatal(1, "predistort_frame_tb: %0s ends at code %0d of %0d", codes_path, k, samples);
        if (code < 0 || code > 4095)
          $fatal(1, "predistort_frame_tb: code %0d at line %0d is outside 0 to 4095", code, k + 1);
        env_code = code[11:0];
      end else
        env_code = '0;
    end
    $fclose(codes_file);
    $fclose(outputs_file);
    $finish;
  end

endmodule
