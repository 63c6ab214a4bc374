// ==============================================================================
// lock_detect.sv   lock and loss-of-lock detection
// ==============================================================================

`timescale 1ns / 1ps

module lock_detect #(
  parameter int Width      = 9,
  parameter int LockCycles = 64,
  parameter int LossCycles = 4,
  parameter int SlipLimit  = 2,
  parameter int Target     = 256
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             acquire,
  input  logic             monitor,
  input  logic             in_window,
  input  logic             window_busy,
  input  logic             window_valid,
  input  logic [Width-1:0] window_count,
  output logic             window_start,
  output logic             lock_found,
  output logic             lock_lost
);

  localparam int               RunBits  = $clog2(LockCycles + 1);
  localparam int               LossBits = $clog2(LossCycles + 1);
  localparam logic [Width-1:0] SlipHigh = Width'(Target + SlipLimit);
  localparam logic [Width-1:0] SlipLow  = Width'(Target - SlipLimit);

  logic [1:0]          window_sync;
  logic                window_flag;
  logic [RunBits-1:0]  in_run;
  logic [LossBits-1:0] out_run;
  logic                own_window;
  logic                slip;

  assign slip = own_window && window_valid &&
                (window_count >= SlipHigh || window_count <= SlipLow);

  // The PFD updates in_window about 1 ns after the cycle's first pulse edge, which
  // falls on the reference edge when the divider leads by that much, so the flag is
  // taken through two flip-flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) window_sync <= '0;
    else        window_sync <= {window_sync[0], in_window};
  end

  assign window_flag = window_sync[1];

  // consecutive cycles in and out of the window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run  <= '0;
      out_run <= '0;
    end else begin
      in_run  <= (acquire && window_flag) ? in_run + 1'b1 : '0;
      out_run <= (monitor && !window_flag) ? out_run + 1'b1 : '0;
    end
  end

  assign lock_found = acquire && window_flag && (in_run == RunBits'(LockCycles - 1));

  // Count slip, over back-to-back windows of this block's own
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      own_window   <= 1'b0;
      window_start <= 1'b0;
    end else begin
      window_start <= monitor && !window_busy && !window_start;
      if (!monitor)          own_window <= 1'b0;
      else if (window_start) own_window <= 1'b1;
    end
  end

  assign lock_lost = monitor &&
                     ((!window_flag && out_run == LossBits'(LossCycles - 1)) || slip);

endmodule
