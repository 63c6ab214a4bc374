// ==============================================================================
// reset_tb.sv   unknown outputs after reset with unknown inputs
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam real HalfPeriod = 6.154;

  logic       ref_clock;
  logic       rst_n;
  logic       div_out;
  logic       in_window;
  logic       vt_low;
  logic       vt_high;
  logic       comp_out;
  logic       seq;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;

  logic [7:0] reg_rdata;
  logic       en;
  logic       vco_en;
  logic       cp_en;
  logic       preset;
  logic       mon_en;
  logic       mon_swap;
  logic       div_rst_n;
  logic [2:0] band;
  logic [4:0] trim;
  logic [1:0] icp;
  logic       comp_en;

  int unknown;

  ampquadlo_ctrl dut (
    .\ref      (ref_clock),
    .rst_n     (rst_n),
    .div_out   (div_out),
    .in_window (in_window),
    .vt_low    (vt_low),
    .vt_high   (vt_high),
    .comp_out  (comp_out),
    .seq       (seq),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .en        (en),
    .vco_en    (vco_en),
    .cp_en     (cp_en),
    .preset    (preset),
    .mon_en    (mon_en),
    .mon_swap  (mon_swap),
    .div_rst_n (div_rst_n),
    .band      (band),
    .trim      (trim),
    .icp       (icp),
    .comp_en   (comp_en)
  );

  always #(HalfPeriod) ref_clock = !ref_clock;

  task automatic check(input string name, input logic [7:0] value, input int width);
    logic [7:0] mask;
    mask = 8'((1 << width) - 1);
    if (^(value & mask) === 1'bx) begin
      unknown++;
      $display("unknown: %s = %b", name, value & mask);
    end
  endtask

  initial begin
    ref_clock = 1'b0;
    rst_n     = 1'b0;
    div_out   = 1'bz;
    in_window = 1'bx;
    vt_low    = 1'bx;
    vt_high   = 1'bx;
    comp_out  = 1'bx;
    seq       = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 4'bx;
    reg_wdata = 8'bx;
    unknown   = 0;

    // reset held over a few edges with every input unknown or floating
    repeat (4) @(posedge ref_clock);

    // Every input is known from the release on. Icarus takes an unknown condition as
    // false, so an input left at X would hide a register that it should have written.
    @(negedge ref_clock) begin
      rst_n     = 1'b1;
      div_out   = 1'b0;
      in_window = 1'b0;
      vt_low    = 1'b0;
      vt_high   = 1'b0;
      comp_out  = 1'b0;
      seq       = 1'b0;
      reg_we    = 1'b0;
      reg_addr  = 4'h0;
      reg_wdata = 8'h00;
    end
    repeat (6) @(posedge ref_clock);
    #1;

    check("reg_rdata", reg_rdata,       8);
    check("en",        8'(en),          1);
    check("vco_en",    8'(vco_en),      1);
    check("cp_en",     8'(cp_en),       1);
    check("preset",    8'(preset),      1);
    check("mon_en",    8'(mon_en),      1);
    check("mon_swap",  8'(mon_swap),    1);
    check("div_rst_n", 8'(div_rst_n),   1);
    check("band",      8'(band),        3);
    check("trim",      8'(trim),        5);
    check("icp",       8'(icp),         2);
    check("comp_en",   8'(comp_en),     1);

    $display("outputs_checked = 12");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
