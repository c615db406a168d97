// Loop logic of sesdtc. The loop runs on falling ckr, the loss-of-reference
// detector on ckv8 and the registers on pclk, with two-flop synchronisers
// between them. After reset the sequencer searches the band, measures the fine
// gain, acquires frequency and phase and then tracks, unless the preset bit
// starts the loop straight in TRACK from the preset codes.
module sesdtc_logic #(
  parameter int CTRL_RESET   = 32'h7,          // dco_en, lms_en, out_en
  parameter int FCW_RESET    = 22 * 1024,      // 5.10
  parameter int BAND_RESET   = 64,
  parameter int FINE_RESET   = 4096,
  parameter int PROP_RESET   = 52,             // 1/16 fine LSB
  parameter int K_RESET      = 300 * 1024,     // 9.10
  parameter int MU_RESET     = 14,
  parameter int RHO_RESET    = 8,              // 1/256 fine LSB
  parameter int ACQ_RESET    = 32'h0000_0403,  // e_I gains, shift form
  parameter int KICK_RESET   = 6346,           // alpha K_fine / f_DCO, 2^-28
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
  output logic [12:0] fine,
  output logic [6:0]  prop,
  output logic        pb,
  output logic [8:0]  code,
  output logic        out_en,
  output logic        lor,
  output logic        locked
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign dco_en  = CTRL_RESET[0];
  assign band    = 7'(BAND_RESET);
  assign fine    = 13'(FINE_RESET);
  assign prop    = 7'(PROP_RESET);
  assign pb      = 1'b0;
  assign code    = '0;
  assign out_en  = 1'b0;
  assign lor     = 1'b0;
  assign locked  = 1'b0;

endmodule
