// ==============================================================================
// trim_search.sv   chopped successive-approximation I/Q trim
// ==============================================================================

`timescale 1ns / 1ps

module trim_search #(
  parameter int SettleCycles = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       comp_out,
  output logic [4:0] trim,
  output logic       mon_swap,
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic       fail,
  output logic [4:0] c1,
  output logic [4:0] c2
);

  localparam int                   TimerBits = (SettleCycles > 2) ? $clog2(SettleCycles) : 1;
  localparam logic [TimerBits-1:0] TimerLoad = TimerBits'(SettleCycles - 1);
  localparam logic [4:0]           MidCode   = 5'd16;

  logic [TimerBits-1:0] timer;
  logic [2:0]           bit_index;
  logic                 comp_sync;
  logic                 decision;
  logic [4:0]           kept;
  logic [4:0]           trial_bit;
  logic [4:0]           mean;

  // decision and the code it leaves
  assign decision  = mon_swap ? !comp_sync : comp_sync;
  assign trial_bit = 5'd1 << bit_index;
  assign kept      = decision ? trim : (trim & ~trial_bit);

  // (c1 + c2 + 1) >> 1 without a carry bit
  assign mean      = (c1 >> 1) + (kept >> 1) + {4'd0, c1[0] | kept[0]};

  // ------------------------------------------------------------------------------
  // Comparator capture
  // ------------------------------------------------------------------------------

  // mon_comp fires on the rising edge, so its decision is taken here on the falling edge,
  // half a period later, and reaches the code, c2, pass and fail from this flop alone. A
  // reading still uses the decision of the edge before it, so SettleCycles is unchanged.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) comp_sync <= 1'b0;
    else        comp_sync <= comp_out;
  end

  // ------------------------------------------------------------------------------
  // Search
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= MidCode;
      mon_swap  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      pass      <= 1'b0;
      fail      <= 1'b0;
      c1        <= '0;
      c2        <= '0;
      timer     <= '0;
      bit_index <= 3'd4;
    end else if (start) begin
      trim      <= MidCode;
      mon_swap  <= 1'b0;
      busy      <= 1'b1;
      done      <= 1'b0;
      pass      <= 1'b0;
      fail      <= 1'b0;
      timer     <= TimerLoad;
      bit_index <= 3'd4;
    end else if (busy) begin
      if (timer != '0) begin
        timer <= timer - 1'b1;

      // next bit of this search
      end else if (bit_index != 3'd0) begin
        trim      <= kept | (trial_bit >> 1);
        bit_index <= bit_index - 1'b1;
        timer     <= TimerLoad;

      // first search done, start the swapped one
      end else if (!mon_swap) begin
        c1        <= kept;
        trim      <= MidCode;
        mon_swap  <= 1'b1;
        bit_index <= 3'd4;
        timer     <= TimerLoad;

      // both done, apply the rounded mean
      end else begin
        c2       <= kept;
        trim     <= mean;
        mon_swap <= 1'b0;
        busy     <= 1'b0;
        done     <= 1'b1;
        pass     <= !(saturated(c1) || saturated(kept));
        fail     <= saturated(c1) || saturated(kept);
      end
    end
  end

  function automatic logic saturated(input logic [4:0] code);
    return (code == 5'd0) || (code == 5'd31);
  endfunction

endmodule
