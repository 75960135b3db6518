`timescale 1ns / 1ps

// The macro's digital side: the trim search on ref_clk, and the capture read on sys_clk.
// A read decodes the present capture and extends it by the count of wrap-pin falls. The pin
// is sampled at the read edge through a two-flop synchroniser, so the result is loaded two
// cycles after the read, with the pin level and fall count as they stood at the read edge.
// A capture with timestamp bit 13 set while the pin already reads low belongs to the count
// before the last fall.
module rebtick_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] target,
  input  logic        cnt_clk,
  output logic [5:0]  code,
  output logic [15:0] count,
  output logic        done,
  output logic        busy,
  input  logic        sys_clk,
  input  logic        read,
  input  logic        wrap,
  input  logic [7:0]  q,
  input  logic [3:0]  d,
  input  logic [8:0]  a_cap,
  input  logic [8:0]  b_cap,
  output logic [13:0] timestamp,
  output logic [29:0] extended,
  output logic        bubble
);

  // trim
  trim_search #(
    .COUNT_BITS(16)
  ) search (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .start   (start),
    .target  (target),
    .cnt_clk (cnt_clk),
    .code    (code),
    .count   (count),
    .done    (done),
    .busy    (busy)
  );

  // capture decode
  logic [13:0] decoded;
  logic        decoded_bubble;

  timestamp_decode decode (
    .q         (q),
    .d         (d),
    .a_cap     (a_cap),
    .b_cap     (b_cap),
    .timestamp (decoded),
    .bubble    (decoded_bubble)
  );

  // reset release
  logic sys_reset_meta, sys_rst_n;

  always_ff @(posedge sys_clk or negedge rst_n)
    if (!rst_n) {sys_rst_n, sys_reset_meta} <= 2'b00;
    else        {sys_rst_n, sys_reset_meta} <= {sys_reset_meta, 1'b1};

  // wrap pin and its falls
  logic        wrap_meta, wrap_sync, wrap_last;
  logic [15:0] falls;
  logic        falling;
  logic [15:0] falls_now;

  assign falling = wrap_last && !wrap_sync;
  assign falls_now = falls + {15'd0, falling};

  always_ff @(posedge sys_clk or negedge sys_rst_n)
    if (!sys_rst_n) begin
      wrap_meta <= 1'b0;
      wrap_sync <= 1'b0;
      wrap_last <= 1'b0;
      falls     <= '0;
    end else begin
      wrap_meta <= wrap;
      wrap_sync <= wrap_meta;
      wrap_last <= wrap_sync;
      falls     <= falls_now;
    end

  // read pipeline, two stages to match the synchroniser
  logic [1:0]  reading;
  logic [13:0] held [0:1];
  logic [1:0]  held_bubble;
  logic [15:0] extension;

  // the capture was taken before the last counted fall
  assign extension = falls_now - {15'd0, held[1][13] && !wrap_sync};

  always_ff @(posedge sys_clk or negedge sys_rst_n)
    if (!sys_rst_n) begin
      reading     <= '0;
      held[0]     <= '0;
      held[1]     <= '0;
      held_bubble <= '0;
      timestamp   <= '0;
      extended    <= '0;
      bubble      <= 1'b0;
    end else begin
      reading <= {reading[0], read};
      if (read) begin
        held[0]        <= decoded;
        held_bubble[0] <= decoded_bubble;
      end
      held[1]        <= held[0];
      held_bubble[1] <= held_bubble[0];
      if (reading[1]) begin
        timestamp <= held[1];
        bubble    <= held_bubble[1];
        extended  <= {extension, held[1]};
      end
    end

endmodule
