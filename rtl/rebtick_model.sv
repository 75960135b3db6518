`timescale 1ps/1fs

// Real-number model of the Rebtick macro: ring, dividers, counter and capture, with its
// parameters read from a file that the trim bench fits to the extracted core. The ring is a
// phase accumulator, re-anchored at every code change, so a count window costs one event per
// cnt_clk edge and none per ring phase. A stop reads the phase at stop + sample_delay_ps and
// the captured fields follow out_delay_ps later.
// Every delay below comes from the parameter file, which Verilator cannot see.
// verilator lint_off ZERODLY
module rebtick_model (
  input  logic       stop,
  input  logic [5:0] code,
  output logic [7:0] q,
  output logic [3:0] d,
  output logic [8:0] a_cap,
  output logic [8:0] b_cap,
  output logic       cnt_clk,
  output logic       wrap
);

  localparam int KEYS = 29;
  localparam int COUNTER_SIZE = 512;

  // parameters, in the units of the file
  real t0_ps;
  real w [0:5];
  real kv_per_v, v0_v, kt_per_c, temp0_c;
  real vdd_v, temp_c;
  real skew_ps [0:7];
  real sample_delay_ps, out_delay_ps;
  real c_switch_lsb, c45_switch_lsb, a_switch_lsb, b_switch_lsb;
  real recovery_pct, recovery_ns;

  // ring state: phase in periods, constant period from the anchor, longer until recovery_end
  bit         running;
  real        anchor_time, anchor_phase;
  real        steady_period, recovery_period;
  real        recovery_end, steady_phase;
  logic [5:0] applied_code;

  // cnt_clk's next edge, counted in edges since phase 0
  longint      next_edge;
  int unsigned generation;
  realtime     loop_wake;
  real         edge_step;
  int unsigned requested, served, ticket, fired;

  // parameter file

  function automatic string key_name(input int index);
    case (index)
      0: return "t0_ps";
      1: return "w0";
      2: return "w1";
      3: return "w2";
      4: return "w3";
      5: return "w4";
      6: return "w5";
      7: return "kv_per_v";
      8: return "v0_v";
      9: return "kt_per_c";
      10: return "temp0_c";
      11: return "vdd_v";
      12: return "temp_c";
      13: return "skew0_ps";
      14: return "skew1_ps";
      15: return "skew2_ps";
      16: return "skew3_ps";
      17: return "skew4_ps";
      18: return "skew5_ps";
      19: return "skew6_ps";
      20: return "skew7_ps";
      21: return "sample_delay_ps";
      22: return "out_delay_ps";
      23: return "c_switch_lsb";
      24: return "c45_switch_lsb";
      25: return "a_switch_lsb";
      26: return "b_switch_lsb";
      27: return "recovery_pct";
      default: return "recovery_ns";
    endcase
  endfunction

  function automatic int key_index(input string name);
    for (int k = 0; k < KEYS; k++)
      if (key_name(k) == name) return k;
    return -1;
  endfunction

  task automatic set_key(input int index, input real value);
    case (index)
      0: t0_ps = value;
      1, 2, 3, 4, 5, 6: w[index - 1] = value;
      7: kv_per_v = value;
      8: v0_v = value;
      9: kt_per_c = value;
      10: temp0_c = value;
      11: vdd_v = value;
      12: temp_c = value;
      13, 14, 15, 16, 17, 18, 19, 20: skew_ps[index - 13] = value;
      21: sample_delay_ps = value;
      22: out_delay_ps = value;
      23: c_switch_lsb = value;
      24: c45_switch_lsb = value;
      25: a_switch_lsb = value;
      26: b_switch_lsb = value;
      27: recovery_pct = value;
      default: recovery_ns = value;
    endcase
  endtask

  task automatic load(input string path);
    int    handle, fields, index, cut;
    string line, name, extra;
    real   value;
    bit    found [0:KEYS-1];
    int    line_number = 0;

    foreach (found[k]) found[k] = 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "rebtick_model: cannot open parameter file %s", path);

    while ($fgets(line, handle) != 0) begin
      line_number++;
      cut = line.len();
      for (int k = 0; k < line.len(); k++)
        if (line.substr(k, k) == "#" && cut == line.len()) cut = k;
      line = line.substr(0, cut - 1);
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 && name == "") continue;
      if (fields == 3) $fatal(1, "rebtick_model: %s line %0d: unexpected %s after the value", path, line_number, extra);
      if (fields != 2)
        $fatal(1, "rebtick_model: %s line %0d is not a name and a number: %s", path, line_number, line);
      index = key_index(name);
      if (index < 0) $fatal(1, "rebtick_model: %s line %0d: unknown key %s", path, line_number, name);
      if (found[index]) $fatal(1, "rebtick_model: %s line %0d: %s given twice", path, line_number, name);
      found[index] = 1;
      set_key(index, value);
    end
    $fclose(handle);

    for (int k = 0; k < KEYS; k++)
      if (!found[k]) $fatal(1, "rebtick_model: %s has no %s", path, key_name(k));
    if (t0_ps <= 0.0 || recovery_ns < 0.0 || sample_delay_ps < 0.0 || out_delay_ps < 0.0)
      $fatal(1, "rebtick_model: %s: t0_ps must be positive and the delays not negative", path);

    // keep the ring's phase across a reload
    if (running) retime(phase_at($realtime));
    else restart(0.0);
  endtask

  // period and phase

  function automatic real period_ps(input logic [5:0] c);
    real sum = 1.0;
    for (int k = 0; k < 6; k++)
      if (c[k] === 1'b1) sum += w[k];
    return t0_ps * sum * (1.0 + kv_per_v * (vdd_v - v0_v)) * (1.0 + kt_per_c * (temp_c - temp0_c));
  endfunction

  function automatic real phase_at(input realtime t);
    if (t <= recovery_end) return anchor_phase + (t - anchor_time) / recovery_period;
    return steady_phase + (t - recovery_end) / steady_period;
  endfunction

  function automatic real time_at(input real phase);
    if (phase <= steady_phase) return anchor_time + (phase - anchor_phase) * recovery_period;
    return recovery_end + (phase - steady_phase) * steady_period;
  endfunction

  function automatic longint floor_int(input real x);
    longint whole = longint'(x);
    if (real'(whole) > x) whole--;
    return whole;
  endfunction

  function automatic int wrap_mod(input longint x, input int size);
    longint r = x % longint'(size);
    return int'(r < 0 ? r + longint'(size) : r);
  endfunction

  // counter and divider states as functions of the phase

  function automatic int count_a(input real phase);
    return wrap_mod(floor_int((phase - a_switch_lsb / 8.0) / 4.0), COUNTER_SIZE);
  endfunction

  function automatic int count_b(input real phase);
    return wrap_mod(floor_int((phase - 2.0 - b_switch_lsb / 8.0) / 4.0), COUNTER_SIZE);
  endfunction

  function automatic logic [1:0] gray(input int count);
    case (count)
      0: return 2'b00;
      1: return 2'b01;
      2: return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  function automatic logic [7:0] thermometer(input real phase, input real period);
    real fraction = phase - real'(floor_int(phase));
    real start, width;
    logic [7:0] bits;
    for (int k = 0; k < 8; k++) begin
      start = k / 8.0 + skew_ps[k] / period;
      width = (k + 4) / 8.0 + skew_ps[(k + 4) % 8] / period - start;
      bits[k] = (fraction - start) - real'(floor_int(fraction - start)) < width;
    end
    return bits;
  endfunction

  // ring control

  // cnt_clk is A's bit 1 and A becomes even at edge k, phase 8 k + a_switch_lsb / 8
  task automatic set_divider();
    longint last_edge = floor_int((phase_at($realtime) - a_switch_lsb / 8.0) / 8.0);
    cnt_clk = last_edge[0];
    wrap = last_edge[7];
    next_edge = last_edge + 1;
    generation++;
    requested++;
  endtask

  task automatic retime(input real phase);
    anchor_time = $realtime;
    anchor_phase = phase;
    steady_period = period_ps(applied_code);
    edge_step = 8.0 * steady_period;
    recovery_period = steady_period;
    recovery_end = anchor_time;
    steady_phase = phase;
    running = 1;
    set_divider();
  endtask

  task automatic restart(input real start_periods);
    if (start_periods < 0.0 || start_periods >= 2048.0)
      $fatal(1, "rebtick_model: restart phase %f outside 0 to 2048 periods", start_periods);
    applied_code = code;
    retime(start_periods);
  endtask

  function automatic realtime edge_time(input longint edge_count);
    real phase = 8.0 * edge_count + a_switch_lsb / 8.0;
    if (phase > steady_phase) return recovery_end + (phase - steady_phase) * steady_period;
    return time_at(phase);
  endfunction

  // The edge loop sleeps to each edge and drops an edge whose retime came while it slept.
  // A retime that brings the next edge ahead of the loop's wake-up hands the edges before
  // it to a chain of ticketed events, which a later retime drops in turn. Icarus spends a
  // few microseconds on every pass, so a steady pass only adds 8 T to the last wake-up.
  initial begin
    int unsigned slept;
    wait (running);
    slept = generation;
    loop_wake = edge_time(next_edge);
    forever begin
      #(loop_wake - $realtime);
      if (slept == generation) begin
        {wrap, cnt_clk} = {next_edge[7], next_edge[0]};
        next_edge++;
        loop_wake = loop_wake >= recovery_end ? loop_wake + edge_step : edge_time(next_edge);
      end else begin
        slept = generation;
        loop_wake = edge_time(next_edge);
      end
    end
  end

  // looks before it waits, so a retime at time 0 is never missed
  always begin
    if (running && served != requested) begin
      served = requested;
      ticket++;
      if (edge_time(next_edge) < loop_wake) fired <= #(edge_time(next_edge) - $realtime) ticket;
    end
    @(requested);
  end

  always @(fired) begin
    if (fired == ticket) begin
      {wrap, cnt_clk} = {next_edge[7], next_edge[0]};
      next_edge++;
      ticket++;
      if (edge_time(next_edge) < loop_wake) fired <= #(edge_time(next_edge) - $realtime) ticket;
    end
  end

  always @(code) begin
    logic [5:0] cleared;
    real phase_now, pending;
    if (running) begin
      cleared = applied_code & ~code;
      phase_now = phase_at($realtime);
      pending = recovery_end;
      applied_code = code;
      retime(phase_now);
      if (cleared != 0) pending = $realtime + recovery_ns * 1000.0;
      if (pending > $realtime) begin
        recovery_period = steady_period * (1.0 + recovery_pct / 100.0);
        recovery_end = pending;
        steady_phase = anchor_phase + (recovery_end - anchor_time) / recovery_period;
        set_divider();
      end
    end
  end

  // capture

  always @(posedge stop) begin
    realtime decision;
    real phase, period;
    logic [1:0] count, late_count;
    if (!running) $fatal(1, "rebtick_model: stop before a parameter file was loaded");
    decision = $realtime + sample_delay_ps;
    phase = phase_at(decision);
    period = decision < recovery_end ? recovery_period : steady_period;
    count = gray(wrap_mod(floor_int(phase - c_switch_lsb / 8.0), 4));
    late_count = gray(wrap_mod(floor_int(phase - c45_switch_lsb / 8.0), 4));
    q <= #(sample_delay_ps + out_delay_ps) thermometer(phase, period);
    d <= #(sample_delay_ps + out_delay_ps) {late_count, count};
    a_cap <= #(sample_delay_ps + out_delay_ps) 9'(count_a(phase));
    b_cap <= #(sample_delay_ps + out_delay_ps) 9'(count_b(phase));
  end

  initial begin
    string path;
    running = 0;
    applied_code = '0;
    generation = 0;
    loop_wake = 0.0;
    requested = 0;
    served = 0;
    ticket = 0;
    q = '0;
    d = '0;
    a_cap = '0;
    b_cap = '0;
    cnt_clk = 0;
    wrap = 0;
    if ($value$plusargs("rebtick_params=%s", path)) load(path);
  end

endmodule
// verilator lint_on ZERODLY
