// First closed loop for ngspice's d_cosim, with a register preset in place of
// the sequencer. Every input shares one vector, and no output is wider than
// 32 bits because the stock d_cosim shim reads port bits with an int shift.
// rst_n is released through two flops on falling ckr.
module loop_cosim #(
  parameter int FCW      = 22 * 1024 + 128,   // 5.10
  parameter int BAND     = 64,
  parameter int FINE0    = 2048,
  parameter int K0       = 300 * 1024,        // 9.10
  parameter int ALPHA    = 13,
  parameter int RHO      = 8,                 // 1/256 fine LSB
  parameter int ACQ_GAIN = 0,                 // fine LSB per DCO cycle
  parameter int MU_SHIFT = 14,
  parameter int LMS_EN   = 1,
  parameter int R_R0     = 0                  // 1/1024
) (
  input  logic [8:0]  din,
  output logic [8:0]  code,
  output logic [11:0] fine,
  output logic        pb,
  output logic [23:0] prop_en,
  output logic [6:0]  band
);

  logic [5:0] cnt;
  logic       ckr;
  logic       early;
  logic       rst_n;

  assign cnt   = din[5:0];
  assign ckr   = din[6];
  assign early = din[7];
  assign rst_n = din[8];

  // reset synchroniser
  logic [1:0] rst_sync;
  logic       loop_rst_n;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign loop_rst_n = rst_sync[1];

  // loop; status outputs stay unused until the sequencer takes them
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [5:0]  e_int;
  logic               valid;
  logic signed [10:0] x;
  logic [15:0]        r_r;
  logic [34:0]        k;
  logic [18:0]        k_round;
  logic               k_saturated;
  logic [19:0]        acc;
  logic               fine_at_clamp;
  /* verilator lint_on UNUSEDSIGNAL */

  phase_tracker #(.R_R0(R_R0), .K0(K0)) tracker (
    .clk(ckr), .rst_n(loop_rst_n), .align(1'b0), .fcw(15'(FCW)), .cnt,
    .k_round, .e_int, .valid, .x, .code, .r_r
  );

  loop_filter #(.FINE0(FINE0)) filter (
    .clk(ckr), .rst_n(loop_rst_n), .update(valid), .early, .e_int,
    .alpha(5'(ALPHA)), .rho(12'(RHO)), .acq_gain(8'(ACQ_GAIN)),
    .pb, .prop_en, .fine, .acc, .at_clamp(fine_at_clamp)
  );

  dtc_lms #(.K0(K0)) lms (
    .clk(ckr), .rst_n(loop_rst_n), .load(1'b0), .k_init('0),
    .enable(LMS_EN != 0), .update(valid),
    .early, .x, .mu_shift(5'(MU_SHIFT)), .k, .k_round, .saturated(k_saturated)
  );

  assign band = 7'(BAND);

endmodule
