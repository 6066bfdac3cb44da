// Polar predistorter: envelope and phase tables against the wanted amplitude, in two banks.
module predistort (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [11:0]        env_code,       // wanted amplitude, 4095 at full scale
  input  logic               bank_sel,       // bank that serves the sample taken on this edge
  input  logic               wr_en,          // writes the bank that bank_sel leaves idle
  input  logic               wr_table,       // 0 envelope, 1 phase
  input  logic [4:0]         wr_addr,        // breakpoint 0 to 16
  input  logic [11:0]        wr_data,
  output logic [11:0]        env_pd_code,    // envelope DAC, 4095 at 1.0 V
  output logic signed [11:0] phase_pd_code   // 360/4096 degrees
);

  `include "predistort_tables.svh"

  localparam int POINTS = 17;

  logic [11:0] env_table [2][POINTS];
  logic [11:0] phase_table [2][POINTS];

  // TABLES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < POINTS; k++) begin
        env_table[0][k] <= RESET_ENV_BANK0[12*k +: 12];
        env_table[1][k] <= RESET_ENV_BANK1[12*k +: 12];
        phase_table[0][k] <= RESET_PHASE_BANK0[12*k +: 12];
        phase_table[1][k] <= RESET_PHASE_BANK1[12*k +: 12];
      end
    end else if (wr_en && wr_addr < POINTS) begin
      if (wr_table)
        phase_table[!bank_sel][wr_addr] <= wr_data;
      else
        env_table[!bank_sel][wr_addr] <= wr_data;
    end

  // SEGMENT ENDS
  // Both ends of both tables are taken from one bank on one edge, so no sample mixes banks.
  logic [3:0]  segment;
  logic [4:0]  segment_end;
  logic [11:0] env_low, env_high;
  logic signed [11:0] phase_low, phase_high;
  logic [7:0]  fraction;

  assign segment = env_code[11:8];
  assign segment_end = {1'b0, segment} + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      env_low <= '0;
      env_high <= '0;
      phase_low <= '0;
      phase_high <= '0;
      fraction <= '0;
    end else begin
      env_low <= env_table[bank_sel][segment];
      env_high <= env_table[bank_sel][segment_end];
      phase_low <= phase_table[bank_sel][segment];
      phase_high <= phase_table[bank_sel][segment_end];
      fraction <= env_code[7:0];
    end

  // INTERPOLATION
  // low + ((high - low) * fraction + 128) >>> 8 stays between the two entries.
  logic signed [12:0] env_step, phase_step;
  logic signed [21:0] env_product, phase_product;
  logic signed [13:0] env_next, phase_next;

  always_comb begin
    env_step = $signed({1'b0, env_high}) - $signed({1'b0, env_low});
    phase_step = 13'(phase_high) - 13'(phase_low);
    env_product = env_step * $signed({1'b0, fraction}) + 22'sd128;
    phase_product = phase_step * $signed({1'b0, fraction}) + 22'sd128;
    env_next = $signed({2'b00, env_low}) + 14'(env_product >>> 8);
    phase_next = 14'(phase_low) + 14'(phase_product >>> 8);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      env_pd_code <= '0;
      phase_pd_code <= '0;
    end else begin
      env_pd_code <= env_next[11:0];
      phase_pd_code <= phase_next[11:0];
    end

endmodule
