// Real-number model of cupric_polar: clamp, envelope amplifier and PA tables against drain supply.
`timescale 1ns/1ps

module cupric_polar_model #(
  parameter real STEP_NS = 1.0   // envelope filter step
) (
  input  real        env_in,
  input  real        vref,
  input  logic [3:0] seg_en,
  input  logic       clamp_lo,
  input  logic       en,
  input  logic       pass_en,
  output real        vdrain,
  output real        rf_amp,
  output real        rf_phase
);

  localparam int MAX_POINTS = 64;
  localparam int MAX_SECTIONS = 4;
  localparam int MAX_DELAY_STEPS = 256;
  localparam real PI = 3.14159265358979;

  // TABLE CONTENTS
  real clamp_low_ratio, clamp_high_ratio, floor_v;
  real env_gain, env_offset_v, env_delay_ns, off_tau_ns;
  int  sections;
  real section_freq [MAX_SECTIONS];
  real section_q [MAX_SECTIONS];   // 0 for a real pole
  int  points [2];                 // 0 low range, 1 high range
  real table_v [2][MAX_POINTS];
  real table_amp [2][MAX_POINTS];
  real table_phase [2][MAX_POINTS];

  // FILTER STATE
  real b0 [MAX_SECTIONS], b1 [MAX_SECTIONS], b2 [MAX_SECTIONS];
  real a1 [MAX_SECTIONS], a2 [MAX_SECTIONS];
  real x1 [MAX_SECTIONS], x2 [MAX_SECTIONS], y1 [MAX_SECTIONS], y2 [MAX_SECTIONS];
  real history [MAX_DELAY_STEPS];
  int  newest;
  real delay_steps;

  // TABLE READER
  task automatic fail(input string path, input int line_number, input string why);
    $fatal(1, "cupric_polar_model: %0s line %0d: %0s", path, line_number, why);
  endtask

  task automatic read_tables(input string path);
    int fd, count, line_number, range_index, k;
    string line;
    reg [8*16-1:0] key, word, extra;   // Icarus scans words into vectors, not strings
    real first, second, third;
    bit finished;
    bit [7:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cupric_polar_model: can't open table file %0s", path);
    sections = 0;
    points[0] = 0;
    points[1] = 0;
    seen = 0;
    finished = 0;
    line_number = 0;

    while (!$feof(fd) && !finished) begin
      line = "";
      count = $fgets(line, fd);
      line_number++;
      if (count == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      key = 0;
      if ($sscanf(line, "%s", key) != 1)
        continue;

      case (key)
        "clamp_low", "clamp_high", "floor_v", "env_gain", "env_offset_v", "env_delay_ns", "off_tau_ns": begin
          if ($sscanf(line, "%s %f %s", key, first, extra) != 2)
            fail(path, line_number, "expected a name and one number");
          case (key)
            "clamp_low":    begin clamp_low_ratio = first;  seen[0] = 1; end
            "clamp_high":   begin clamp_high_ratio = first; seen[1] = 1; end
            "floor_v":      begin floor_v = first;          seen[2] = 1; end
            "env_gain":     begin env_gain = first;         seen[3] = 1; end
            "env_offset_v": begin env_offset_v = first;     seen[4] = 1; end
            "env_delay_ns": begin env_delay_ns = first;     seen[5] = 1; end
            default:        begin off_tau_ns = first;       seen[6] = 1; end
          endcase
        end
        "env_pole": begin
          if (sections == MAX_SECTIONS)
            fail(path, line_number, "too many poles");
          word = 0;
          if ($sscanf(line, "%s %s %f %f %s", key, word, first, second, extra) == 4 && word == "pair") begin
            section_freq[sections] = first;
            section_q[sections] = second;
          end else if ($sscanf(line, "%s %s %f %s", key, word, first, extra) == 3 && word == "real") begin
            section_freq[sections] = first;
            section_q[sections] = 0.0;
          end else
            fail(path, line_number, "expected env_pole real F or env_pole pair F Q");
          if (!(section_freq[sections] > 0.0) || (word == "pair" && !(section_q[sections] > 0.0)))
            fail(path, line_number, "pole frequency and Q must be positive");
          sections++;
        end
        "pa": begin
          word = 0;
          if ($sscanf(line, "%s %s %f %f %f %s", key, word, first, second, third, extra) != 5)
            fail(path, line_number, "expected pa RANGE VDRAIN AMPLITUDE PHASE");
          if (word == "low")
            range_index = 0;
          else if (word == "high")
            range_index = 1;
          else
            fail(path, line_number, "range must be low or high");
          k = points[range_index];
          if (k == MAX_POINTS)
            fail(path, line_number, "too many points");
          if (k > 0 && !(first > table_v[range_index][k-1]))
            fail(path, line_number, "drain supply must rise through the table");
          if (!(first > 0.0) || second < 0.0)
            fail(path, line_number, "drain supply must be positive and amplitude not negative");
          table_v[range_index][k] = first;
          table_amp[range_index][k] = second;
          table_phase[range_index][k] = third;
          points[range_index] = k + 1;
        end
        "end":
          finished = 1;
        default:
          fail(path, line_number, $sformatf("unknown entry %0s", key));
      endcase
    end
    $fclose(fd);

    if (!finished)
      fail(path, line_number, "no end line, so the file is cut short");
    if (seen != 8'h7f)
      fail(path, line_number, "a scalar entry is missing");
    if (sections == 0)
      fail(path, line_number, "no envelope amplifier pole");
    if (points[0] < 2 || points[1] < 2)
      fail(path, line_number, "each range needs at least two points");
    if (env_delay_ns < 0.0 || env_delay_ns >= (MAX_DELAY_STEPS - 2) * STEP_NS)
      fail(path, line_number, "group delay out of range for the step");
    if (!(off_tau_ns > 0.0))
      fail(path, line_number, "off_tau_ns must be positive");
  endtask

  // BILINEAR SECTIONS, PREWARPED AT EACH POLE
  task automatic design_filter();
    real w, c, q, a0;
    for (int s = 0; s < sections; s++) begin
      w = 2.0 * PI * section_freq[s];
      c = 1.0 / $tan(w * STEP_NS * 1e-9 / 2.0);
      q = section_q[s];
      if (q == 0.0) begin
        a0 = 1.0 + c;
        b0[s] = 1.0 / a0;
        b1[s] = 1.0 / a0;
        b2[s] = 0.0;
        a1[s] = (1.0 - c) / a0;
        a2[s] = 0.0;
      end else begin
        a0 = 1.0 + c / q + c * c;
        b0[s] = 1.0 / a0;
        b1[s] = 2.0 / a0;
        b2[s] = 1.0 / a0;
        a1[s] = (2.0 - 2.0 * c * c) / a0;
        a2[s] = (1.0 - c / q + c * c) / a0;
      end
    end
    delay_steps = env_delay_ns / STEP_NS;
  endtask

  task automatic reset_filter(input real level);
    for (int s = 0; s < sections; s++) begin
      x1[s] = level;
      x2[s] = level;
      y1[s] = level;
      y2[s] = level;
    end
    for (int k = 0; k < MAX_DELAY_STEPS; k++)
      history[k] = level;
  endtask

  // CLAMP
  function automatic real target(input real envelope, input real reference, input logic low);
    real level, limit;
    limit = (low ? clamp_low_ratio : clamp_high_ratio) * reference;
    level = (envelope < limit) ? envelope : limit;
    if (level < floor_v)
      level = floor_v;
    return env_gain * level + env_offset_v;
  endfunction

  function automatic real delayed_input();
    int whole, index;
    real fraction, later, earlier;
    whole = $rtoi(delay_steps);
    fraction = delay_steps - whole;
    index = (newest - whole + MAX_DELAY_STEPS) % MAX_DELAY_STEPS;
    later = history[index];
    earlier = history[(index - 1 + MAX_DELAY_STEPS) % MAX_DELAY_STEPS];
    return later + fraction * (earlier - later);
  endfunction

  // PA TABLES
  // Outside a table the amplitude keeps the end point's ratio to vdrain and the phase its end value.
  function automatic real interpolate(input int range_index, input real v, input bit phase);
    int last, k;
    real fraction;
    last = points[range_index] - 1;
    if (v <= table_v[range_index][0])
      return phase ? table_phase[range_index][0] : table_amp[range_index][0] * v / table_v[range_index][0];
    if (v >= table_v[range_index][last])
      return phase ? table_phase[range_index][last] : table_amp[range_index][last] * v / table_v[range_index][last];
    k = 0;
    while (table_v[range_index][k+1] < v)
      k++;
    fraction = (v - table_v[range_index][k]) / (table_v[range_index][k+1] - table_v[range_index][k]);
    if (phase)
      return table_phase[range_index][k] + fraction * (table_phase[range_index][k+1] - table_phase[range_index][k]);
    return table_amp[range_index][k] + fraction * (table_amp[range_index][k+1] - table_amp[range_index][k]);
  endfunction

  task automatic update_outputs();
    int range_index;
    range_index = (seg_en[3:1] == 3'b000) ? 0 : 1;
    rf_phase = interpolate(range_index, vdrain, 1);
    if (seg_en == 4'b0000 || !(vdrain > 0.0))
      rf_amp = 0.0;
    else
      rf_amp = interpolate(range_index, vdrain, 0);
  endtask

  // ENVELOPE AMPLIFIER STEP
  // With en or pass_en low the pass device is off and vdrain discharges into the PA and bleed.
  task automatic advance();
    real x, y;
    if (!(en === 1'b1 && pass_en === 1'b1)) begin
      vdrain = vdrain * $exp(-STEP_NS / off_tau_ns);
      reset_filter(vdrain);
      newest = 0;
    end else begin
      newest = (newest + 1) % MAX_DELAY_STEPS;
      history[newest] = target(env_in, vref, clamp_lo);
      x = delayed_input();
      for (int s = 0; s < sections; s++) begin
        y = b0[s] * x + b1[s] * x1[s] + b2[s] * x2[s] - a1[s] * y1[s] - a2[s] * y2[s];
        x2[s] = x1[s];
        x1[s] = x;
        y2[s] = y1[s];
        y1[s] = y;
        x = y;
      end
      vdrain = x;
    end
    update_outputs();
  endtask

  string table_path;

  initial begin
    if (!$value$plusargs("model_tables=%s", table_path))
      table_path = "model/tables_tt.txt";
    read_tables(table_path);
    design_filter();
    vdrain = 0.0;
    newest = 0;
    reset_filter(0.0);
    update_outputs();
    forever begin
      #(STEP_NS);
      advance();
    end
  end

endmodule
