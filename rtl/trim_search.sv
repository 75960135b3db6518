`timescale 1ns / 1ps

// Finds the ring's trim code by counting cnt_clk cycles over a window of ref_clk cycles.
// A successive approximation from bit 5 keeps each trial bit whose count reaches the target,
// then the result and its two neighbours are counted again and the one nearest the target is
// kept. The kept code is set, given one more window, and that count is latched with done.
// ref_clk opens the count gate, cnt_clk sees it through a synchroniser, and the count is read
// only once the counter's own view of the gate has come back low through a second synchroniser.
module trim_search #(
  parameter int WINDOW = 1024,
  parameter int WAIT = 4,  // 100 ns against 12 ns of plate recovery at ss_cold
  parameter int COUNT_BITS = 16
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [COUNT_BITS-1:0] target,
  input  logic                  cnt_clk,
  output logic [5:0]            code,
  output logic [COUNT_BITS-1:0] count,
  output logic                  done,
  output logic                  busy
);

  localparam int LONGEST = (WINDOW > WAIT) ? WINDOW : WAIT;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW - 1);
  localparam logic [TIMER_BITS-1:0] WAIT_LAST = TIMER_BITS'(WAIT - 1);

  typedef enum logic [1:0] {IDLE, SETTLE, GATE, DRAIN} step_t;
  typedef enum logic [2:0] {SAR, MIDDLE, LOWER, UPPER, FINAL} phase_t;

  // reset release, one synchroniser per clock
  logic ref_reset_meta, ref_rst_n;
  logic cnt_reset_meta, cnt_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_rst_n, ref_reset_meta} <= 2'b00;
    else        {ref_rst_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) {cnt_rst_n, cnt_reset_meta} <= 2'b00;
    else        {cnt_rst_n, cnt_reset_meta} <= {cnt_reset_meta, 1'b1};

  // cnt_clk side: gate synchroniser and counter
  logic                  gate;
  logic [1:0]            gate_sync;
  logic                  counting;
  logic [COUNT_BITS-1:0] cycles;

  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      gate_sync <= '0;
      counting  <= 1'b0;
      cycles    <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      counting  <= gate_sync[1];
      if (gate_sync[1] && !counting)
        cycles <= COUNT_BITS'(1);
      else if (gate_sync[1])
        cycles <= cycles + 1'b1;
    end

  // ref_clk side
  step_t                 step;
  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            bit_index;
  logic [5:0]            result;
  logic [5:0]            best_code;
  logic [COUNT_BITS-1:0] best_distance;
  logic [1:0]            ack_sync;
  logic                  ack_seen;

  // A window whose gate never came back from cnt_clk counted nothing, and the counter
  // still holds the previous window, so it reads as zero.
  logic [COUNT_BITS-1:0] measured;
  logic [COUNT_BITS-1:0] distance;
  logic                  nearer;
  logic [5:0]            sar_code;
  logic [5:0]            kept_code;

  always_comb begin
    measured  = ack_seen ? cycles : '0;
    distance  = (measured >= target) ? measured - target : target - measured;
    nearer    = distance < best_distance;
    sar_code  = code;
    if (measured < target)
      sar_code[bit_index] = 1'b0;
    if (bit_index != 3'd0)
      sar_code[bit_index - 3'd1] = 1'b1;
    kept_code = nearer ? code : best_code;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step          <= IDLE;
      phase         <= SAR;
      timer         <= '0;
      bit_index     <= 3'd5;
      result        <= '0;
      best_code     <= '0;
      best_distance <= '0;
      ack_sync      <= '0;
      ack_seen      <= 1'b0;
      gate          <= 1'b0;
      code          <= '0;
      count         <= '0;
      done          <= 1'b0;
      busy          <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], counting};

      case (step)
        IDLE:
          if (start) begin
            phase     <= SAR;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            timer     <= WAIT_LAST;
            done      <= 1'b0;
            busy      <= 1'b1;
            step      <= SETTLE;
          end

        SETTLE:
          if (timer == '0) begin
            gate     <= 1'b1;
            ack_seen <= 1'b0;
            timer    <= WINDOW_LAST;
            step     <= GATE;
          end else begin
            timer <= timer - 1'b1;
          end

        GATE: begin
          if (ack_sync[1])
            ack_seen <= 1'b1;
          if (timer == '0) begin
            gate <= 1'b0;
            step <= DRAIN;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        DRAIN:
          if (!ack_sync[1]) begin
            timer <= WAIT_LAST;
            step  <= SETTLE;

            case (phase)
              SAR: begin
                code <= sar_code;
                if (bit_index == 3'd0) begin
                  result <= sar_code;
                  phase  <= MIDDLE;
                end else begin
                  bit_index <= bit_index - 3'd1;
                end
              end

              MIDDLE: begin
                best_code     <= code;
                best_distance <= distance;
                if (code != 6'd0) begin
                  code  <= code - 6'd1;
                  phase <= LOWER;
                end else begin
                  code  <= code + 6'd1;
                  phase <= UPPER;
                end
              end

              // ties keep the search's own result
              LOWER: begin
                if (nearer) begin
                  best_code     <= code;
                  best_distance <= distance;
                end
                if (result != 6'd63) begin
                  code  <= result + 6'd1;
                  phase <= UPPER;
                end else begin
                  code  <= kept_code;
                  phase <= FINAL;
                end
              end

              UPPER: begin
                if (nearer) begin
                  best_code     <= code;
                  best_distance <= distance;
                end
                code  <= kept_code;
                phase <= FINAL;
              end

              // final window on the kept code
              default: begin
                count <= measured;
                done  <= 1'b1;
                busy  <= 1'b0;
                step  <= IDLE;
              end
            endcase
          end
      endcase
    end

endmodule
