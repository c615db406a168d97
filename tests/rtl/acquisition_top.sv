// Phase tracker and loop filter alone, for the acquisition testbench
module acquisition_top (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [14:0]       fcw,
  input  logic [5:0]        cnt,
  input  logic              early,
  input  logic [1:0]        mode,
  input  logic [9:0]        kp,
  input  logic [7:0]        ki,
  input  logic [11:0]       rho,
  input  logic [18:0]       k_round,
  output logic [8:0]        code,
  output logic signed [5:0] e_int,
  output logic              valid,
  output logic [13:0]       fine,
  output logic              pb
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [10:0] x;
  logic [15:0]        r_r;
  logic [21:0]        acc;
  logic               at_clamp;
  /* verilator lint_on UNUSEDSIGNAL */

  phase_tracker #(.K0(301 * 1024)) tracker (
    .clk, .rst_n, .align(1'b0), .shift('0), .fcw, .cnt, .k_round, .e_int, .valid, .x, .code, .r_r
  );

  loop_filter #(.FINE0(8192)) filter (
    .clk, .rst_n, .load(1'b0), .load_fine('0), .mode, .update(valid), .early, .e_int,
    .kp, .ki, .rho(17'(rho)), .pb, .fine, .acc, .at_clamp
  );

endmodule
