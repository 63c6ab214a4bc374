// ==============================================================================
// count_window.sv   divider edges over a reference window
// ==============================================================================

`timescale 1ns / 1ps

module count_window #(
  parameter int Width        = 9,
  parameter int WindowCycles = 256
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             start,
  input  logic [Width-1:0] count_now,
  output logic             busy,
  output logic             valid,
  output logic [Width-1:0] count
);

  localparam int                   TimerBits = $clog2(WindowCycles);
  localparam logic [TimerBits-1:0] TimerLoad = TimerBits'(WindowCycles - 1);

  logic [TimerBits-1:0] timer;
  logic [Width-1:0]     base;

  // The window is the difference of two reads exactly WindowCycles apart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      valid <= 1'b0;
      timer <= '0;
      base  <= '0;
      count <= '0;
    end else if (clear) begin
      busy  <= 1'b0;
      valid <= 1'b0;
      timer <= '0;
    end else begin
      valid <= 1'b0;
      if (start) begin
        busy  <= 1'b1;
        timer <= TimerLoad;
        base  <= count_now;
      end else if (busy) begin
        if (timer != '0) begin
          timer <= timer - 1'b1;
        end else begin
          busy  <= 1'b0;
          valid <= 1'b1;
          count <= count_now - base;
        end
      end
    end
  end

endmodule
