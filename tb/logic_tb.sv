`timescale 1ns/1ps

module logic_tb;

  // TIMING
  localparam real CLOCK_NS       = 1000.0 / 30.72;
  localparam int  BIAS_CYCLES    = 160;
  localparam int  DRAIN_CYCLES   = 10;
  localparam int  SEGMENT_CYCLES = 2;
  localparam int  LATENCY_CYCLES = 4;       // two synchroniser stages, the sequencer and the input phase
  localparam real BIAS_MIN_NS    = 5000.0;  // bias settling allowed by its row
  localparam real CLAMP_MIN_NS   = 300.0;   // vdrain below 0.55 V after clamp_lo
  localparam real TOLERANCE_NS   = 0.5;
  localparam real LOW_VDRAIN_MAX = 0.51;

  // OUTPUT VECTORS {seg_en, clamp_lo, pass_en, en}
  localparam logic [6:0] OFF         = 7'b0000_1_0_0;
  localparam logic [6:0] BIAS        = 7'b0000_1_0_1;
  localparam logic [6:0] PASS        = 7'b0000_1_1_1;
  localparam logic [6:0] LOW         = 7'b0001_1_1_1;
  localparam logic [6:0] HIGH_CLAMP  = 7'b1111_1_1_1;
  localparam logic [6:0] HIGH        = 7'b1111_0_1_1;
  localparam logic [6:0] STOP_HIGH   = 7'b0000_0_1_1;

  integer stderr = 32'h8000_0002;

  // DEVICES
  logic       clk = 1'b0;
  logic       rst_n;
  logic       range_hi = 1'b0;
  logic       en_req = 1'b0;
  logic [3:0] seg_en;
  logic       clamp_lo, en, pass_en;
  real        env_in = 1.0;
  real        vref = 1.0;
  real        vdrain, rf_amp, rf_phase;

  range_ctrl dut (
    .clk(clk), .rst_n(rst_n), .range_hi(range_hi), .en_req(en_req),
    .seg_en(seg_en), .clamp_lo(clamp_lo), .en(en), .pass_en(pass_en)
  );

  cupric_polar_model model (
    .env_in(env_in), .vref(vref), .seg_en(seg_en), .clamp_lo(clamp_lo), .en(en),
    .pass_en(pass_en), .vdrain(vdrain), .rf_amp(rf_amp), .rf_phase(rf_phase)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // BOOKKEEPING
  int  failures = 0;
  int  unknown_outputs = 0;
  real low_vdrain_peak = 0.0;

  task automatic fail(input string message);
    failures++;
    $fdisplay(stderr, "FAIL at %0.1f ns: %0s", $realtime, message);
  endtask

  wire [6:0] outputs = {seg_en, clamp_lo, pass_en, en};

  // ORDER AND TIMING MONITOR
  // Every change of the outputs outside reset must be one step of a sequence, taken
  // only from the state and after the wait that the step needs.
  logic [6:0] visited [$];
  logic [6:0] last_outputs = OFF;
  real en_rise_at, pass_rise_at, clamp_rise_at, segments_at;

  task automatic forget_history();
    last_outputs  = outputs;
    en_rise_at    = $realtime;
    pass_rise_at  = $realtime;
    clamp_rise_at = $realtime;
    segments_at   = $realtime;
  endtask

  function automatic string show(input logic [6:0] vector);
    return $sformatf("seg_en %b clamp_lo %b pass_en %b en %b",
                     vector[6:3], vector[2], vector[1], vector[0]);
  endfunction

  function automatic bit waited(input real since, input int cycles);
    return ($realtime - since) >= cycles * CLOCK_NS - TOLERANCE_NS;
  endfunction

  task automatic check_step(input logic [6:0] old_outputs, input logic [6:0] new_outputs);
    logic [3:0] old_segments, new_segments;
    logic       old_clamp, old_pass, old_en;
    int         changed;

    {old_segments, old_clamp, old_pass, old_en} = old_outputs;
    new_segments = new_outputs[6:3];
    changed = (old_segments != new_segments) + (old_clamp != new_outputs[2])
            + (old_pass != new_outputs[1]) + (old_en != new_outputs[0]);

    if ($isunknown(new_outputs))
      fail($sformatf("unknown output, %0s", show(new_outputs)));
    else if (changed != 1)
      fail($sformatf("%0d output groups changed together, %0s to %0s", changed, show(old_outputs), show(new_outputs)));
    else if (!(new_segments === 4'b0000 || new_segments === 4'b0001 || new_segments === 4'b1111))
      fail($sformatf("segment pattern %b", new_segments));

    // bias
    else if (new_outputs[0] != old_en) begin
      if (old_outputs[6:1] != OFF[6:1])
        fail($sformatf("en changed from %0s", show(old_outputs)));
    end

    // pass device
    else if (new_outputs[1] && !old_pass) begin
      if (old_outputs != BIAS)
        fail($sformatf("pass_en rose from %0s", show(old_outputs)));
      else if ($realtime - en_rise_at < BIAS_MIN_NS)
        fail($sformatf("pass_en %0.1f ns after en, bias needs %0.1f ns", $realtime - en_rise_at, BIAS_MIN_NS));
      else if (!waited(en_rise_at, BIAS_CYCLES))
        fail($sformatf("pass_en %0.1f ns after en, count is %0d cycles", $realtime - en_rise_at, BIAS_CYCLES));
    end else if (!new_outputs[1] && old_pass) begin
      if (old_outputs != PASS)
        fail($sformatf("pass_en fell from %0s", show(old_outputs)));
      else if (!waited(segments_at, DRAIN_CYCLES) || !waited(clamp_rise_at, DRAIN_CYCLES))
        fail("pass_en fell before the drain wait after segments off and clamp on");
    end

    // clamp
    else if (!new_outputs[2] && old_clamp) begin
      if (old_outputs != HIGH_CLAMP)
        fail($sformatf("clamp_lo released from %0s", show(old_outputs)));
      else if (!waited(segments_at, SEGMENT_CYCLES))
        fail($sformatf("clamp_lo released %0.1f ns after the segments", $realtime - segments_at));
    end else if (new_outputs[2] && !old_clamp) begin
      if (!(old_outputs === HIGH || old_outputs === STOP_HIGH))
        fail($sformatf("clamp_lo set from %0s", show(old_outputs)));
    end

    // segments
    else if (old_segments == 4'b0000) begin
      if (!(old_outputs === PASS && (new_segments === 4'b0001 || new_segments === 4'b1111)))
        fail($sformatf("segments %b from %0s", new_segments, show(old_outputs)));
      else if (!waited(pass_rise_at, DRAIN_CYCLES))
        fail($sformatf("segments on %0.1f ns after pass_en", $realtime - pass_rise_at));
    end else if (new_segments == 4'b0001) begin
      if (old_outputs != HIGH_CLAMP)
        fail($sformatf("segments 1 to 3 off from %0s", show(old_outputs)));
      else if ($realtime - clamp_rise_at < CLAMP_MIN_NS)
        fail($sformatf("segments 1 to 3 off %0.1f ns after clamp_lo, vdrain needs %0.1f ns",
                       $realtime - clamp_rise_at, CLAMP_MIN_NS));
      else if (!waited(clamp_rise_at, DRAIN_CYCLES))
        fail($sformatf("segments 1 to 3 off %0.1f ns after clamp_lo, count is %0d cycles",
                       $realtime - clamp_rise_at, DRAIN_CYCLES));
    end else if (new_segments == 4'b1111) begin
      if (old_outputs != LOW)
        fail($sformatf("segments 1 to 3 on from %0s", show(old_outputs)));
    end else if (new_segments == 4'b0000) begin
      if (!(old_outputs === HIGH || old_outputs === LOW))
        fail($sformatf("segments off from %0s", show(old_outputs)));
    end

    // history
    if (new_outputs[0] && !old_en)      en_rise_at    = $realtime;
    if (new_outputs[1] && !old_pass)    pass_rise_at  = $realtime;
    if (new_outputs[2] && !old_clamp)   clamp_rise_at = $realtime;
    if (new_segments != old_segments) segments_at = $realtime;
  endtask

  // Sampled 0.1 ns after a change, so that a netlist's delta steps count as one change.
  always @(outputs) begin
    #0.1;
    if (rst_n !== 1'b1)
      forget_history();
    else if (outputs !== last_outputs) begin
      check_step(last_outputs, outputs);
      visited.push_back(outputs);
      last_outputs = outputs;
    end
  end

  // LOW-RANGE DRAIN SUPPLY
  // Once segments 1 to 3 are off, the clamp must already hold vdrain at its cap.
  bit low_breach = 0;

  always @(vdrain or outputs) begin
    if (rst_n === 1'b1 && outputs === LOW) begin
      if (vdrain > low_vdrain_peak)
        low_vdrain_peak = vdrain;
      if (vdrain > LOW_VDRAIN_MAX && !low_breach) begin
        low_breach = 1;
        fail($sformatf("vdrain %0.4f V in settled low range", vdrain));
      end
    end else
      low_breach = 0;
  end

  // STIMULUS HELPERS
  // Host inputs change between clock edges, at a different phase each time.
  real phase_ns = 3.1;

  task automatic host(input logic range, input logic enable);
    @(posedge clk);
    #(phase_ns);
    phase_ns = phase_ns + 7.3;
    if (phase_ns > CLOCK_NS - 1.0)
      phase_ns = phase_ns - CLOCK_NS + 1.0;
    range_hi = range;
    en_req   = enable;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_for(input logic [6:0] vector, input int limit);
    int waited_cycles = 0;
    while (outputs !== vector && waited_cycles < limit) begin
      @(posedge clk);
      waited_cycles++;
    end
    #1;
  endtask

  logic [6:0] expected [$];

  typedef enum {UP_HIGH, UP_LOW, TO_LOW, TO_HIGH, DOWN_HIGH, DOWN_LOW} sequence_t;

  task automatic plan(input sequence_t name);
    case (name)
      UP_HIGH:   begin expected.push_back(BIAS); expected.push_back(PASS);
                       expected.push_back(HIGH_CLAMP); expected.push_back(HIGH); end
      UP_LOW:    begin expected.push_back(BIAS); expected.push_back(PASS); expected.push_back(LOW); end
      TO_LOW:    begin expected.push_back(HIGH_CLAMP); expected.push_back(LOW); end
      TO_HIGH:   begin expected.push_back(HIGH_CLAMP); expected.push_back(HIGH); end
      DOWN_HIGH: begin expected.push_back(STOP_HIGH); expected.push_back(PASS);
                       expected.push_back(BIAS); expected.push_back(OFF); end
      DOWN_LOW:  begin expected.push_back(PASS); expected.push_back(BIAS); expected.push_back(OFF); end
    endcase
  endtask

  task automatic expect_steps(input string name, input int limit);
    int waited_cycles = 0;
    while (visited.size() < expected.size() && waited_cycles < limit) begin
      @(posedge clk);
      waited_cycles++;
    end
    cycles(40);
    if (visited.size() != expected.size())
      fail($sformatf("%0s: %0d steps, expected %0d", name, visited.size(), expected.size()));
    for (int k = 0; k < expected.size() && k < visited.size(); k++)
      if (visited[k] !== expected[k])
        fail($sformatf("%0s: step %0d is %0s, expected %0s", name, k, show(visited[k]), show(expected[k])));
    $fdisplay(stderr, "%0s: %0d steps checked", name, expected.size());
    visited.delete();
    expected.delete();
  endtask

  task automatic expect_latency(input string name, input real requested_at);
    real limit = requested_at + LATENCY_CYCLES * CLOCK_NS;
    while (visited.size() == 0 && $realtime < limit)
      #1;
    if (visited.size() == 0)
      fail($sformatf("%0s: no response within %0d cycles", name, LATENCY_CYCLES));
  endtask

  task automatic expect_vdrain(input string name, input real low, input real high);
    if (!(vdrain >= low && vdrain <= high))
      fail($sformatf("%0s: vdrain %0.4f V, expected %0.3f to %0.3f V", name, vdrain, low, high));
  endtask

  // RESET CHECK
  // Counts output bits that are X or Z, and fails any that is not at its safe level.
  task automatic check_reset(input string name);
    for (int k = 0; k < 7; k++)
      if ($isunknown(outputs[k]))
        unknown_outputs++;
    if (outputs !== OFF)
      fail($sformatf("%0s: outputs %0s under reset", name, show(outputs)));
  endtask

  task automatic pulse_reset(input string name, input int length);
    #(5.7);
    rst_n = 1'b0;
    #2;
    check_reset({name, ", at assertion"});
    cycles(length);
    check_reset({name, ", held"});
    #(9.1);
    rst_n = 1'b1;
    cycles(3);
    #1;
    check_reset({name, ", after release"});
    visited.delete();
  endtask

  localparam int UP_LIMIT   = BIAS_CYCLES + 60;
  localparam int STEP_LIMIT = 60;

  real requested_at;

  initial begin
    // power-on reset, asserted before the first clock edge
    #1;
    rst_n = 1'b0;
    #1;
    check_reset("power-on, before any clock edge");
    cycles(4);
    check_reset("power-on, held");
    #(7.7);
    rst_n = 1'b1;
    cycles(6);
    check_reset("power-on, after release");
    visited.delete();

    // normal sequences
    host(1, 1);
    requested_at = $realtime;
    expect_latency("power-up to high range", requested_at);
    plan(UP_HIGH);
    expect_steps("power-up to high range", UP_LIMIT);
    cycles(30);
    expect_vdrain("high range", 0.9, 1.1);

    host(0, 1);
    requested_at = $realtime;
    expect_latency("high to low range", requested_at);
    plan(TO_LOW);
    expect_steps("high to low range", STEP_LIMIT);
    cycles(30);
    expect_vdrain("low range", 0.45, LOW_VDRAIN_MAX);

    host(1, 1);
    requested_at = $realtime;
    expect_latency("low to high range", requested_at);
    plan(TO_HIGH);
    expect_steps("low to high range", STEP_LIMIT);
    cycles(30);
    expect_vdrain("high range again", 0.9, 1.1);

    host(1, 0);
    requested_at = $realtime;
    expect_latency("power-down from high range", requested_at);
    plan(DOWN_HIGH);
    expect_steps("power-down from high range", STEP_LIMIT);

    host(0, 1);
    requested_at = $realtime;
    expect_latency("power-up to low range", requested_at);
    plan(UP_LOW);
    expect_steps("power-up to low range", UP_LIMIT);
    cycles(30);
    expect_vdrain("low range after power-up", 0.45, LOW_VDRAIN_MAX);

    host(0, 0);
    requested_at = $realtime;
    expect_latency("power-down from low range", requested_at);
    plan(DOWN_LOW);
    expect_steps("power-down from low range", STEP_LIMIT);

    // requests in the middle of a sequence
    host(1, 1);
    cycles(100);
    host(0, 1);
    plan(UP_HIGH);
    plan(TO_LOW);
    expect_steps("low range asked during power-up", UP_LIMIT + STEP_LIMIT);

    host(1, 1);
    plan(TO_HIGH);
    expect_steps("low to high range before the clamp case", STEP_LIMIT);
    host(0, 1);
    wait_for(HIGH_CLAMP, STEP_LIMIT);
    cycles(3);
    host(1, 1);
    plan(TO_LOW);
    plan(TO_HIGH);
    expect_steps("high range asked back during the clamp wait", 2 * STEP_LIMIT);
    expect_vdrain("high range after the clamp wait", 0.9, 1.1);

    host(0, 1);
    wait_for(HIGH_CLAMP, STEP_LIMIT);
    visited.delete();
    host(0, 0);
    expected.push_back(LOW);
    plan(DOWN_LOW);
    expect_steps("power-down asked during the clamp wait", 2 * STEP_LIMIT);

    host(0, 1);
    cycles(120);
    host(0, 0);
    plan(UP_LOW);
    plan(DOWN_LOW);
    expect_steps("power-down asked during power-up", UP_LIMIT + STEP_LIMIT);

    host(1, 1);
    plan(UP_HIGH);
    expect_steps("power-up to high range for the next cases", UP_LIMIT);
    host(1, 0);
    wait_for(PASS, STEP_LIMIT);
    host(1, 1);
    plan(DOWN_HIGH);
    plan(UP_HIGH);
    expect_steps("power-up asked during power-down", UP_LIMIT + STEP_LIMIT);

    host(0, 1);
    cycles(1);
    host(1, 1);
    plan(TO_LOW);
    plan(TO_HIGH);
    expect_steps("short low-range request", 2 * STEP_LIMIT);

    host(0, 1);
    wait_for(LOW, STEP_LIMIT);
    host(1, 1);
    wait_for(HIGH_CLAMP, STEP_LIMIT);
    host(0, 1);
    plan(TO_LOW);
    plan(TO_HIGH);
    plan(TO_LOW);
    expect_steps("low range asked during the segment wait", 3 * STEP_LIMIT);
    expect_vdrain("low range after the segment wait", 0.45, LOW_VDRAIN_MAX);

    // reset in the middle of a sequence
    host(0, 0);
    plan(DOWN_LOW);
    expect_steps("power-down before the reset cases", STEP_LIMIT);
    host(1, 1);
    cycles(50);
    pulse_reset("reset during power-up", 3);
    plan(UP_HIGH);
    expect_steps("power-up after a reset during power-up", UP_LIMIT);

    host(0, 1);
    wait_for(HIGH_CLAMP, STEP_LIMIT);
    cycles(5);
    pulse_reset("reset during the clamp wait", 2);
    plan(UP_LOW);
    expect_steps("power-up after a reset during the clamp wait", UP_LIMIT);
    expect_vdrain("low range after a reset", 0.45, LOW_VDRAIN_MAX);

    host(1, 1);
    plan(TO_HIGH);
    expect_steps("low to high range before the last reset", STEP_LIMIT);
    host(1, 0);
    pulse_reset("reset with power-down asked", 4);
    cycles(20);
    if (visited.size() != 0)
      fail("outputs moved after a reset with en_req low");
    check_reset("idle after reset");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("low_vdrain_max_v = %0.4f", low_vdrain_peak);
    $finish;
  end

endmodule
