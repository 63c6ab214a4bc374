// ==============================================================================
// div_counter.sv   Gray-coded divider edge counter
// ==============================================================================

`timescale 1ns / 1ps

module div_counter #(
  parameter int Width = 9
) (
  input  logic             div_out,
  input  logic             rst_n,
  output logic [Width-1:0] count_gray
);

  logic [Width-1:0] count_binary;
  logic [Width-1:0] next_binary;

  assign next_binary = count_binary + 1'b1;

  // The reset is asynchronous because div_out stops while the QVCO is off.
  // The Gray code is kept in its own flops so that each edge moves one bit.
  always_ff @(posedge div_out or negedge rst_n) begin
    if (!rst_n) begin
      count_binary <= '0;
      count_gray   <= '0;
    end else begin
      count_binary <= next_binary;
      count_gray   <= next_binary ^ (next_binary >> 1);
    end
  end

endmodule
