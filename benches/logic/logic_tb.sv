`timescale 1ps/1fs

// Trim search and capture read of rebtick_logic around the real-number model.
module logic_tb;
  localparam realtime REF_HALF = 12500.0;
  localparam realtime SYS_HALF = 5000.0;
  localparam int TARGET = 3200;
  localparam real TARGET_PS = 500.0;
  localparam real WINDOW_PS = 1024 * 2 * REF_HALF;
  localparam int SEARCH_CYCLES = 20000;

  // The search compares counts, each within one count of W / (16 T), so it resolves
  // the period to about 0.1 % and a neighbour closer by less than that may lose.
  localparam real RESOLUTION_PS = 0.5;

  // capture read: the shortest LSB the rows allow, stops 0.2 LSB either side of a switch
  localparam real READ_PERIOD_PS = 485.0;
  localparam real SIDE = 0.2 / 8.0;
  localparam realtime LEAD = 200000.0;
  localparam realtime EARLY_READ = 4000.0;
  localparam realtime LATE_READ = 480000.0;

  logic        ref_clk = 0;
  logic        sys_clk = 0;
  logic        rst_n = 1;
  logic        start = 0;
  logic        read = 0;
  logic        stop = 0;
  logic [5:0]  code;
  logic [15:0] count;
  logic        done, busy;
  logic [7:0]  q;
  logic [3:0]  d;
  logic [8:0]  a_cap, b_cap;
  logic        cnt_clk, wrap;
  logic [13:0] timestamp;
  logic [29:0] extended;
  logic        bubble;

  string       variants [4] = '{"nearer_above", "nearer_below", "step_back", "top"};
  int          failures = 0;
  int          decode_checks = 0;
  logic [15:0] wrap_falls = 0;

  rebtick_model ring (.stop, .code, .q, .d, .a_cap, .b_cap, .cnt_clk, .wrap);

  rebtick_logic dut (
    .ref_clk, .rst_n, .start, .target(16'(TARGET)), .cnt_clk, .code, .count, .done, .busy,
    .sys_clk, .read, .wrap, .q, .d, .a_cap, .b_cap, .timestamp, .extended, .bubble
  );

  always #REF_HALF ref_clk = ~ref_clk;
  always #SYS_HALF sys_clk = ~sys_clk;
  always @(negedge wrap) wrap_falls++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  task automatic reset_logic();
    rst_n = 0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
  endtask

  // search

  function automatic real expected_count(input logic [5:0] c);
    return WINDOW_PS / (16.0 * ring.period_ps(c));
  endfunction

  function automatic real distance_ps(input logic [5:0] c);
    real period = ring.period_ps(c);
    return period > TARGET_PS ? period - TARGET_PS : TARGET_PS - period;
  endfunction

  // SAR results reachable when each count may be one off its expected value
  function automatic logic [63:0] reachable_results();
    logic [63:0] codes = 64'd1;
    logic [63:0] next;
    logic [5:0]  trial;
    real         expected;
    for (int b = 5; b >= 0; b--) begin
      next = '0;
      for (int c = 0; c < 64; c++)
        if (codes[c]) begin
          trial = 6'(c) | (6'd1 << b);
          expected = expected_count(trial);
          if (expected >= TARGET + 1.0) next[trial] = 1'b1;
          else if (expected < TARGET - 1.0) next[c] = 1'b1;
          else begin
            next[trial] = 1'b1;
            next[c] = 1'b1;
          end
        end
      codes = next;
    end
    return codes;
  endfunction

  function automatic bit nearest_among(input int kept, input int result);
    real best = 1.0e9;
    if (kept < result - 1 || kept > result + 1) return 0;
    for (int c = result - 1; c <= result + 1; c++)
      if (c >= 0 && c <= 63 && distance_ps(6'(c)) < best) best = distance_ps(6'(c));
    return distance_ps(6'(kept)) <= best + RESOLUTION_PS;
  endfunction

  // period of code c set to period_ps by scaling t0
  task automatic place(input logic [5:0] c, input real period_ps);
    ring.t0_ps = ring.t0_ps * period_ps / ring.period_ps(c);
  endtask

  // Besides the fitted set as it stands, the ring is moved so that each branch of the end
  // step decides: the code above the result nearer (nearer_above), the result itself
  // (nearer_below), the code below after a bank that steps back at its major carry
  // (step_back), and a result at code 63 (top).
  task automatic shape_ring(input string variant);
    real step, back;
    if (variant == "nearer_above") begin
      place(6'd20, TARGET_PS);
      step = ring.period_ps(6'd21) - ring.period_ps(6'd20);
      place(6'd20, TARGET_PS - 0.75 * step);
    end else if (variant == "nearer_below") begin
      place(6'd20, TARGET_PS);
      step = ring.period_ps(6'd21) - ring.period_ps(6'd20);
      place(6'd20, TARGET_PS - 0.25 * step);
    end else if (variant == "step_back") begin
      ring.w[5] = ring.w[0] + ring.w[1] + ring.w[2] + ring.w[3] + ring.w[4] - 0.5 * ring.w[0];
      place(6'd31, TARGET_PS);
      back = ring.period_ps(6'd31) - ring.period_ps(6'd32);
      place(6'd31, TARGET_PS - 0.25 * back);
    end else if (variant == "top") begin
      place(6'd63, 0.96 * TARGET_PS);
    end else if (variant != "") begin
      $fatal(1, "logic_tb: unknown ring variant %s", variant);
    end
  endtask

  task automatic run_search(input string set_name, input string path, input string variant);
    logic [63:0] results;
    string       name;
    string       listed;
    bit          accepted;
    int          cycles;
    real         expected;

    name = set_name;
    if (variant != "") name = $sformatf("%s_%s", set_name, variant);
    ring.load(path);
    shape_ring(variant);
    reset_logic();
    start <= 1;
    @(posedge ref_clk) start <= 0;
    cycles = 0;
    @(posedge ref_clk);
    while (!done && cycles < SEARCH_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!done) begin
      fail($sformatf("search %s: no done within %0d ref_clk cycles", name, SEARCH_CYCLES));
      $display("search %s none", name);
      return;
    end

    // kept code against the reachable results and their neighbours
    results = reachable_results();
    listed = "";
    accepted = 0;
    for (int r = 0; r < 64; r++)
      if (results[r]) begin
        listed = {listed, listed == "" ? "" : ",", $sformatf("%0d", r)};
        if (nearest_among(code, r)) accepted = 1;
      end
    expected = expected_count(code);
    $display("search %s result %s kept %0d count %0d expected %.3f period_ps %.3f cycles %0d",
             name, listed, code, count, expected, ring.period_ps(code), cycles);
    if (!accepted)
      fail($sformatf("search %s: kept code %0d (%.3f ps) is not the nearest to %.1f ps beside result %s",
                     name, code, ring.period_ps(code), TARGET_PS, listed));
    if (busy)
      fail($sformatf("search %s: busy still set with done", name));
    if (count > expected + 1.0 || count < expected - 1.0)
      fail($sformatf("search %s: count %0d at code %0d, expected %.3f", name, count, code, expected));
  endtask

  // capture read

  // Restarts the ring so that a stop decides at phase p_target, reads the capture read_delay
  // after the stop edge, and checks the timestamp and its extension against the true phase.
  task automatic read_stop(input string name, input string label, input real p_target, input realtime read_delay);
    realtime read_edge, stop_edge, decision;
    real     period, start_phase, phase;
    logic [13:0] ideal;
    logic [15:0] extension;
    logic [29:0] wanted;

    period = ring.period_ps(code);
    read_edge = 2.0 * SYS_HALF * $ceil(($realtime + 2.0 * LEAD + read_delay) / (2.0 * SYS_HALF)) + SYS_HALF;
    stop_edge = read_edge - read_delay;
    decision = stop_edge + ring.sample_delay_ps;
    start_phase = p_target - (LEAD / period);
    if (start_phase < 0.0) start_phase += 2048.0;
    if (start_phase >= 2048.0) start_phase -= 2048.0;

    read <= #(read_edge - SYS_HALF - $realtime) 1'b1;
    read <= #(read_edge + SYS_HALF - $realtime) 1'b0;

    #(decision - LEAD - $realtime);
    ring.restart(start_phase);
    #(stop_edge - $realtime);
    stop = 1;
    #(decision - $realtime);
    phase = ring.phase_at($realtime);
    ideal = 14'($rtoi($floor(8.0 * phase)) % 16384);
    extension = wrap_falls + 16'(ideal < 14'd8192 && wrap);
    wanted = {extension, ideal};
    #(1000.0);
    stop = 0;

    #(read_edge + 3.5 * 2.0 * SYS_HALF - $realtime);
    decode_checks++;
    $display("read %s %s delay_ns %.0f phase %.4f ideal %0d timestamp %0d extension %0d wanted %0d bubble %b",
             name, label, read_delay / 1000.0, phase, ideal, timestamp, extended[29:14], extension, bubble);
    if (bubble !== 1'b0 || timestamp !== ideal || extended !== wanted)
      fail($sformatf("read %s %s at %.0f ns: timestamp %0d extension %0d bubble %b, expected %0d extension %0d",
                     name, label, read_delay / 1000.0, timestamp, extended[29:14], bubble, ideal, extension));
  endtask

  task automatic read_boundaries(input string name, input string path);
    real switches [$];
    string labels [$];
    realtime delays [2];
    delays[0] = EARLY_READ;
    delays[1] = LATE_READ;

    // c4/c5 to c0/c1 in every L, the L steps (B + 1 to A between 1 and 2), bit 13 and the wrap
    for (int low = 0; low < 4; low++) begin
      switches.push_back(800.0 + low + 0.5);
      labels.push_back($sformatf("L%0d_slot4", low));
      switches.push_back(801.0 + low);
      labels.push_back($sformatf("L%0d_to_L%0d", low, (low + 1) % 4));
    end
    switches.push_back(1024.0);
    labels.push_back("bit13");
    switches.push_back(2048.0);
    labels.push_back("wrap");

    // The skews are zeroed so that the slot the model captures is floor(8 phase). The ring
    // restarts far from a wrap while the logic is held in reset, so both fall counts start at 0.
    rst_n = 0;
    @(posedge ref_clk);
    ring.load(path);
    for (int k = 0; k < 8; k++) ring.skew_ps[k] = 0.0;
    ring.t0_ps = ring.t0_ps * READ_PERIOD_PS / ring.period_ps(code);
    ring.restart(100.0);
    repeat (2) @(posedge ref_clk);
    wrap_falls = 0;
    rst_n = 1;
    repeat (4) @(posedge ref_clk);

    foreach (switches[s])
      foreach (delays[r]) begin
        read_stop(name, {labels[s], "_before"}, switches[s] - SIDE, delays[r]);
        read_stop(name, {labels[s], "_after"}, switches[s] + SIDE, delays[r]);
      end
  endtask

  initial begin
    string list, name, path;
    int    handle, fields, sets;
    string names [$];
    string paths [$];

    if (!$value$plusargs("sets=%s", list)) $fatal(1, "logic_tb: no +sets=PATH");
    handle = $fopen(list, "r");
    if (handle == 0) $fatal(1, "logic_tb: cannot open %s", list);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %s\n", name, path);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "logic_tb: %s: line for %s has %0d fields, not 2", list, name, fields);
      names.push_back(name);
      paths.push_back(path);
    end
    $fclose(handle);
    sets = names.size();
    if (sets == 0) $fatal(1, "logic_tb: %s lists no parameter set", list);

    #(1000.0);
    foreach (names[k]) begin
      run_search(names[k], paths[k], "");
      foreach (variants[v]) run_search(names[k], paths[k], variants[v]);
    end
    foreach (names[k]) read_boundaries(names[k], paths[k]);

    $display("end sets %0d reads %0d failures %0d", sets, decode_checks, failures);
    $finish;
  end
endmodule
