`timescale 1ps/1fs

// Drives rebtick_model and prints what tests/test_model.py checks.
module model_tb;
  logic       stop = 0;
  logic [5:0] code = 6'd0;
  logic [7:0] q;
  logic [3:0] d;
  logic [8:0] a_cap, b_cap;
  logic       cnt_clk, wrap;

  rebtick_model dut (.*);

  localparam int STOPS = 300;
  localparam realtime STOP_SPACING = 1237.0;

  realtime start, first, last;

  task automatic cnt_clk_period(input string name, input int cycles);
    @(posedge cnt_clk) first = $realtime;
    repeat (cycles) @(posedge cnt_clk);
    last = $realtime;
    $display("%s = %.6f", name, (last - first) / cycles);
  endtask

  task automatic fire(input realtime at);
    #(at - $realtime) stop = 1;
    #1000 stop = 0;
  endtask

  initial begin
    #1;

    // steady periods
    $display("period_code0 = %.6f", dut.period_ps(6'd0));
    $display("period_code63 = %.6f", dut.period_ps(6'd63));
    $display("period_code33 = %.6f", dut.period_ps(6'd33));
    cnt_clk_period("cnt_clk_code0", 10);
    code = 6'd63;
    repeat (2) @(posedge cnt_clk);
    cnt_clk_period("cnt_clk_code63", 10);

    // wrap
    code = 6'd0;
    @(negedge wrap) first = $realtime;
    @(negedge wrap) last = $realtime;
    $display("wrap_period = %.6f", last - first);

    // supply
    dut.vdd_v = 1.1;
    dut.restart(0.0);
    $display("period_low_supply = %.6f", dut.period_ps(6'd0));
    cnt_clk_period("cnt_clk_low_supply", 4);
    dut.vdd_v = 1.2;

    // recovery after a clear, none after a set
    code = 6'd1;
    dut.restart(0.0);
    repeat (2) @(posedge cnt_clk);
    code = 6'd0;
    cnt_clk_period("cnt_clk_recovering", 1);
    #100000;
    cnt_clk_period("cnt_clk_recovered", 4);
    code = 6'd1;
    cnt_clk_period("cnt_clk_after_set", 1);

    // an edge that a shorter period brings forward, and the first edge after a restart
    code = 6'd63;
    #1;
    dut.restart(0.0);
    @(posedge cnt_clk) #(4.0 * dut.period_ps(6'd63)) code = 6'd0;
    first = $realtime;
    @(cnt_clk) $display("early_edge_delay = %.6f", $realtime - first);
    #1;
    dut.restart(16.0);
    first = $realtime;
    $display("restart_cnt_clk = %0d", cnt_clk);
    @(cnt_clk) $display("restart_edge_delay = %.6f", $realtime - first);

    // stops across A's switch, B's load and the wrap
    code = 6'd0;
    #1;
    dut.restart(2040.3137);
    start = $realtime;
    for (int k = 1; k <= STOPS; k++) begin
      fire(start + k * STOP_SPACING);
      $display("stop %0.3f %b %b %0d %0d %.9f", (k * STOP_SPACING), q, d, a_cap, b_cap,
               dut.phase_at(start + k * STOP_SPACING + dut.sample_delay_ps));
    end

    // a late phase 3 moves its boundary: 160 ps into a 400 ps period is slot 3 only without it
    dut.skew_ps[3] = 20.0;
    #1;
    dut.restart(0.0);
    start = $realtime;
    fire(start + 4000.0 + 60.0);
    $display("skew_early %b", q);
    fire(start + 8000.0 + 75.0);
    $display("skew_late %b", q);
    $finish;
  end
endmodule
