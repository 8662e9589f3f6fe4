// -----------------------------------------------------------------------------
// kfc_top.sv   kelforwardclock logic top with register block
// -----------------------------------------------------------------------------

module kfc_top (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [13:0] tdc_q,
  input  logic        cmp_i,
  input  logic        cmp_q,
  input  logic        bus_write,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic [6:0]  coarse,
  output logic [31:0] fine,
  output logic [5:0]  trim_i,
  output logic [5:0]  trim_q,
  output logic        cmp_clk,
  output logic        chop,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        ref_lost
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_FCW     = 4'd1;
  localparam logic [3:0] ADDR_STATUS  = 4'd2;
  localparam logic [3:0] ADDR_ERROR   = 4'd3;
  localparam logic [3:0] ADDR_COARSE  = 4'd4;
  localparam logic [3:0] ADDR_TUNE    = 4'd5;
  localparam logic [3:0] ADDR_GAIN    = 4'd6;
  localparam logic [3:0] ADDR_KFINE   = 4'd7;
  localparam logic [3:0] ADDR_TRIM    = 4'd8;
  localparam logic [3:0] ADDR_LOCKCFG = 4'd9;
  localparam logic [3:0] ADDR_PHSTEP  = 4'd10;

  // CTRL bits
  localparam int CTRL_ENABLE      = 0;
  localparam int CTRL_START       = 1;
  localparam int CTRL_MANUAL      = 2;
  localparam int CTRL_TRIM_ENABLE = 3;
  localparam int CTRL_HOLD_GAINS  = 4;
  localparam int CTRL_HOP_ENABLE  = 5;

  // ERROR bits
  localparam int ERROR_BAND_ABOVE  = 0;
  localparam int ERROR_BAND_BELOW  = 1;
  localparam int ERROR_TRIM_FAILED = 2;
  localparam int ERROR_REF_LOST    = 3;
  localparam int ERROR_CALIBRATION = 4;

  // The locked loop keeps the acquisition gains (sign weight 0). A weight
  // of 1 held 0.3 and 3 steps of modulation but dropped the bandwidth to
  // 1.6 to 1.8 MHz at 0.6 and 1 step, where the bang-bang gain is lowest.
  // GAIN starts at the table's row for KFINE = 4 MHz, so manual mode has a
  // working loop before any write.
  localparam logic [5:0]  CTRL_RESET    = 6'b101001;
  localparam logic [5:0]  FCW_RESET     = 6'd16;
  localparam logic [13:0] LOCKCFG_RESET = {4'd0, 6'd32, 4'd1};
  localparam logic [11:0] TRIM_RESET    = {6'd32, 6'd32};
  localparam logic [6:0]  COARSE_RESET  = 7'd64;
  localparam logic [15:0] TUNE_RESET    = 16'h4000;
  localparam logic [13:0] GAIN_RESET    = 14'h29af;
  localparam logic [3:0]  REF_LOST      = 4'd12;

  // ---------------------------------------------------------------------------
  // Declarations
  // ---------------------------------------------------------------------------

  // Both resets also feed logic as data, in a synchroniser and in the
  // watchdog flags.
  /* verilator lint_off SYNCASYNCNET */
  logic        rst_div_n;
  logic        rst_ref_n;
  /* verilator lint_on SYNCASYNCNET */

  logic [5:0]  ctrl;
  logic [5:0]  fcw;
  logic [13:0] gain;
  logic [6:0]  manual_coarse;
  logic [15:0] manual_tune;
  logic [11:0] trim;
  logic [13:0] lockcfg;
  logic [7:0]  phase_step;
  logic signed [7:0] phase_step_now;
  logic [4:0]  error_flags;
  logic        start;
  logic        error_clear;

  logic [3:0]  state;
  logic [6:0]  coarse_code;
  logic [17:0] preset_tune;
  logic        close;
  logic [3:0]  sign_shift;
  logic signed [18:0] preload;
  logic        sequencer_lock;
  logic        sequencer_loss;
  logic        band_above;
  logic        band_below;
  logic        calibration_failed;
  logic        closing;
  logic [9:0]  kfine;
  logic        gain_load;
  logic [13:0] gain_value;

  logic signed [7:0] phase_error;
  logic [17:0] tune_word;
  logic [15:0] phv;

  logic        trim_busy;
  logic        trim_finished;
  logic        trim_failed;
  logic        trim_done;
  logic [5:0]  trial_i;
  logic [5:0]  trial_q;
  logic [5:0]  result_i;
  logic [5:0]  result_q;

  logic        ref_toggle;
  logic        alarm;
  logic        missing_meta;
  logic        missing_hold;
  logic        ref_missing;
  logic [1:0]  missing_sync;
  logic        missing_seen;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  // These are the only two synchronisers, and the core takes both. The
  // divided domain is released first.
  kfc_reset_sync div_reset (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .release_n  (1'b1),
    .sync_rst_n (rst_div_n)
  );

  kfc_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .release_n  (rst_div_n),
    .sync_rst_n (rst_ref_n)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // The sequencer samples start on the edge that writes CTRL, so the mode
  // written with it comes from the bus, not from the register.
  assign start       = bus_write && bus_addr == ADDR_CTRL && bus_wdata[CTRL_START];
  assign error_clear = bus_write && bus_addr == ADDR_ERROR;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl           <= CTRL_RESET;
      fcw            <= FCW_RESET;
      gain           <= GAIN_RESET;
      manual_coarse  <= COARSE_RESET;
      manual_tune    <= TUNE_RESET;
      trim           <= TRIM_RESET;
      lockcfg        <= LOCKCFG_RESET;
      phase_step     <= '0;
      phase_step_now <= '0;
    end else begin
      phase_step_now <= '0;
      if (gain_load)
        gain <= gain_value;
      if (trim_finished)
        trim <= {result_q, result_i};
      if (bus_write)
        case (bus_addr)
          ADDR_CTRL:    ctrl          <= bus_wdata[5:0] & ~6'(1 << CTRL_START);
          ADDR_FCW:     fcw           <= bus_wdata[5:0];
          ADDR_COARSE:  manual_coarse <= bus_wdata[6:0];
          ADDR_TUNE:    manual_tune   <= bus_wdata;
          ADDR_GAIN:    gain          <= bus_wdata[13:0];
          ADDR_TRIM:    trim          <= bus_wdata[11:0];
          ADDR_LOCKCFG: lockcfg       <= bus_wdata[13:0];
          ADDR_PHSTEP: begin
            phase_step     <= bus_wdata[7:0];
            phase_step_now <= bus_wdata[7:0];
          end
          default: ;
        endcase
    end

  // A new error wins over a clear in the same cycle
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      error_flags <= '0;
    else
      error_flags <= (error_flags & ~(error_clear ? bus_wdata[4:0] : 5'd0))
                   | {calibration_failed, missing_seen, trim_failed, band_below, band_above};

  always_comb
    case (bus_addr)
      ADDR_CTRL:    bus_rdata = {10'd0, ctrl};
      ADDR_FCW:     bus_rdata = {10'd0, fcw};
      ADDR_STATUS:  bus_rdata = {8'd0, ref_missing ? REF_LOST : state,
                                 trim_done, ref_lost, loss_of_lock, lock};
      ADDR_ERROR:   bus_rdata = {11'd0, error_flags | {1'b0, ref_missing, 3'd0}};
      ADDR_COARSE:  bus_rdata = {9'd0, coarse_code};
      ADDR_TUNE:    bus_rdata = tune_word[17:2];
      ADDR_GAIN:    bus_rdata = {2'd0, gain};
      ADDR_KFINE:   bus_rdata = {6'd0, kfine};
      ADDR_TRIM:    bus_rdata = {4'd0, trim_q, trim_i};
      ADDR_LOCKCFG: bus_rdata = {2'd0, lockcfg};
      ADDR_PHSTEP:  bus_rdata = {8'd0, phase_step};
      default:      bus_rdata = '0;
    endcase

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  kfc_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (rst_ref_n),
    .enable        (ctrl[CTRL_ENABLE]),
    .start         (start),
    .manual        (start ? bus_wdata[CTRL_MANUAL] : ctrl[CTRL_MANUAL]),
    .hold_gains    (ctrl[CTRL_HOLD_GAINS]),
    .hop_enable    (ctrl[CTRL_HOP_ENABLE]),
    .ref_missing   (missing_seen),
    .fcw           (fcw),
    .manual_coarse (manual_coarse),
    .manual_tune   ({manual_tune, 2'b00}),
    .gain          (gain),
    .lock_window   (lockcfg[3:0]),
    .lock_count    (lockcfg[9:4]),
    .lock_shift    (lockcfg[13:10]),
    .phv           (phv),
    .phase_error   (phase_error),
    .tune_word     (tune_word),
    .state         (state),
    .coarse_code   (coarse_code),
    .preset_tune   (preset_tune),
    .close         (close),
    .sign_shift    (sign_shift),
    .preload       (preload),
    .lock          (sequencer_lock),
    .loss_of_lock  (sequencer_loss),
    .band_above    (band_above),
    .band_below    (band_below),
    .calibration_failed (calibration_failed),
    .closing       (closing),
    .kfine         (kfine),
    .gain_load     (gain_load),
    .gain_value    (gain_value)
  );

  // ---------------------------------------------------------------------------
  // Loop datapath
  // ---------------------------------------------------------------------------

  kfc_core #(.OWN_RESETS (1'b0)) core (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .tdc_q         (tdc_q),
    .fcw           (fcw),
    .preset_coarse (coarse_code),
    .preset_tune   (preset_tune),
    .alpha_mant    (gain[2:0]),
    .alpha_shift   (gain[6:3]),
    .rho_mant      (gain[9:7]),
    .rho_shift     (gain[13:10]),
    .phase_offset  (4'd0),
    .close         (close),
    .sign_shift    (sign_shift),
    .preload       (preload),
    .phase_step    (phase_step_now),
    .hold          (alarm),
    .ref_rst_n     (rst_ref_n),
    .div_rst_n     (rst_div_n),
    .coarse        (coarse),
    .fine          (fine),
    .phase_error   (phase_error),
    .tune_word     (tune_word),
    .phv           (phv),
    .phr           (),
    .cycle         (),
    .bubbles       (),
    .fine_code     ()
  );

  // ---------------------------------------------------------------------------
  // Duty trim
  // ---------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      trim_done <= 1'b0;
    else if (start || !ctrl[CTRL_ENABLE])
      trim_done <= 1'b0;
    else if (trim_finished)
      trim_done <= 1'b1;

  kfc_duty_trim duty_trim (
    .clk      (ref_clk),
    .rst_n    (rst_ref_n),
    .start    (closing && ctrl[CTRL_TRIM_ENABLE] && !trim_done && !trim_busy),
    .cmp_i    (cmp_i),
    .cmp_q    (cmp_q),
    .busy     (trim_busy),
    .finished (trim_finished),
    .failed   (trim_failed),
    .trial_i  (trial_i),
    .trial_q  (trial_q),
    .result_i (result_i),
    .result_q (result_q),
    .cmp_clk  (cmp_clk),
    .chop     (chop)
  );

  assign trim_i = trim_busy ? trial_i : trim[5:0];
  assign trim_q = trim_busy ? trial_q : trim[11:6];

  // ---------------------------------------------------------------------------
  // Reference watchdog
  // ---------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) ref_toggle <= 1'b0;
    else            ref_toggle <= !ref_toggle;

  kfc_watchdog watchdog (
    .div_clk    (div_clk),
    .rst_n      (rst_div_n),
    .ref_toggle (ref_toggle),
    .alarm      (alarm)
  );

  // The alarm sets these two flops without a reference edge, so the flags
  // below change while REF is stopped. They are released through the same
  // two flops once REF toggles again. The reset is synchronous here, because
  // the cell has one asynchronous control, and the output is gated until the
  // reference domain leaves reset.
  always_ff @(posedge ref_clk or posedge alarm)
    if (alarm) begin
      missing_meta <= 1'b1;
      missing_hold <= 1'b1;
    end else if (!rst_ref_n) begin
      missing_meta <= 1'b0;
      missing_hold <= 1'b0;
    end else begin
      missing_meta <= 1'b0;
      missing_hold <= missing_meta;
    end

  assign ref_missing = missing_hold && rst_ref_n;

  // The alarm sets missing_hold without a reference edge, so the sequencer
  // and the sticky flag take it through two flops of their own. Lock, the
  // pins and register reads keep the direct flag.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) missing_sync <= '0;
    else            missing_sync <= {missing_sync[0], ref_missing};

  assign missing_seen = missing_sync[1];

  assign lock         = sequencer_lock && !ref_missing;
  assign loss_of_lock = sequencer_loss || ref_missing;
  assign ref_lost     = ref_missing;

endmodule
