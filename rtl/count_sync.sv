// ==============================================================================
// count_sync.sv   divider count into the reference domain
// ==============================================================================

`timescale 1ns / 1ps

module count_sync #(
  parameter int Width = 9
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] count_gray,
  output logic [Width-1:0] count
);

  logic [Width-1:0] stage1;
  logic [Width-1:0] stage2;

  // Both stages run on the falling edge, half a period away from the divider
  // edge at lock. A Gray read caught mid-change is the old or the new count.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= count_gray;
      stage2 <= stage1;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < Width; i++) count[i] = ^(stage2 >> i);
  end

endmodule
