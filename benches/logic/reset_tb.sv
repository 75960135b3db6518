`timescale 1ps/1fs

// Every output of rebtick_logic must be known from reset on, with known inputs and running clocks.
module reset_tb;
  localparam realtime REF_HALF = 12500.0;
  localparam realtime SYS_HALF = 5000.0;
  localparam realtime CNT_HALF = 4000.0;
  localparam int OUTPUT_BITS = 69;

  logic        ref_clk = 0;
  logic        sys_clk = 0;
  logic        cnt_clk = 0;
  logic        rst_n = 1;
  logic        start = 0;
  logic        read = 0;
  logic        wrap = 0;
  logic [7:0]  q = 8'b00001111;
  logic [3:0]  d = 4'b0000;
  logic [8:0]  a_cap = 9'd0;
  logic [8:0]  b_cap = 9'd0;
  logic [5:0]  code;
  logic [15:0] count;
  logic        done, busy;
  logic [13:0] timestamp;
  logic [29:0] extended;
  logic        bubble;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  bit                     watching = 0;
  int                     samples = 0;

  rebtick_logic dut (
    .ref_clk, .rst_n, .start, .target(16'd3200), .cnt_clk, .code, .count, .done, .busy,
    .sys_clk, .read, .wrap, .q, .d, .a_cap, .b_cap, .timestamp, .extended, .bubble
  );

  always #REF_HALF ref_clk = ~ref_clk;
  always #SYS_HALF sys_clk = ~sys_clk;
  always #CNT_HALF cnt_clk = ~cnt_clk;

  assign outputs = {code, count, done, busy, timestamp, extended, bubble};

  // sampled on both edges of every clock
  always @(ref_clk or sys_clk or cnt_clk)
    if (watching) begin
      #1;
      samples++;
      for (int k = 0; k < OUTPUT_BITS; k++)
        if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    end

  initial begin
    #(100000.0);
    rst_n = 0;
    #(1000.0);
    watching = 1;
    #(200000.0);
    rst_n = 1;

    // a read, a wrap fall and a search start after the release
    #(300000.0);
    @(negedge sys_clk) read = 1;
    @(negedge sys_clk) read = 0;
    wrap = 1;
    #(100000.0);
    wrap = 0;
    @(negedge ref_clk) start = 1;
    @(negedge ref_clk) start = 0;
    #(5000000.0);

    $display("reset samples %0d unknown_outputs %0d", samples, $countones(unknown));
    $finish;
  end
endmodule
