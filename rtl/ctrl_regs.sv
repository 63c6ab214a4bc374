// ==============================================================================
// ctrl_regs.sv   register block on the reference bus
// ==============================================================================

`timescale 1ns / 1ps

module ctrl_regs #(
  parameter logic [1:0] IcpReset = 2'b00
) (
  input  logic       clk,
  input  logic       rst_n,

  // bus
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,

  // fields
  output logic       ctrl_en,
  output logic       auto_band,
  output logic       auto_trim,
  output logic       ctrl_comp_en,
  output logic       ctrl_mon_en,
  output logic       relock_en,
  output logic [1:0] icp,

  // writes that reach the sequencer
  output logic       band_write,
  output logic       trim_write,
  output logic       comp_en_write,
  output logic [4:0] write_data,

  // read back
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic       busy,
  input  logic       lock_fail,
  input  logic       seq_fail,
  input  logic       trim_fail,
  input  logic       band_fail,
  input  logic       quad_pass,
  input  logic       locked,
  input  logic       lol_set,
  input  logic [8:0] count,
  input  logic [4:0] trim_a,
  input  logic [4:0] trim_b
);

  // ------------------------------------------------------------------------------
  // Map
  // ------------------------------------------------------------------------------

  localparam logic [3:0] AddrCtrl   = 4'h0;
  localparam logic [3:0] AddrBand   = 4'h1;
  localparam logic [3:0] AddrTrim   = 4'h2;
  localparam logic [3:0] AddrIcp    = 4'h3;
  localparam logic [3:0] AddrStatus = 4'h4;
  localparam logic [3:0] AddrCountL = 4'h5;
  localparam logic [3:0] AddrCountH = 4'h6;
  localparam logic [3:0] AddrTrimA  = 4'h7;
  localparam logic [3:0] AddrTrimB  = 4'h8;

  logic       ctrl_write;
  logic       status_write;
  logic       lol_sticky;
  logic [7:0] count_low;
  logic       count_high;

  assign ctrl_write    = reg_we && reg_addr == AddrCtrl;
  assign status_write  = reg_we && reg_addr == AddrStatus;
  assign band_write    = reg_we && reg_addr == AddrBand;
  assign trim_write    = reg_we && reg_addr == AddrTrim;
  assign write_data    = reg_wdata[4:0];

  // Only a CTRL write that changes comp_en moves the I/Q error.
  assign comp_en_write = ctrl_write && reg_wdata[3] != ctrl_comp_en;

  // ------------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_en      <= 1'b0;
      auto_band    <= 1'b1;
      auto_trim    <= 1'b1;
      ctrl_comp_en <= 1'b1;
      ctrl_mon_en  <= 1'b0;
      relock_en    <= 1'b1;
      icp          <= IcpReset;
      lol_sticky   <= 1'b0;
    end else begin
      if (ctrl_write) begin
        ctrl_en      <= reg_wdata[0];
        auto_band    <= reg_wdata[1];
        auto_trim    <= reg_wdata[2];
        ctrl_comp_en <= reg_wdata[3];
        ctrl_mon_en  <= reg_wdata[4];
        relock_en    <= reg_wdata[5];
      end

      if (reg_we && reg_addr == AddrIcp) icp <= reg_wdata[1:0];

      // write 1 to clear, a new loss wins
      if (lol_set)                          lol_sticky <= 1'b1;
      else if (status_write && reg_wdata[1]) lol_sticky <= 1'b0;
    end
  end

  // ------------------------------------------------------------------------------
  // Read back
  // ------------------------------------------------------------------------------

  assign count_low  = count[7:0];
  assign count_high = count[8];

  always_comb begin
    case (reg_addr)
      AddrCtrl:   reg_rdata = {2'b00, relock_en, ctrl_mon_en, ctrl_comp_en, auto_trim, auto_band, ctrl_en};
      AddrBand:   reg_rdata = {5'd0, band};
      AddrTrim:   reg_rdata = {3'd0, trim};
      AddrIcp:    reg_rdata = {6'd0, icp};
      AddrStatus: reg_rdata = {busy, lock_fail, seq_fail, trim_fail, band_fail, quad_pass, lol_sticky, locked};
      AddrCountL: reg_rdata = count_low;
      AddrCountH: reg_rdata = {7'd0, count_high};
      AddrTrimA:  reg_rdata = {3'd0, trim_a};
      AddrTrimB:  reg_rdata = {3'd0, trim_b};
      default:    reg_rdata = 8'd0;
    endcase
  end

endmodule
