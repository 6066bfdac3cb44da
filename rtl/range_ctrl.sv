// Power and range sequencer for the class E stage, one clock domain on vdd.
module range_ctrl (
  input  logic       clk,        // 30.72 MHz
  input  logic       rst_n,
  input  logic       range_hi,
  input  logic       en_req,
  output logic [3:0] seg_en,
  output logic       clamp_lo,
  output logic       en,
  output logic       pass_en
);

  // WAITS, IN CLOCK CYCLES OF 32.55 NS
  // The bias settles within 0.3 us at every corner, and with the carrier off vdrain
  // is below 0.51 V 250 ns after clamp_lo (carrier_off), so both counts keep margin
  // over their 5 us and 300 ns bounds while keeping the whole-circuit runs short.
  localparam int BIAS_CYCLES    = 160;  // 5.21 us
  localparam int DRAIN_CYCLES   = 10;   // 326 ns
  localparam int SEGMENT_CYCLES = 2;    // 65 ns

  localparam logic [3:0] SEGMENTS_OFF  = 4'b0000;
  localparam logic [3:0] SEGMENTS_LOW  = 4'b0001;
  localparam logic [3:0] SEGMENTS_HIGH = 4'b1111;

  typedef enum logic [3:0] {
    OFF,
    BIAS_WAIT,
    PASS_WAIT,
    UNCLAMP_WAIT,
    HIGH,
    CLAMP_WAIT,
    LOW,
    SHUTDOWN_CLAMP,
    SHUTDOWN_DRAIN,
    SHUTDOWN_BIAS
  } state_t;

  // RESET SYNCHRONISER
  // rst_n clears every register at once, and its release reaches them two edges later
  // through this pair, so no register leaves reset on a different edge from the others.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // REQUEST SYNCHRONISERS
  logic [1:0] range_pipe, enable_pipe;
  logic       range_request, enable_request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      range_pipe  <= 2'b00;
      enable_pipe <= 2'b00;
    end else begin
      range_pipe  <= {range_pipe[0], range_hi};
      enable_pipe <= {enable_pipe[0], en_req};
    end

  assign range_request  = range_pipe[1];
  assign enable_request = enable_pipe[1];

  // SEQUENCER
  state_t     state;
  logic [7:0] count;
  logic       target_high;  // range taken at the start of a power-up

  wire count_done = (count == 8'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= OFF;
      count       <= 8'd0;
      target_high <= 1'b0;
      seg_en      <= SEGMENTS_OFF;
      clamp_lo    <= 1'b1;
      en          <= 1'b0;
      pass_en     <= 1'b0;
    end else begin
      if (!count_done)
        count <= count - 8'd1;

      case (state)
        OFF:
          if (enable_request) begin
            en          <= 1'b1;
            target_high <= range_request;
            count       <= 8'(BIAS_CYCLES - 1);
            state       <= BIAS_WAIT;
          end

        BIAS_WAIT:
          if (count_done) begin
            pass_en <= 1'b1;
            count   <= 8'(DRAIN_CYCLES - 1);
            state   <= PASS_WAIT;
          end

        // the clamp stays on through power-up, so vdrain rises only to the low-range cap
        PASS_WAIT:
          if (count_done) begin
            if (target_high) begin
              seg_en <= SEGMENTS_HIGH;
              count  <= 8'(SEGMENT_CYCLES - 1);
              state  <= UNCLAMP_WAIT;
            end else begin
              seg_en <= SEGMENTS_LOW;
              state  <= LOW;
            end
          end

        UNCLAMP_WAIT:
          if (count_done) begin
            clamp_lo <= 1'b0;
            state    <= HIGH;
          end

        HIGH:
          if (!enable_request) begin
            seg_en <= SEGMENTS_OFF;
            state  <= SHUTDOWN_CLAMP;
          end else if (!range_request) begin
            clamp_lo <= 1'b1;
            count    <= 8'(DRAIN_CYCLES - 1);
            state    <= CLAMP_WAIT;
          end

        // segments 1 to 3 stay on until vdrain has fallen to the low-range cap
        CLAMP_WAIT:
          if (count_done) begin
            seg_en <= SEGMENTS_LOW;
            state  <= LOW;
          end

        LOW:
          if (!enable_request) begin
            seg_en <= SEGMENTS_OFF;
            state  <= SHUTDOWN_CLAMP;
          end else if (range_request) begin
            seg_en <= SEGMENTS_HIGH;
            count  <= 8'(SEGMENT_CYCLES - 1);
            state  <= UNCLAMP_WAIT;
          end

        SHUTDOWN_CLAMP: begin
          clamp_lo <= 1'b1;
          count    <= 8'(DRAIN_CYCLES - 1);
          state    <= SHUTDOWN_DRAIN;
        end

        SHUTDOWN_DRAIN:
          if (count_done) begin
            pass_en <= 1'b0;
            state   <= SHUTDOWN_BIAS;
          end

        SHUTDOWN_BIAS: begin
          en    <= 1'b0;
          state <= OFF;
        end

        default: begin
          seg_en   <= SEGMENTS_OFF;
          clamp_lo <= 1'b1;
          pass_en  <= 1'b0;
          en       <= 1'b0;
          state    <= OFF;
        end
      endcase
    end

endmodule
