// sesdtc_logic for ngspice's d_cosim. Every input shares one vector, the APB
// port is tied off with pclk held low, and no output is wider than 32 bits
// because the stock d_cosim shim reads port bits with an int shift. The
// wrapper is left out of synthesis, so that sesdtc_logic stays a top module
// when every file in rtl/ is read together.
`ifndef SYNTHESIS
module sesdtc_cosim #(
  parameter int CTRL_RESET   = 32'h7,
  parameter int FCW_RESET    = 22 * 1024,
  parameter int BAND_RESET   = 64,
  parameter int FINE_RESET   = 8192,
  parameter int PROP_RESET   = 52,
  parameter int K_RESET      = 300 * 1024,
  parameter int MU_RESET     = 14,
  parameter int RHO_RESET    = 8,
  parameter int ACQ_RESET    = 32'h1028_01A0,
  parameter int KICK_RESET   = 22687,
  parameter int PHASE_RESET  = 0
) (
  input  logic [10:0] din,        // ckv8, fref, rst_n, q, ckr, cnt[5:0]
  output logic [8:0]  code,
  output logic [13:0] fine,
  output logic [6:0]  prop,
  output logic        pb,
  output logic [6:0]  band,
  output logic        dco_en,
  output logic        out_en,
  output logic        lor,
  output logic        locked
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  /* verilator lint_on UNUSEDSIGNAL */

  sesdtc_logic #(
    .CTRL_RESET(CTRL_RESET), .FCW_RESET(FCW_RESET), .BAND_RESET(BAND_RESET),
    .FINE_RESET(FINE_RESET), .PROP_RESET(PROP_RESET), .K_RESET(K_RESET),
    .MU_RESET(MU_RESET), .RHO_RESET(RHO_RESET), .ACQ_RESET(ACQ_RESET),
    .KICK_RESET(KICK_RESET), .PHASE_RESET(PHASE_RESET)
  ) logic_top (
    .rst_n(din[8]), .fref(din[9]), .ckr(din[6]), .q(din[7]), .cnt(din[5:0]), .ckv8(din[10]),
    .pclk(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr('0), .pwdata('0),
    .prdata, .pready, .pslverr,
    .dco_en, .band, .fine, .prop, .pb, .code, .out_en, .lor, .locked
  );

endmodule
`endif
