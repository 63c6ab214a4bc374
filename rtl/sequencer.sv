// ==============================================================================
// sequencer.sv   start-up, lock and relock sequence
// ==============================================================================

`timescale 1ns / 1ps

module sequencer #(
  parameter int BiasCycles    = 8,
  parameter int PresetCycles  = 288,
  parameter int DividerDelay  = 4,
  parameter int SeqCycles     = 16,
  parameter int RestartCycles = 16,
  parameter int LockTimeout   = 512,
  parameter int MaxStarts     = 3,
  parameter int MaxRelocks    = 3
) (
  input  logic       clk,
  input  logic       rst_n,

  // register fields and writes
  input  logic       ctrl_en,
  input  logic       auto_band,
  input  logic       auto_trim,
  input  logic       relock_en,
  input  logic       ctrl_mon_en,
  input  logic       ctrl_comp_en,
  input  logic       band_write,
  input  logic       trim_write,
  input  logic       comp_en_write,
  input  logic [4:0] write_data,

  // loop
  input  logic       seq,
  input  logic       vt_low,
  input  logic       vt_high,

  // band search
  output logic       search_start,
  output logic       search_clear,
  input  logic       search_done,
  input  logic [2:0] search_band,

  // lock detection
  output logic       acquire,
  output logic       monitor,
  input  logic       lock_found,
  input  logic       lock_lost,

  // trim
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_pass,
  input  logic       trim_failed,
  input  logic [4:0] trim_result,

  // analog controls
  output logic       en,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic       mon_en,
  output logic       div_rst_n,
  output logic       comp_en,
  output logic [2:0] band_code,
  output logic [4:0] trim_code,
  output logic       use_search_band,
  output logic       use_search_trim,

  // status
  output logic       busy,
  output logic       locked,
  output logic       quad_pass,
  output logic       band_fail,
  output logic       trim_fail,
  output logic       seq_fail,
  output logic       lock_fail,
  output logic       lol_set
);

  // ------------------------------------------------------------------------------
  // States and timer
  // ------------------------------------------------------------------------------

  typedef enum logic [3:0] {
    Off,
    Bias,
    Start,
    SeqCheck,
    Restart,
    Search,
    Acquire,
    Window,
    Trim,
    Locked,
    Unlocked,
    Stopped
  } state_t;

  localparam int Longest1  = (PresetCycles > LockTimeout)   ? PresetCycles : LockTimeout;
  localparam int Longest2  = (BiasCycles > RestartCycles)   ? BiasCycles   : RestartCycles;
  localparam int Longest3  = (Longest2 > SeqCycles)         ? Longest2     : SeqCycles;
  localparam int Longest   = (Longest1 > Longest3)          ? Longest1     : Longest3;
  localparam int TimerBits = $clog2(Longest + 1);
  localparam int DelayBits = $clog2(DividerDelay + 1);

  localparam logic [4:0] MidCode  = 5'd16;
  localparam logic [2:0] MidBand  = 3'd4;

  state_t               state;
  state_t               next_state;
  logic [TimerBits-1:0] timer;
  logic [DelayBits-1:0] divider_timer;
  logic [1:0]           seq_sync;
  logic                 seq_low;
  logic                 vt_low_sync;
  logic                 vt_high_sync;
  logic [1:0]           wrong_starts;
  logic [1:0]           relocks;
  logic                 stepped;
  logic                 stale;

  logic                 timer_done;
  logic                 sequence_start;
  logic                 wrong_sequence;
  logic                 window_ok;
  logic                 step_up;
  logic                 step_down;
  logic                 can_step;
  logic                 loss;
  state_t               loss_state;
  logic                 trim_end;
  logic                 error_write;
  logic                 qvco_start;
  logic                 band_step;

  assign timer_done     = (timer == '0);
  assign wrong_sequence = seq_low || !seq_sync[1];
  assign window_ok      = !vt_low_sync && !vt_high_sync;
  assign step_up        = vt_high_sync && !vt_low_sync && band_code != 3'd7;
  assign step_down      = vt_low_sync && !vt_high_sync && band_code != 3'd0;
  assign can_step       = auto_band && !stepped && (step_up || step_down || (window_ok && !locked));
  assign loss           = (state == Trim || state == Locked) && lock_lost;
  assign trim_end       = state == Trim && use_search_trim && trim_done;
  assign error_write    = band_write || trim_write || comp_en_write;
  assign qvco_start     = next_state == Start && state != Start;
  assign band_step      = state == Window && next_state == Acquire;

  // Loss of lock restarts the QVCO up to MaxRelocks times when relock is enabled.
  always_comb begin
    if (!relock_en)                     loss_state = Unlocked;
    else if (relocks == 2'(MaxRelocks)) loss_state = Stopped;
    else                                loss_state = Restart;
  end

  assign sequence_start = (state == Off && ctrl_en) || (loss && loss_state == Restart);

  // ------------------------------------------------------------------------------
  // Next state
  // ------------------------------------------------------------------------------

  always_comb begin
    next_state = state;
    if (!ctrl_en) begin
      next_state = Off;
    end else begin
      case (state)
        Off:      next_state = Bias;
        Bias:     if (timer_done) next_state = Start;
        Start:    if (timer_done) next_state = SeqCheck;
        Restart:  if (timer_done) next_state = Start;

        SeqCheck: begin
          if (timer_done) begin
            if (!wrong_sequence && auto_band)             next_state = Search;
            else if (!wrong_sequence)                     next_state = Acquire;
            else if (wrong_starts == 2'(MaxStarts - 1))   next_state = Stopped;
            else                                          next_state = Restart;
          end
        end

        Search:   if (search_done) next_state = Acquire;
        Acquire:  if (lock_found || timer_done) next_state = Window;

        // vtune outside the lock window steps one band toward its centre, once
        Window: begin
          if (locked && window_ok && auto_trim) next_state = Trim;
          else if (locked && window_ok)         next_state = Locked;
          else if (can_step)                    next_state = Acquire;
          else                                  next_state = Stopped;
        end

        Trim: begin
          if (loss)          next_state = loss_state;
          else if (trim_end) next_state = Locked;
        end

        Locked:   if (loss) next_state = loss_state;
        Unlocked: next_state = Unlocked;
        Stopped:  next_state = Stopped;
        default:  next_state = Off;
      endcase
    end
  end

  // ------------------------------------------------------------------------------
  // State, timer and sequence registers
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Off;
      timer        <= '0;
      seq_sync     <= '0;
      vt_low_sync  <= 1'b0;
      vt_high_sync <= 1'b0;
      seq_low      <= 1'b0;
      wrong_starts <= '0;
      relocks      <= '0;
      stepped      <= 1'b0;
    end else begin
      state    <= next_state;
      seq_sync <= {seq_sync[0], seq};

      // vt_preset's comparators fire on the falling edge, so one flop each takes them here
      // half a period later, before the state, band and flags see them.
      vt_low_sync  <= vt_low;
      vt_high_sync <= vt_high;

      // timer load on entry
      if (next_state != state) begin
        case (next_state)
          Bias:     timer <= TimerBits'(BiasCycles - 1);
          Start:    timer <= TimerBits'(PresetCycles - 1);
          SeqCheck: timer <= TimerBits'(SeqCycles - 1);
          Restart:  timer <= TimerBits'(RestartCycles - 1);
          Acquire:  timer <= TimerBits'(LockTimeout - 1);
          default:  timer <= '0;
        endcase
      end else if (!timer_done) begin
        timer <= timer - 1'b1;
      end

      // seq must read high over the whole check
      if (state != SeqCheck)  seq_low <= 1'b0;
      else if (!seq_sync[1])  seq_low <= 1'b1;

      // wrong starts and band steps count within one sequence, relocks since enable
      if (sequence_start) begin
        wrong_starts <= '0;
        stepped      <= 1'b0;
      end else if (state == SeqCheck && timer_done && wrong_sequence) begin
        wrong_starts <= wrong_starts + 1'b1;
      end else if (band_step) begin
        stepped <= 1'b1;
      end

      if (state == Off)                            relocks <= '0;
      else if (loss && loss_state == Restart)      relocks <= relocks + 1'b1;
    end
  end

  // ------------------------------------------------------------------------------
  // Band and trim codes
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_code       <= MidBand;
      trim_code       <= MidCode;
      use_search_band <= 1'b0;
      use_search_trim <= 1'b0;
    end else begin

      // band
      if (band_write && !auto_band)         band_code <= write_data[2:0];
      if (qvco_start && auto_band)          band_code <= MidBand;
      if (state == Search && search_done)   band_code <= search_band;
      if (band_step && step_up)             band_code <= band_code + 3'd1;
      if (band_step && step_down)           band_code <= band_code - 3'd1;

      use_search_band <= state == Search && (use_search_band || search_start) && !search_done;

      // trim
      if (trim_write && !auto_trim)         trim_code <= write_data;
      if (qvco_start && auto_trim)          trim_code <= MidCode;
      if (trim_end)                         trim_code <= trim_result;

      use_search_trim <= state == Trim && next_state == Trim && (use_search_trim || trim_start);
    end
  end

  // ------------------------------------------------------------------------------
  // Status flags
  // ------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked    <= 1'b0;
      quad_pass <= 1'b0;
      band_fail <= 1'b0;
      trim_fail <= 1'b0;
      seq_fail  <= 1'b0;
      lock_fail <= 1'b0;
      stale     <= 1'b0;
      lol_set   <= 1'b0;
    end else begin
      lol_set <= loss;

      if (state == Off && ctrl_en) begin
        band_fail <= 1'b0;
        seq_fail  <= 1'b0;
        lock_fail <= 1'b0;
      end

      if (next_state == Stopped && state != Stopped) begin
        if (state == SeqCheck) seq_fail  <= 1'b1;
        if (state == Window)   band_fail <= 1'b1;
        if (loss)              lock_fail <= 1'b1;
      end

      // locked from lock found until a loss, a band step or a stop
      if (state == Acquire && lock_found)        locked <= 1'b1;
      else if (next_state != Window &&
               next_state != Trim &&
               next_state != Locked)             locked <= 1'b0;

      // A write that moves the I/Q error during the trim voids its result.
      if (trim_start)                    stale <= 1'b0;
      else if (error_write)              stale <= 1'b1;

      if (sequence_start)                trim_fail <= 1'b0;
      else if (trim_end)                 trim_fail <= trim_failed;

      // comp_en low is a test mode: the trim runs, but its result is never passed.
      if (sequence_start || error_write) quad_pass <= 1'b0;
      else if (trim_end)                 quad_pass <= trim_pass && !stale && ctrl_comp_en;
    end
  end

  // ------------------------------------------------------------------------------
  // Controls, registered from the next state
  // ------------------------------------------------------------------------------

  logic qvco_on;
  logic preset_on;
  logic pump_on;
  logic busy_on;
  logic monitor_hold;

  always_comb begin
    {qvco_on, preset_on, pump_on, busy_on, monitor_hold} = '0;
    case (next_state)
      Bias:                    busy_on = 1'b1;
      Start, SeqCheck, Search: {qvco_on, preset_on, busy_on, monitor_hold} = '1;
      Restart:                 {preset_on, busy_on, monitor_hold} = '1;
      Acquire, Window, Trim:   {qvco_on, pump_on, busy_on, monitor_hold} = '1;
      Locked, Unlocked:        {qvco_on, pump_on} = '1;
      default:                 ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en            <= 1'b0;
      vco_en        <= 1'b0;
      cp_en         <= 1'b0;
      preset        <= 1'b0;
      mon_en        <= 1'b0;
      comp_en       <= 1'b0;
      busy          <= 1'b0;
      search_start  <= 1'b0;
      search_clear  <= 1'b1;
      trim_start    <= 1'b0;
      acquire       <= 1'b0;
      monitor       <= 1'b0;
      div_rst_n     <= 1'b0;
      divider_timer <= '0;
    end else begin
      en      <= next_state != Off;
      comp_en <= ctrl_en && ctrl_comp_en;
      vco_en  <= qvco_on;
      preset  <= preset_on;
      cp_en   <= pump_on;
      busy    <= busy_on;
      acquire <= next_state == Acquire;
      monitor <= next_state == Trim || next_state == Locked;

      // The monitor and mon_seq stay on from QVCO start until the trim ends.
      mon_en  <= monitor_hold || (ctrl_mon_en && (next_state == Locked || next_state == Unlocked));

      search_start <= next_state == Search && state != Search;
      search_clear <= next_state != Search;
      trim_start   <= next_state == Trim && state != Trim;

      // divider released a few cycles after the QVCO starts
      if (!qvco_on) begin
        divider_timer <= '0;
        div_rst_n     <= 1'b0;
      end else if (divider_timer != DelayBits'(DividerDelay)) begin
        divider_timer <= divider_timer + 1'b1;
      end else begin
        div_rst_n     <= 1'b1;
      end
    end
  end

endmodule
