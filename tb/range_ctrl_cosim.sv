// range_ctrl with its pins packed into one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module range_ctrl_cosim (
  input  logic [3:0] pins_in,   // {clk, rst_n, range_hi, en_req}
  output logic [6:0] pins_out   // {seg_en[3:0], clamp_lo, en, pass_en}
);

  logic [3:0] seg_en;
  logic       clamp_lo, en, pass_en;

  range_ctrl controller (
    .clk      (pins_in[3]),
    .rst_n    (pins_in[2]),
    .range_hi (pins_in[1]),
    .en_req   (pins_in[0]),
    .seg_en   (seg_en),
    .clamp_lo (clamp_lo),
    .en       (en),
    .pass_en  (pass_en)
  );

  assign pins_out = {seg_en, clamp_lo, en, pass_en};

endmodule
