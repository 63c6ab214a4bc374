// ==============================================================================
// band_search.sv   binary band search with closer-band pick
// ==============================================================================

`timescale 1ns / 1ps

module band_search #(
  parameter int Width        = 9,
  parameter int SettleCycles = 8,
  parameter int Target       = 256
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             start,
  input  logic             window_valid,
  input  logic [Width-1:0] window_count,
  output logic             window_start,
  output logic [2:0]       band,
  output logic             done,
  output logic [Width-1:0] count
);

  localparam int                   TimerBits   = (SettleCycles > 2) ? $clog2(SettleCycles) : 1;
  localparam logic [TimerBits-1:0] TimerLoad   = TimerBits'(SettleCycles - 1);
  localparam logic [Width-1:0]     TargetCount = Width'(Target);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count
  } state_t;

  state_t               state;
  logic [TimerBits-1:0] timer;
  logic [1:0]           bit_index;
  logic                 neighbour;
  logic [2:0]           first_band;
  logic [Width-1:0]     first_count;

  logic                 keep;
  logic [2:0]           trial_bit;
  logic [2:0]           kept_band;
  logic [Width-1:0]     distance_first;
  logic [Width-1:0]     distance_now;
  logic                 pick_first;

  // decision on the count just taken
  assign keep      = window_count <= TargetCount;
  assign trial_bit = 3'd1 << bit_index;
  assign kept_band = keep ? band : (band & ~trial_bit);

  // closer band, the lower one on a tie
  assign distance_first = (first_count >= TargetCount) ? first_count - TargetCount
                                                       : TargetCount - first_count;
  assign distance_now   = (window_count >= TargetCount) ? window_count - TargetCount
                                                        : TargetCount - window_count;
  assign pick_first     = (distance_first < distance_now) ||
                          (distance_first == distance_now && first_band < band);

  // ------------------------------------------------------------------------------
  // Search
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Idle;
      timer        <= '0;
      bit_index    <= 2'd2;
      neighbour    <= 1'b0;
      first_band   <= '0;
      first_count  <= '0;
      band         <= 3'd4;
      done         <= 1'b0;
      count        <= '0;
      window_start <= 1'b0;
    end else if (clear) begin
      state        <= Idle;
      done         <= 1'b0;
      window_start <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;

      case (state)
        Idle: begin
          if (start) begin
            band      <= 3'd4;
            bit_index <= 2'd2;
            neighbour <= 1'b0;
            timer     <= TimerLoad;
            state     <= Settle;
          end
        end

        Settle: begin
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else begin
            window_start <= 1'b1;
            state        <= Count;
          end
        end

        Count: begin
          if (window_valid) begin
            timer <= TimerLoad;
            state <= Settle;

            // binary steps
            if (!neighbour && bit_index != 2'd0) begin
              band      <= kept_band | (trial_bit >> 1);
              bit_index <= bit_index - 1'b1;

            // Band 7 counting low has no band above it, so it is kept without a neighbour count.
            end else if (!neighbour && keep && band == 3'd7) begin
              count <= window_count;
              done  <= 1'b1;
              state <= Idle;

            // count the other band of the bracket
            end else if (!neighbour) begin
              first_band  <= band;
              first_count <= window_count;
              band        <= keep ? band + 3'd1 : band - 3'd1;
              neighbour   <= 1'b1;

            // keep the closer of the two
            end else begin
              band  <= pick_first ? first_band : band;
              count <= pick_first ? first_count : window_count;
              done  <= 1'b1;
              state <= Idle;
            end
          end
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
