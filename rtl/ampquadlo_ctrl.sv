// ==============================================================================
// ampquadlo_ctrl.sv   control logic of the quadrature LO PLL
// ==============================================================================

`timescale 1ns / 1ps

module ampquadlo_ctrl #(
  parameter logic [1:0] IcpReset     = 2'b00,
  parameter int         PresetCycles = 288,
  parameter int         LockTimeout  = 512,
  parameter int         TrimSettle   = 4
) (
  input  logic       \ref ,
  input  logic       rst_n,
  input  logic       div_out,
  input  logic       in_window,
  input  logic       vt_low,
  input  logic       vt_high,
  input  logic       comp_out,
  input  logic       seq,

  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       en,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic       mon_en,
  output logic       mon_swap,
  output logic       div_rst_n,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic [1:0] icp,
  output logic       comp_en
);

  localparam int Width = 9;

  // register fields
  logic       ctrl_en;
  logic       auto_band;
  logic       auto_trim;
  logic       ctrl_comp_en;
  logic       ctrl_mon_en;
  logic       relock_en;
  logic       band_write;
  logic       trim_write;
  logic       comp_en_write;
  logic [4:0] write_data;

  // status
  logic       busy;
  logic       locked;
  logic       quad_pass;
  logic       band_fail;
  logic       trim_fail;
  logic       seq_fail;
  logic       lock_fail;
  logic       lol_set;

  // divider count
  logic [Width-1:0] count_gray;
  logic [Width-1:0] count_now;
  logic             window_start;
  logic             window_clear;
  logic             window_busy;
  logic             window_valid;
  logic [Width-1:0] window_count;

  // band search
  logic             search_start;
  logic             search_clear;
  logic             search_done;
  logic             search_window_start;
  logic [2:0]       search_band;
  logic [Width-1:0] search_count;

  // lock detection
  logic             acquire;
  logic             monitor;
  logic             lock_found;
  logic             lock_lost;
  logic             monitor_window_start;

  // trim
  logic             trim_start;
  /* verilator lint_off UNUSEDSIGNAL */
  logic             trim_busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic             trim_done;
  logic             trim_pass;
  logic             trim_failed;
  logic             trim_swap;
  logic [4:0]       trim_result;
  logic [4:0]       trim_a;
  logic [4:0]       trim_b;

  // codes
  logic [2:0]       band_code;
  logic [4:0]       trim_code;
  logic             use_search_band;
  logic             use_search_trim;

  // ------------------------------------------------------------------------------
  // Registers and sequence
  // ------------------------------------------------------------------------------

  ctrl_regs #(
    .IcpReset (IcpReset)
  ) u_regs (
    .clk           (\ref ),
    .rst_n         (rst_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .ctrl_en       (ctrl_en),
    .auto_band     (auto_band),
    .auto_trim     (auto_trim),
    .ctrl_comp_en  (ctrl_comp_en),
    .ctrl_mon_en   (ctrl_mon_en),
    .relock_en     (relock_en),
    .icp           (icp),
    .band_write    (band_write),
    .trim_write    (trim_write),
    .comp_en_write (comp_en_write),
    .write_data    (write_data),
    .band          (band),
    .trim          (trim),
    .busy          (busy),
    .lock_fail     (lock_fail),
    .seq_fail      (seq_fail),
    .trim_fail     (trim_fail),
    .band_fail     (band_fail),
    .quad_pass     (quad_pass),
    .locked        (locked),
    .lol_set       (lol_set),
    .count         (search_count),
    .trim_a        (trim_a),
    .trim_b        (trim_b)
  );

  sequencer #(
    .PresetCycles (PresetCycles),
    .LockTimeout  (LockTimeout)
  ) u_sequencer (
    .clk             (\ref ),
    .rst_n           (rst_n),
    .ctrl_en         (ctrl_en),
    .auto_band       (auto_band),
    .auto_trim       (auto_trim),
    .relock_en       (relock_en),
    .ctrl_mon_en     (ctrl_mon_en),
    .ctrl_comp_en    (ctrl_comp_en),
    .band_write      (band_write),
    .trim_write      (trim_write),
    .comp_en_write   (comp_en_write),
    .write_data      (write_data),
    .seq             (seq),
    .vt_low          (vt_low),
    .vt_high         (vt_high),
    .search_start    (search_start),
    .search_clear    (search_clear),
    .search_done     (search_done),
    .search_band     (search_band),
    .acquire         (acquire),
    .monitor         (monitor),
    .lock_found      (lock_found),
    .lock_lost       (lock_lost),
    .trim_start      (trim_start),
    .trim_done       (trim_done),
    .trim_pass       (trim_pass),
    .trim_failed     (trim_failed),
    .trim_result     (trim_result),
    .en              (en),
    .vco_en          (vco_en),
    .cp_en           (cp_en),
    .preset          (preset),
    .mon_en          (mon_en),
    .div_rst_n       (div_rst_n),
    .comp_en         (comp_en),
    .band_code       (band_code),
    .trim_code       (trim_code),
    .use_search_band (use_search_band),
    .use_search_trim (use_search_trim),
    .busy            (busy),
    .locked          (locked),
    .quad_pass       (quad_pass),
    .band_fail       (band_fail),
    .trim_fail       (trim_fail),
    .seq_fail        (seq_fail),
    .lock_fail       (lock_fail),
    .lol_set         (lol_set)
  );

  // ------------------------------------------------------------------------------
  // Divider count
  // ------------------------------------------------------------------------------

  // div_rst_n comes from a flop that rst_n clears, so it also resets this domain
  div_counter #(
    .Width (Width)
  ) u_counter (
    .div_out    (div_out),
    .rst_n      (div_rst_n),
    .count_gray (count_gray)
  );

  count_sync #(
    .Width (Width)
  ) u_sync (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .count_gray (count_gray),
    .count      (count_now)
  );

  assign window_start = search_window_start || monitor_window_start;
  assign window_clear = search_clear && !monitor;

  count_window #(
    .Width (Width)
  ) u_window (
    .clk       (\ref ),
    .rst_n     (rst_n),
    .clear     (window_clear),
    .start     (window_start),
    .count_now (count_now),
    .busy      (window_busy),
    .valid     (window_valid),
    .count     (window_count)
  );

  // ------------------------------------------------------------------------------
  // Band search, lock detection, trim
  // ------------------------------------------------------------------------------

  band_search #(
    .Width (Width)
  ) u_search (
    .clk          (\ref ),
    .rst_n        (rst_n),
    .clear        (search_clear),
    .start        (search_start),
    .window_valid (window_valid),
    .window_count (window_count),
    .window_start (search_window_start),
    .band         (search_band),
    .done         (search_done),
    .count        (search_count)
  );

  lock_detect #(
    .Width (Width)
  ) u_lock (
    .clk          (\ref ),
    .rst_n        (rst_n),
    .acquire      (acquire),
    .monitor      (monitor),
    .in_window    (in_window),
    .window_busy  (window_busy),
    .window_valid (window_valid),
    .window_count (window_count),
    .window_start (monitor_window_start),
    .lock_found   (lock_found),
    .lock_lost    (lock_lost)
  );

  trim_search #(
    .SettleCycles (TrimSettle)
  ) u_trim (
    .clk      (\ref ),
    .rst_n    (rst_n),
    .start    (trim_start),
    .comp_out (comp_out),
    .trim     (trim_result),
    .mon_swap (trim_swap),
    .busy     (trim_busy),
    .done     (trim_done),
    .pass     (trim_pass),
    .fail     (trim_failed),
    .c1       (trim_a),
    .c2       (trim_b)
  );

  // ------------------------------------------------------------------------------
  // Codes in use
  // ------------------------------------------------------------------------------

  assign band     = use_search_band ? search_band : band_code;
  assign trim     = use_search_trim ? trim_result : trim_code;
  assign mon_swap = use_search_trim && trim_swap;

endmodule
