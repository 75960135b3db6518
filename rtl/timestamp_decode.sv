`timescale 1ns / 1ps

// Combines one capture into the 14-bit timestamp 8 N + f. The fine slot f comes from the
// thermometer q, the ring-period count L from (c1, c0) in slots 4 to 7 and from the retimed
// (c5, c4) advanced by one in slots 0 to 3, and the upper count from B + 1 while L is 0 or 1
// and from A otherwise, so that no source is read while it can be switching.
module timestamp_decode (
  input  logic [7:0]  q,
  input  logic [3:0]  d,
  input  logic [8:0]  a_cap,
  input  logic [8:0]  b_cap,
  output logic [13:0] timestamp,
  output logic        bubble
);

  logic [7:0]  run_start;
  logic [3:0]  ones;
  logic [2:0]  start_slot;
  logic [3:0]  starts;
  logic [2:0]  fine;
  logic [1:0]  low;
  logic [8:0]  upper;

  function automatic logic [1:0] gray_count(input logic high, input logic low_bit);
    return {high, high ^ low_bit};
  endfunction

  // fine slot
  always_comb begin
    ones = '0;
    starts = '0;
    start_slot = '0;
    for (int k = 0; k < 8; k++) begin
      run_start[k] = q[k] && !q[(k + 7) % 8];
      ones = ones + {3'b000, q[k]};
      starts = starts + {3'b000, run_start[k]};
      if (run_start[k])
        start_slot = 3'(k);
    end

    bubble = 1'b1;
    fine = '0;
    if (starts == 4'd1 && (ones == 4'd4 || ones == 4'd5)) begin
      bubble = 1'b0;
      fine = start_slot + 3'd3;
    end else if (starts == 4'd1 && ones == 4'd3) begin
      bubble = 1'b0;
      fine = start_slot + 3'd2;
    end
  end

  // coarse count
  assign low = fine[2] ? gray_count(d[1], d[0]) : gray_count(d[3], d[2]) + 2'd1;
  assign upper = low[1] ? a_cap : b_cap + 9'd1;
  assign timestamp = {upper, low, fine};

endmodule
