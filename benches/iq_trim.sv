// ==============================================================================
// iq_trim.sv   trim search harness for the iq bench co-simulation
// ==============================================================================

`timescale 1ns / 1ps

module iq_trim #(
  parameter int SettleCycles = 3,
  parameter int StartCycles  = 0,
  parameter int FinishCycles = 2
) (
  input  logic ref_clk,
  input  logic comp_out,
  output logic trim4,
  output logic trim3,
  output logic trim2,
  output logic trim1,
  output logic trim0,
  output logic mon_swap,
  output logic finished
);

  logic       rst_n;
  logic       start;
  logic [4:0] trim;
  logic       busy;
  logic       done;
  logic       pass;
  logic       fail;
  logic [4:0] c1;
  logic [4:0] c2;

  logic [7:0] edges;
  logic       done_last;
  logic       written;
  logic [7:0] after;

  trim_search #(
    .SettleCycles (SettleCycles)
  ) search (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .start    (start),
    .comp_out (comp_out),
    .trim     (trim),
    .mon_swap (mon_swap),
    .busy     (busy),
    .done     (done),
    .pass     (pass),
    .fail     (fail),
    .c1       (c1),
    .c2       (c2)
  );

  assign {trim4, trim3, trim2, trim1, trim0} = trim;

  // A reset that starts low at time zero gives no negedge, so the pulse is
  // placed after it. It ends before the first reference edge.
  initial begin
    rst_n = 1'b1;
    #0.1 rst_n = 1'b0;
    #0.4 rst_n = 1'b1;
  end

  // one start pulse, registered on reference edge StartCycles
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      edges <= '0;
      start <= 1'b0;
    end else begin
      if (edges <= StartCycles) edges <= edges + 1'b1;
      start <= (edges == StartCycles);
    end
  end

  // result at the first edge that sees done, the end of the run FinishCycles later
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      done_last <= 1'b0;
      written   <= 1'b0;
      after     <= '0;
      finished  <= 1'b0;
    end else begin
      done_last <= done;
      if (done && !done_last && !written) begin
        written <= 1'b1;
        $display("logic_c1 = %0d", c1);
        $display("logic_c2 = %0d", c2);
        $display("logic_trim = %0d", trim);
        $display("logic_pass = %0d", pass);
        $display("logic_fail = %0d", fail);
        $display("logic_done_ns = %0.3f", $realtime);
      end
      if (written && after < FinishCycles) after <= after + 1'b1;
      finished <= written && (after >= FinishCycles - 1);
    end
  end

endmodule
