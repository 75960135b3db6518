`timescale 1ps/1fs

// Stops a whole number of periods and the golden ratio's fraction of one apart, at least
// 1.35 ns, so their phases fill one period evenly.
module linearity_tb;
  logic       stop = 0;
  logic [5:0] code = 6'd0;
  logic [7:0] q;
  logic [3:0] d;
  logic [8:0] a_cap, b_cap;
  logic       cnt_clk, wrap;

  rebtick_model dut (.*);

  initial begin
    int stops;
    real period, spacing;
    if (!$value$plusargs("stops=%d", stops)) $fatal(1, "linearity_tb: no +stops=N");
    #1;
    dut.restart(0.0);
    period = dut.period_ps(code);
    spacing = ($ceil(1350.0 / period) + 0.6180339887) * period;
    for (int k = 0; k < stops; k++) begin
      #(spacing - 1000.0) stop = 1;
      #1000 stop = 0;
      $display("capture %b %b %0d %0d", q, d, a_cap, b_cap);
    end
    $finish;
  end
endmodule
