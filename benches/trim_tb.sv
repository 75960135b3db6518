`timescale 1ps/1fs

// Runs trim_search against rebtick_model once for each line of the draws file
// (label t0_ps w0..w5 start_periods ref_offset_ps) and prints the kept code.
module trim_tb;
  localparam realtime REF_HALF = 12500.0;
  localparam int TARGET = 3200;
  localparam int TIMEOUT_CYCLES = 40000;

  logic        ref_clk = 0;
  logic        rst_n = 0;
  logic        start = 0;
  logic        stop = 0;
  logic [5:0]  code;
  logic [15:0] count;
  logic        done, busy;
  logic [7:0]  q;
  logic [3:0]  d;
  logic [8:0]  a_cap, b_cap;
  logic        cnt_clk, wrap;

  rebtick_model ring (.stop, .code, .q, .d, .a_cap, .b_cap, .cnt_clk, .wrap);
  trim_search search (.ref_clk, .rst_n, .start, .target(16'(TARGET)), .cnt_clk, .code, .count, .done, .busy);

  always #REF_HALF ref_clk = ~ref_clk;

  initial begin
    string path, label;
    int handle, fields;
    real t0, weights [0:5], start_periods, offset;

    if (!$value$plusargs("draws=%s", path)) $fatal(1, "trim_tb: no +draws=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "trim_tb: cannot open %s", path);

    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %f %f %f %f %f %f %f %f %f\n", label, t0, weights[0], weights[1], weights[2],
                       weights[3], weights[4], weights[5], start_periods, offset);
      if (fields <= 0) continue;
      if (fields != 10) $fatal(1, "trim_tb: %s: draw %s has %0d fields, not 10", path, label, fields);

      // reset, then restart the ring a drawn time after a ref_clk edge
      rst_n = 0;
      repeat (2) @(posedge ref_clk);
      ring.t0_ps = t0;
      foreach (weights[k]) ring.w[k] = weights[k];
      #(offset);
      ring.restart(start_periods);
      @(posedge ref_clk) rst_n <= 1;
      repeat (3) @(posedge ref_clk);
      start <= 1;
      @(posedge ref_clk) start <= 0;

      fork
        wait (done);
        #(TIMEOUT_CYCLES * 2 * REF_HALF);
      join_any
      disable fork;
      if (!done) $fatal(1, "trim_tb: draw %s: no done within %0d ref_clk cycles", label, TIMEOUT_CYCLES);
      $display("result %s %0d %0d %.6f", label, code, count, ring.period_ps(code));
    end
    $fclose(handle);
    $finish;
  end
endmodule
