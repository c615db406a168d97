// Loop logic of sesdtc. The loop runs on falling ckr, the loss-of-reference
// detector on ckv8 and the registers on pclk, with two-flop synchronisers
// between them. After reset the sequencer searches the band, measures the fine
// gain, acquires frequency and phase and then tracks, unless the preset bit
// starts the loop straight in TRACK from the preset codes.
module sesdtc_logic #(
  parameter int CTRL_RESET   = 32'h7,          // dco_en, lms_en, out_en
  parameter int FCW_RESET    = 22 * 1024,      // 5.10
  parameter int BAND_RESET   = 64,
  parameter int FINE_RESET   = 8192,
  parameter int PROP_RESET   = 52,             // 1/16 fine LSB
  parameter int K_RESET      = 300 * 1024,     // 9.10
  parameter int MU_RESET     = 14,
  parameter int RHO_RESET    = 8,              // 1/256 fine LSB
  parameter int ACQ_RESET    = 32'h1028_01A0,  // reversals, gear, ki 1/8 LSB, kp LSB
  parameter int KICK_RESET   = 22687,          // alpha K_fine K FCW / f_R, 2^-14
  parameter int PHASE_RESET  = 0               // preset R_R, 1/1024
) (
  input  logic        rst_n,
  input  logic        fref,
  input  logic        ckr,
  input  logic        q,
  input  logic [5:0]  cnt,
  input  logic        ckv8,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        dco_en,
  output logic [6:0]  band,
  output logic [13:0] fine,
  output logic [6:0]  prop,
  output logic        pb,
  output logic [8:0]  code,
  output logic        out_en,
  output logic        lor,
  output logic        locked
);

  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] BAND      = 3'd1;
  localparam logic [2:0] GAIN      = 3'd2;
  localparam logic [2:0] FREQ_ACQ  = 3'd3;
  localparam logic [2:0] PHASE_ACQ = 3'd4;
  localparam logic [2:0] TRACK     = 3'd5;
  localparam logic [2:0] HOLD      = 3'd6;

  // register block
  logic [5:0]  ctrl;
  logic [14:0] reg_fcw;
  logic [6:0]  reg_band;
  logic [13:0] reg_fine;
  logic [6:0]  reg_prop;
  logic [18:0] reg_k;
  logic [4:0]  reg_mu;
  logic [11:0] reg_rho;
  logic [9:0]  reg_kp;
  logic [7:0]  reg_ki;
  logic [1:0]  reg_gear;
  logic [4:0]  reg_reversals;
  logic [15:0] reg_kick;
  logic        settings_toggle;
  logic [6:0]  sticky;
  logic [6:0]  sticky_clear;
  logic        snapshot_toggle;
  logic [119:0] snapshot;
  logic        fine_at_clamp;
  logic        k_saturated;
  logic        calibration_fault;

  regs #(
    .CTRL_RESET(CTRL_RESET), .FCW_RESET(FCW_RESET), .BAND_RESET(BAND_RESET),
    .FINE_RESET(FINE_RESET), .PROP_RESET(PROP_RESET), .K_RESET(K_RESET),
    .MU_RESET(MU_RESET), .RHO_RESET(RHO_RESET), .ACQ_RESET(ACQ_RESET),
    .KICK_RESET(KICK_RESET)
  ) registers (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ctrl, .fcw(reg_fcw), .band(reg_band), .fine(reg_fine), .prop(reg_prop), .k(reg_k),
    .mu(reg_mu), .rho(reg_rho), .kp(reg_kp), .ki(reg_ki), .gear(reg_gear),
    .reversals(reg_reversals), .kick(reg_kick), .settings_toggle,
    .levels({calibration_fault, fine_at_clamp, k_saturated, lor, locked}), .sticky, .sticky_clear,
    .snapshot_toggle, .snapshot
  );

  assign dco_en = ctrl[0];

  // Resets. Writing dco_en 0 holds the ckr and ckv8 domains in reset, because
  // their clocks stop with the DCO, so writing 1 restarts them from RESET.
  logic loop_arst_n;
  logic loop_rst_n;
  logic ckv8_rst_n;
  logic fref_rst_n;

  assign loop_arst_n = rst_n && dco_en;

  reset_synchronizer loop_reset (.clk(!ckr), .rst_n(loop_arst_n), .sync_rst_n(loop_rst_n));
  reset_synchronizer ckv8_reset (.clk(ckv8), .rst_n(loop_arst_n), .sync_rst_n(ckv8_rst_n));
  reset_synchronizer fref_reset (.clk(fref), .rst_n,              .sync_rst_n(fref_rst_n));

  // control into ckr
  logic lms_en;
  logic preset;
  logic ctrl_freeze;
  logic detour_enable;
  logic settings_sync;

  synchronizer #(.WIDTH(5), .RESET({CTRL_RESET[5], CTRL_RESET[4], CTRL_RESET[1], CTRL_RESET[3], 1'b0})) control_sync (
    .clk(!ckr), .rst_n(loop_rst_n),
    .d({ctrl[5], ctrl[4], ctrl[1], ctrl[3], settings_toggle}),
    .q({detour_enable, ctrl_freeze, lms_en, preset, settings_sync})
  );

  // Loss of reference holds the loop at once. The flag sets both flops
  // asynchronously because ckr has stopped by then, and the first edge after
  // the reference returns must already see the hold.
  logic       hold_set;
  logic [1:0] hold_sync;
  logic       hold;

  assign hold_set = lor || !loop_arst_n;

  always_ff @(negedge ckr or posedge hold_set) begin
    if (hold_set) hold_sync <= 2'b11;
    else          hold_sync <= {hold_sync[0], 1'b0};
  end

  assign hold = hold_sync[1];

  // settings taken into ckr
  logic [2:0]  state;
  logic        settings_seen;
  logic [14:0] fcw;
  logic [4:0]  mu;
  logic [11:0] rho;
  logic [9:0]  kp;
  logic [7:0]  ki;
  logic [1:0]  gear;
  logic [4:0]  reversals;
  logic [15:0] kick;
  logic        take_settings;
  logic        fcw_changed;
  logic [14:0] fcw_used;
  logic [14:0] fcw_loop;
  logic [18:0] k_seen;
  logic        host_k_write;
  logic        calibrated;
  logic        detour;
  logic        restart;
  logic        reaim;
  logic        k_load;
  logic [18:0] k_value;
  logic [12:0] k_fcw;

  // The register outputs are steady when the synchronised toggle moves, and in
  // RESET and on leaving HOLD, where the loop was stopped while they changed.
  assign take_settings = settings_sync != settings_seen || state == RESET || (state == HOLD && !hold);
  assign fcw_changed   = take_settings && state != RESET && reg_fcw != fcw;
  assign fcw_used      = state == RESET ? reg_fcw : fcw_loop;

  always_ff @(negedge ckr or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      settings_seen <= 1'b0;
      fcw           <= 15'(FCW_RESET);
      mu            <= 5'(MU_RESET);
      rho           <= 12'(RHO_RESET);
      kp            <= ACQ_RESET[9:0];
      ki            <= ACQ_RESET[19:12];
      gear          <= ACQ_RESET[21:20];
      reversals     <= ACQ_RESET[28:24];
      kick          <= 16'(KICK_RESET);
      k_seen        <= 19'(K_RESET);
    end else if (take_settings) begin
      k_seen        <= reg_k;
      settings_seen <= settings_sync;
      fcw           <= reg_fcw;
      mu            <= reg_mu;
      rho           <= reg_rho;
      kp            <= reg_kp;
      ki            <= reg_ki;
      gear          <= reg_gear;
      reversals     <= reg_reversals;
      kick          <= reg_kick;
    end
  end

  // loop
  logic signed [5:0]  e_int;
  logic               tracker_valid;
  logic               valid;
  logic signed [10:0] x;
  logic [18:0]        k_round;
  logic               align;
  logic               searching;
  logic signed [9:0]  shift;
  logic               preset_load;
  logic               band_start;
  logic               clamp_search;
  logic               watchdog_search;
  logic               band_done;
  logic               gain_done;
  logic               gain_error;
  logic               search_fine_load;
  logic [13:0]        search_fine;
  logic [24:0]        kfine;
  logic               monitor_locked;
  logic               lost;
  logic signed [20:0] residual;
  logic [1:0]         mode;
  logic [6:0]         search_prop;
  logic [6:0]         geared_prop;
  logic [16:0]        gear_rho;
  logic               gear_engaged;
  logic               residual_done;
  logic [6:0]         trim_prop;
  logic [11:0]        trim_rho;
  logic signed [7:0]  perturbation;
  logic               trim_active;
  logic [9:0]         trim_scale;
  logic [9:0]         trim_estimate;
  logic signed [8:0]  prop_out;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0]        r_r;
  logic [34:0]        k;
  logic [21:0]        acc;
  logic [13:0]        lock_fine;
  /* verilator lint_on UNUSEDSIGNAL */

  assign valid = tracker_valid && !hold;

  // The LMS takes the K register on the edge that leaves RESET, and the
  // tracker needs it on that edge already for the code of the next one.
  logic [18:0] k_used;

  assign k_used = state == RESET ? reg_k : k_round;

  phase_tracker #(.R_R0(PHASE_RESET), .K0(K_RESET)) tracker (
    .clk(ckr), .rst_n(loop_rst_n), .align, .shift, .fcw(fcw_used), .cnt,
    .k_round(k_used), .e_int, .valid(tracker_valid), .x, .code, .r_r
  );

  sequencer control (
    .clk(ckr), .rst_n(loop_rst_n), .hold, .preset, .fcw_changed(fcw_changed || restart), .band_done, .gain_done,
    .valid, .early(q), .e_int, .fine_at_clamp, .locked(monitor_locked), .lost,
    .state, .align, .searching, .shift, .preset_load, .band_start, .clamp_search, .watchdog_search
  );

  band_search #(.BAND0(BAND_RESET), .PROP0(PROP_RESET)) search (
    .clk(ckr), .rst_n(loop_rst_n),
    .enable(!hold && (band_start || state == BAND || state == GAIN)), .start(band_start),
    .preset_load, .reaim, .preset_band(reg_band), .preset_prop(reg_prop), .fcw(fcw_loop), .kick, .k_fcw, .cnt,
    .band, .prop(search_prop), .fine_load(search_fine_load), .fine_code(search_fine),
    .band_done, .gain_done, .gain_error, .lock_fine, .kfine
  );

  always_comb begin
    case (state)
      FREQ_ACQ:  mode = 2'd1;
      PHASE_ACQ: mode = searching ? 2'd0 : 2'd2;
      TRACK:     mode = 2'd3;
      default:   mode = 2'd0;
    endcase
  end

  // Higher bang-bang gain while the phase is acquired, also from a preset
  // start, and the tracking gain once the decisions reverse
  acquisition_gear gear_change (
    .clk(ckr), .rst_n(loop_rst_n), .arm(state != PHASE_ACQ && state != TRACK), .active(mode[1]),
    .track(mode == 2'd3),
    .update(valid && mode[1]),
    .early(q), .setting(gear), .reversals, .prop_in(trim_prop), .rho_in(trim_rho),
    .engaged(gear_engaged), .prop(geared_prop), .rho(gear_rho)
  );

  // The trim's perturbation reaches the DCO alone. The filter takes back the
  // mean of every prop change it is told of, and this one has no mean.
  assign prop_out = $signed({2'd0, geared_prop}) + 9'(perturbation);

  always_ff @(negedge ckr or negedge loop_rst_n) begin
    if (!loop_rst_n)          prop <= 7'(PROP_RESET);
    else if (prop_out < 0)    prop <= 7'd0;
    else if (prop_out > 127)  prop <= 7'd127;
    else                      prop <= prop_out[6:0];
  end

  loop_filter #(.FINE0(FINE_RESET), .PROP0(PROP_RESET)) filter (
    .clk(ckr), .rst_n(loop_rst_n),
    .load(preset_load || search_fine_load), .load_fine(preset_load ? reg_fine : search_fine),
    .mode, .update(valid), .early(q), .e_int, .kp, .ki, .rho(gear_rho), .prop(geared_prop),
    .pb, .fine, .acc, .at_clamp(fine_at_clamp)
  );

  dtc_lms #(.K0(K_RESET)) lms (
    .clk(ckr), .rst_n(loop_rst_n), .load(state == RESET || k_load), .k_init(k_load ? k_value : reg_k),
    .enable(lms_en && (state == TRACK || (state == PHASE_ACQ && !searching))), .update(valid),
    .early(q), .x, .fraction(fcw_used[9:0]), .mu_shift(mu), .k, .k_round, .saturated(k_saturated)
  );

  phase_monitor monitor (
    .clk(ckr), .rst_n(loop_rst_n),
    .active(!hold && (state == PHASE_ACQ || state == TRACK)), .track(!hold && state == TRACK),
    .presume(preset_load), .valid, .early(q), .e_int, .x, .k_at_rail(k_round == '0 || k_round == '1),
    .locked(monitor_locked), .calibration_fault, .lost, .residual, .residual_done
  );

  // calibrated K kept across FCW changes, and the detour near a whole FCW
  // when CTRL bit 5 allows it
  assign host_k_write = take_settings && reg_k != k_seen;

  gain_keeper #(.K0(K_RESET)) keeper (
    .clk(ckr), .rst_n(loop_rst_n), .hold, .detour_enable, .searching(state == BAND || state == GAIN),
    .tracking(state == TRACK && monitor_locked && !k_saturated), .k_at_rail(k_round == '0 || k_round == '1),
    .residual_done, .residual, .host_k_write, .band_start, .fcw_write(fcw_changed), .fcw, .fcw_new(reg_fcw),
    .k_round, .fcw_loop, .calibrated, .detour, .restart, .reaim, .k_load, .k_value, .k_fcw
  );

  // bandwidth trim, frozen by CTRL bit 4
  bandwidth_control trim (
    .clk(ckr), .rst_n(loop_rst_n),
    .run(!ctrl_freeze && !hold && state == TRACK && monitor_locked && !gear_engaged && !k_saturated &&
         !calibration_fault),
    .residual_done, .residual, .update(valid), .early(q), .pb,
    .prop_base(search_prop), .rho_base(rho),
    .prop(trim_prop), .rho(trim_rho), .perturbation, .active(trim_active),
    .scale(trim_scale), .estimate(trim_estimate)
  );

  assign locked = monitor_locked && !hold && !calibration_fault;

  // flags for ckv8, status snapshot and sticky flags
  logic       frequency_locked;
  logic       track_locked;
  logic [3:0] snapshot_timer;
  logic [5:0] loop_sticky;
  logic [5:0] loop_clear;
  logic [5:0] loop_clear_seen;

  synchronizer #(.WIDTH(6)) clear_sync (
    .clk(!ckr), .rst_n(loop_rst_n), .d(sticky_clear[6:1]), .q(loop_clear)
  );

  always_ff @(negedge ckr or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      frequency_locked <= 1'b0;
      track_locked     <= 1'b0;
      snapshot_timer   <= '0;
      snapshot_toggle  <= 1'b0;
      snapshot         <= '0;
      loop_sticky      <= '0;
      loop_clear_seen  <= '0;
    end else begin
      frequency_locked <= state == PHASE_ACQ || state == TRACK;
      track_locked     <= monitor_locked && state == TRACK && !hold && !calibration_fault && !detour && !restart;

      snapshot_timer <= snapshot_timer + 4'd1;
      if (snapshot_timer == 4'hF) begin
        snapshot        <= {calibrated, detour, trim_active, trim_estimate, trim_scale, gear_engaged, residual, kfine, k_round, prop, fine, band, state};
        snapshot_toggle <= !snapshot_toggle;
      end

      loop_clear_seen <= loop_clear;
      loop_sticky     <= {calibration_fault, watchdog_search, gain_error, clamp_search, k_saturated, lost} |
                         (loop_sticky & ~(loop_clear ^ loop_clear_seen));
    end
  end

  // loss of reference on ckv8
  logic lor_sticky;

  lor_detector detector (
    .fref, .fref_rst_n, .ckv8, .rst_n(ckv8_rst_n),
    .frequency_locked, .track_locked, .enable_request(ctrl[2]), .sticky_clear(sticky_clear[0]),
    .lor, .out_en, .sticky(lor_sticky)
  );

  assign sticky = {loop_sticky, lor_sticky};

endmodule
