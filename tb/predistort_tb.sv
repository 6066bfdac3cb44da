`timescale 1ns/1ps

module predistort_tb;

  // TIMING
  localparam real CLOCK_NS  = 1000.0 / 61.44;
  localparam real DRIVE_NS  = 4.0;              // host inputs change this long after a rising edge
  localparam real READ_NS   = CLOCK_NS - 1.0;   // outputs are read this long after it
  localparam int  POINTS    = 17;
  localparam int  CODES     = 4096;
  localparam int  LATENCY_SEARCH = 8;
  localparam int  REPORTED_FAILURES = 30;

  `include "predistort_tables.svh"

  integer stderr = 32'h8000_0002;

  // DEVICE
  logic              clk = 1'b0;
  logic              rst_n;
  logic [11:0]       env_code = '0;
  logic              bank_sel = 1'b0;
  logic              wr_en = 1'b0;
  logic              wr_table = 1'b0;
  logic [4:0]        wr_addr = '0;
  logic [11:0]       wr_data = '0;
  logic [11:0]       env_pd_code;
  logic signed [11:0] phase_pd_code;

  predistort dut (
    .clk(clk), .rst_n(rst_n), .env_code(env_code), .bank_sel(bank_sel),
    .wr_en(wr_en), .wr_table(wr_table), .wr_addr(wr_addr), .wr_data(wr_data),
    .env_pd_code(env_pd_code), .phase_pd_code(phase_pd_code)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // BOOKKEEPING
  int failures = 0;
  int unknown_outputs = 0;
  int samples_checked = 0;
  int writes_applied = 0;
  int latency = -1;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES)
      $fdisplay(stderr, "FAIL at %0.1f ns: %0s", $realtime, message);
  endtask

  // RANDOM DRAWS
  integer seed = 20240611;

  function automatic int draw(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // REFERENCE TABLES
  // The bench's own copy of both banks, updated by every write it presents.
  int env_entry [2][POINTS];
  int phase_entry [2][POINTS];

  task automatic load_reset_contents();
    for (int k = 0; k < POINTS; k++) begin
      env_entry[0][k]   = RESET_ENV_BANK0[12*k +: 12];
      env_entry[1][k]   = RESET_ENV_BANK1[12*k +: 12];
      phase_entry[0][k] = $signed(RESET_PHASE_BANK0[12*k +: 12]);
      phase_entry[1][k] = $signed(RESET_PHASE_BANK1[12*k +: 12]);
    end
  endtask

  // Straight line between the segment's two entries, rounded half up, in real arithmetic.
  function automatic int between(input int low, input int high, input int code);
    real fraction;
    fraction = (code % 256) / 256.0;
    return low + int'($floor((high - low) * fraction + 0.5));
  endfunction

  function automatic int env_reference(input int bank, input int code);
    return between(env_entry[bank][code / 256], env_entry[bank][code / 256 + 1], code);
  endfunction

  function automatic int phase_reference(input int bank, input int code);
    return between(phase_entry[bank][code / 256], phase_entry[bank][code / 256 + 1], code);
  endfunction

  function automatic bit inside_segment(input int value, input int low, input int high);
    return value >= (low < high ? low : high) && value <= (low < high ? high : low);
  endfunction

  // SCOREBOARD
  // Cycle n runs from rising edge n to edge n + 1. A sample presented in cycle n is due at the
  // outputs in cycle n + latency, once the latency has been measured. Samples wait in a ring
  // indexed by the cycle in which they were presented.
  localparam int RING = 64;

  int  cycle = 0;
  bit  reset_seen = 0;
  bit  comparing = 0;
  int  pending = 0;
  bit  due [RING];
  int  due_code [RING];
  int  due_bank [RING];
  int  due_env [RING];
  int  due_phase [RING];
  int  due_other_env [RING];
  int  due_other_phase [RING];
  int  due_env_ends [RING][2];      // entries that served the sample, since a later write may change them
  int  due_phase_ends [RING][2];
  logic [11:0] seen_env [RING];
  logic [11:0] seen_phase [RING];

  task automatic forget_samples();
    for (int k = 0; k < RING; k++)
      due[k] = 0;
    pending = 0;
  endtask

  task automatic count_unknown();
    for (int k = 0; k < 12; k++) begin
      if ($isunknown(env_pd_code[k]))
        unknown_outputs++;
      if ($isunknown(phase_pd_code[k]))
        unknown_outputs++;
    end
  endtask

  task automatic check_sample(input int slot);
    int code, bank;
    string origin;

    code = due_code[slot];
    bank = due_bank[slot];
    samples_checked++;

    if (env_pd_code !== 12'(due_env[slot]) || phase_pd_code !== 12'(due_phase[slot])) begin
      origin = "";
      if (env_pd_code === 12'(due_other_env[slot]) || phase_pd_code === 12'(due_other_phase[slot]))
        origin = ", matching the other bank";
      fail($sformatf("code %0d bank %0d: env %0d phase %0d, expected %0d and %0d%0s",
                     code, bank, env_pd_code, phase_pd_code, due_env[slot], due_phase[slot], origin));
    end

    if (!inside_segment(env_pd_code, due_env_ends[slot][0], due_env_ends[slot][1]))
      fail($sformatf("code %0d bank %0d: env %0d outside its entries %0d and %0d",
                     code, bank, env_pd_code, due_env_ends[slot][0], due_env_ends[slot][1]));
    if (!inside_segment(phase_pd_code, due_phase_ends[slot][0], due_phase_ends[slot][1]))
      fail($sformatf("code %0d bank %0d: phase %0d outside its entries %0d and %0d",
                     code, bank, phase_pd_code, due_phase_ends[slot][0], due_phase_ends[slot][1]));
  endtask

  always @(posedge clk) begin : reader
    int slot;
    cycle++;
    #(READ_NS);
    if (reset_seen)
      count_unknown();
    seen_env[cycle % RING] = env_pd_code;
    seen_phase[cycle % RING] = phase_pd_code;
    slot = (cycle - latency) % RING;
    if (comparing && due[slot]) begin
      check_sample(slot);
      due[slot] = 0;
      pending--;
    end
  end

  // STIMULUS
  // One sample a clock. A write rides along with a sample and goes to the bank that the
  // sample's bank_sel leaves idle.
  task automatic present(input int code, input int bank, input bit write,
                         input int table_index, input int address, input int data);
    int segment, slot;

    @(posedge clk);
    #(DRIVE_NS);
    env_code = code;
    bank_sel = bank;
    wr_en = write;
    wr_table = table_index;
    wr_addr = address;
    wr_data = data;

    segment = code / 256;
    slot = cycle % RING;
    if (due[slot])
      fail("bench: a sample was overwritten before it was checked");
    due[slot] = 1;
    pending++;
    due_code[slot] = code;
    due_bank[slot] = bank;
    due_env[slot] = env_reference(bank, code);
    due_phase[slot] = phase_reference(bank, code);
    due_other_env[slot] = env_reference(1 - bank, code);
    due_other_phase[slot] = phase_reference(1 - bank, code);
    due_env_ends[slot][0] = env_entry[bank][segment];
    due_env_ends[slot][1] = env_entry[bank][segment + 1];
    due_phase_ends[slot][0] = phase_entry[bank][segment];
    due_phase_ends[slot][1] = phase_entry[bank][segment + 1];

    if (write && address < POINTS) begin
      writes_applied++;
      if (table_index)
        phase_entry[1 - bank][address] = $signed(12'(data));
      else
        env_entry[1 - bank][address] = data;
    end
  endtask

  task automatic sample(input int code, input int bank);
    present(code, bank, 0, 0, 0, 0);
  endtask

  task automatic sweep(input int bank);
    for (int code = 0; code < CODES; code++)
      sample(code, bank);
  endtask

  // Lets the last samples reach the outputs, with no write on the held inputs.
  task automatic drain();
    @(posedge clk);
    #(DRIVE_NS);
    wr_en = 1'b0;
    repeat (LATENCY_SEARCH) @(posedge clk);
    #(CLOCK_NS / 2.0);
    if (comparing && pending != 0)
      fail($sformatf("%0d samples never reached the outputs", pending));
    forget_samples();
  endtask

  // RESET
  task automatic check_reset_outputs(input string name);
    count_unknown();
    if (env_pd_code !== 12'd0 || phase_pd_code !== 12'sd0)
      fail($sformatf("%0s: env %b phase %b under reset", name, env_pd_code, phase_pd_code));
  endtask

  task automatic pulse_reset(input string name, input int length);
    @(posedge clk);
    #(9.3);
    comparing = 0;
    rst_n = 1'b0;
    reset_seen = 1;
    #0.5;
    check_reset_outputs({name, ", at assertion"});
    forget_samples();
    load_reset_contents();
    repeat (length) @(posedge clk);
    #2;
    check_reset_outputs({name, ", held"});
    #(5.1);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check_reset_outputs({name, ", one edge after release"});
    comparing = 1;
  endtask

  // LATENCY
  // Holds one code, presents another and counts the cycles until both outputs take its value.
  task automatic measure_latency(input int bank, input int from_code, input int to_code,
                                 output int clocks);
    int old_env, old_phase, new_env, new_phase, start;

    old_env = env_reference(bank, from_code);
    old_phase = phase_reference(bank, from_code);
    new_env = env_reference(bank, to_code);
    new_phase = phase_reference(bank, to_code);
    clocks = -1;
    if (old_env == new_env || old_phase == new_phase) begin
      fail($sformatf("latency: codes %0d and %0d give equal outputs in bank %0d", from_code, to_code, bank));
      return;
    end

    repeat (6) sample(from_code, bank);
    start = cycle + 1;
    repeat (LATENCY_SEARCH + 1) sample(to_code, bank);
    drain();

    for (int k = 0; k <= LATENCY_SEARCH && clocks < 0; k++)
      if (seen_env[(start + k) % RING] === 12'(new_env) && seen_phase[(start + k) % RING] === 12'(new_phase))
        clocks = k;
    if (clocks < 0) begin
      fail($sformatf("latency: code %0d never reached the outputs in bank %0d", to_code, bank));
      return;
    end
    for (int k = 0; k < clocks; k++)
      if (seen_env[(start + k) % RING] !== 12'(old_env) || seen_phase[(start + k) % RING] !== 12'(old_phase))
        fail($sformatf("latency: outputs left code %0d's values %0d cycles after code %0d was presented",
                       from_code, k, to_code));
    for (int k = clocks; k <= LATENCY_SEARCH; k++)
      if (seen_env[(start + k) % RING] !== 12'(new_env) || seen_phase[(start + k) % RING] !== 12'(new_phase))
        fail($sformatf("latency: outputs left code %0d's values %0d cycles after it was presented", to_code, k));
  endtask

  // NEW CONTENTS
  // Arbitrary tables that differ from the old ones at every entry and hold both code extremes
  // side by side, so that the arithmetic sees its largest steps.
  int new_env [2][POINTS];
  int new_phase [2][POINTS];

  task automatic make_new_contents();
    for (int bank = 0; bank < 2; bank++) begin
      for (int k = 0; k < POINTS; k++) begin
        new_env[bank][k] = draw(4096);
        new_phase[bank][k] = $signed(12'($random(seed)));
      end
      new_env[bank][3 + bank] = 0;
      new_env[bank][4 + bank] = 4095;
      new_env[bank][10 + bank] = 4095;
      new_env[bank][11 + bank] = 0;
      new_phase[bank][6 + bank] = -2048;
      new_phase[bank][7 + bank] = 2047;
      new_phase[bank][13 + bank] = 2047;
      new_phase[bank][14 + bank] = -2048;
      for (int k = 0; k < POINTS; k++) begin
        if (new_env[bank][k] == env_entry[bank][k])
          new_env[bank][k] = (new_env[bank][k] + 1) % 4096;
        if (new_phase[bank][k] == phase_entry[bank][k])
          new_phase[bank][k] = new_phase[bank][k] == 2047 ? 2046 : new_phase[bank][k] + 1;
      end
    end
  endtask

  // FRAME WITH A BANK REWRITE
  // Streams codes every clock while the host rewrites all 34 entries of the idle bank in a
  // shuffled order with gaps of up to two clocks, and adds writes to the unused addresses 17
  // to 31, which must change nothing.
  int stream_code = 1234;

  task automatic stream(input int bank, input int count);
    repeat (count) begin
      stream_code = (stream_code + 1 + draw(700)) % CODES;
      sample(stream_code, bank);
    end
  endtask

  task automatic rewrite_idle_bank(input int active, input bit write_on_first);
    int order [34];
    int pick, swap, entry, table_index, gap;
    bit first;

    for (int k = 0; k < 34; k++)
      order[k] = k;
    for (int k = 33; k > 0; k--) begin
      pick = draw(k + 1);
      swap = order[k];
      order[k] = order[pick];
      order[pick] = swap;
    end

    first = write_on_first;
    for (int k = 0; k < 34; k++) begin
      gap = first ? 0 : draw(3);
      first = 0;
      stream(active, gap);
      table_index = order[k] / POINTS;
      entry = order[k] % POINTS;
      stream_code = (stream_code + 389) % CODES;
      present(stream_code, active, 1, table_index, entry,
              table_index ? 12'(new_phase[1 - active][entry]) : new_env[1 - active][entry]);
      if (k % 11 == 5) begin
        stream_code = (stream_code + 389) % CODES;
        present(stream_code, active, 1, k % 2, POINTS + k % 15, 12'hfff - k);
      end
    end
  endtask

  // RANDOM SELECTS AND WRITES
  // bank_sel changes at random from sample to sample while writes go on, so that each write
  // lands in the bank left idle by its own edge.
  task automatic random_traffic(input int count);
    int bank;
    repeat (count) begin
      bank = draw(2);
      stream_code = draw(CODES);
      if (draw(3) == 0)
        present(stream_code, bank, 1, draw(2), draw(32), draw(4096));
      else
        sample(stream_code, bank);
    end
  endtask

  // SEQUENCE
  int clocks;

  initial begin
    load_reset_contents();

    // power-on reset, asserted before the first clock edge
    #1;
    rst_n = 1'b0;
    reset_seen = 1;
    #1;
    check_reset_outputs("power-on, before any clock edge");
    repeat (4) @(posedge clk);
    #3;
    check_reset_outputs("power-on, held");
    #(4.3);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check_reset_outputs("power-on, one edge after release");

    // latency, measured in both banks
    measure_latency(0, 0, 4095, latency);
    if (latency >= 0) begin
      measure_latency(0, 4095, 1000, clocks);
      if (clocks != latency)
        fail($sformatf("latency: %0d clocks from code 4095 to 1000, %0d from 0 to 4095", clocks, latency));
      measure_latency(1, 300, 3000, clocks);
      if (clocks != latency)
        fail($sformatf("latency: %0d clocks in bank 1, %0d in bank 0", clocks, latency));
    end
    // The streams are compared at the measured latency, so without one the bench stops here
    // and leaves latency_clocks unprinted.
    if (latency < 0) begin
      $display("failures = %0d", failures);
      $display("unknown_outputs = %0d", unknown_outputs);
      $finish;
    end
    comparing = 1;

    // reset contents, every code of both banks, then every code in a scrambled order with
    // bank_sel changing at random
    sweep(0);
    sweep(1);
    for (int k = 0; k < CODES; k++)
      sample((k * 2731 + 1234) % CODES, draw(2));
    drain();

    // a frame with both banks rewritten in turn
    make_new_contents();
    stream(0, 40);
    rewrite_idle_bank(0, 0);
    stream(0, 30);
    rewrite_idle_bank(1, 1);
    stream(1, 30);
    stream(0, 60);
    sweep(0);
    sweep(1);
    drain();
    for (int k = 0; k < POINTS; k++)
      for (int bank = 0; bank < 2; bank++)
        if (env_entry[bank][k] != new_env[bank][k] || phase_entry[bank][k] != new_phase[bank][k])
          fail($sformatf("bench: entry %0d of bank %0d was not rewritten", k, bank));

    random_traffic(3000);
    sweep(0);
    sweep(1);
    drain();

    // reset in the middle of a stream restores the reset contents
    stream(1, 20);
    pulse_reset("reset during a stream", 3);
    sweep(0);
    sweep(1);
    drain();

    if (writes_applied < 68)
      fail($sformatf("bench: only %0d writes reached a table", writes_applied));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("latency_clocks = %0d", latency);
    $display("samples_checked = %0d", samples_checked);
    $display("writes_checked = %0d", writes_applied);
    $finish;
  end

endmodule
