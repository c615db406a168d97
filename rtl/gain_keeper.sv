// Keeps a calibrated DTC gain across FCW changes. K counts as calibrated once
// the LMS residual has been small for a few windows in TRACK at a fraction at
// least 1/64 from a whole number, and a reset or a host write of DTC_K clears
// that. A new FCW then takes K FCW_old / FCW_new. A band search that starts
// with no calibrated K near a whole FCW runs the loop at FCW + 1/8 instead,
// with the output gated, until K has calibrated there, and then steps to the
// true FCW through the same rescale and a new band search, when the detour
// is enabled.
module gain_keeper #(
  parameter int K0              = 300 * 1024,  // reset value of the DTC_K register, 9.10
  parameter int QUALIFY_WINDOWS = 4,
  parameter int RESIDUAL_LIMIT  = 32 * 1024,   // |sum of b x| over 1024 decisions, 1/1024
  parameter int K_FCW_NOMINAL   = 5050         // T_R over the typical DTC LSB
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               hold,
  input  logic               detour_enable,
  input  logic               searching,      // BAND or GAIN
  input  logic               tracking,       // TRACK, locked, K off its rails
  input  logic               k_at_rail,
  input  logic               residual_done,
  input  logic signed [20:0] residual,
  input  logic               host_k_write,
  input  logic               band_start,
  input  logic               fcw_write,      // a new FCW taken while running
  input  logic [14:0]        fcw,            // the FCW taken, 5.10
  input  logic [14:0]        fcw_new,        // the register, which a write or a band search is about to take
  input  logic [18:0]        k_round,
  output logic [14:0]        fcw_loop,       // what the loop runs at
  output logic               calibrated,
  output logic               detour,
  output logic               restart,        // the detour's end, taken as an FCW change
  output logic               reaim,          // K has just calibrated
  output logic               k_load,
  output logic [18:0]        k_value,
  output logic [12:0]        k_fcw
);

  localparam logic [14:0] DETOUR = 15'd128;

  logic [2:0]  balanced_count;
  logic        enable_seen;
  logic        dividing;
  logic [4:0]  bit_index;
  logic [34:0] remainder;
  logic [14:0] divisor;
  logic [18:0] quotient;

  logic        near_whole;
  logic        balanced;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [33:0] k_fcw_full;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [34:0] shifted;

  function automatic logic whole(input logic [9:0] fraction);
    return fraction < 10'd16 || fraction > 10'd1008;
  endfunction

  assign fcw_loop   = detour ? fcw + DETOUR : fcw;
  assign near_whole = whole(fcw_loop[9:0]);
  assign balanced   = residual < 21'(RESIDUAL_LIMIT) && residual > -21'(RESIDUAL_LIMIT);

  // K FCW from the K in use, or the nominal one while none is calibrated
  assign k_fcw_full = 34'(k_round) * 34'(fcw_loop);
  assign k_fcw      = (calibrated && !k_at_rail) ? k_fcw_full[32:20] : 13'(K_FCW_NOMINAL);

  assign shifted = {20'd0, divisor} << bit_index;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      balanced_count <= '0;
      enable_seen    <= 1'b0;
      calibrated     <= 1'b0;
      detour         <= 1'b0;
      restart        <= 1'b0;
      reaim          <= 1'b0;
      k_load         <= 1'b0;
      k_value        <= 19'(K0);
      dividing       <= 1'b0;
      bit_index      <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
    end else begin
      restart <= 1'b0;
      reaim   <= 1'b0;
      k_load  <= 1'b0;

      // calibration judged on the LMS residual in TRACK
      if (!tracking || hold || near_whole) begin
        balanced_count <= '0;
      end else if (residual_done) begin
        balanced_count <= balanced ? ((balanced_count == 3'(QUALIFY_WINDOWS)) ? balanced_count : balanced_count + 3'd1)
                                   : '0;
        if (balanced && balanced_count == 3'(QUALIFY_WINDOWS - 1) && !calibrated) begin
          calibrated <= 1'b1;
          if (detour) begin
            // step to the true FCW: K FCW_loop / FCW
            detour    <= 1'b0;
            restart   <= 1'b1;
            dividing  <= 1'b1;
            bit_index <= 5'd18;
            quotient  <= '0;
            remainder <= 35'(k_round) * 35'(fcw + DETOUR) + 35'(fcw >> 1);
            divisor   <= fcw;
          end else begin
            reaim <= 1'b1;
          end
        end
      end

      // A band search without a calibrated K near a whole FCW goes the long
      // way round. An FCW write with one rescales it.
      if (band_start && !restart) detour <= detour_enable && !calibrated && whole(fcw_new[9:0]);

      // The enable written after reset arrives once the first search has
      // started, which then starts again at FCW + 1/8.
      enable_seen <= detour_enable;
      if (detour_enable && !enable_seen && searching && !band_start && !detour && !calibrated && whole(fcw[9:0])) begin
        detour  <= 1'b1;
        restart <= 1'b1;
      end
      if (fcw_write && calibrated) begin
        dividing  <= 1'b1;
        bit_index <= 5'd18;
        quotient  <= '0;
        remainder <= 35'(k_round) * 35'(fcw_loop) + 35'(fcw_new >> 1);
        divisor   <= fcw_new;
      end

      // restoring division, one bit an edge
      if (dividing) begin
        if (remainder >= shifted) begin
          remainder <= remainder - shifted;
          quotient  <= quotient | (19'd1 << bit_index);
        end
        bit_index <= bit_index - 5'd1;
        if (bit_index == 5'd0) begin
          dividing <= 1'b0;
          k_load   <= 1'b1;
          k_value  <= (remainder >= shifted) ? quotient | 19'd1 : quotient;
        end
      end

      if (host_k_write) calibrated <= 1'b0;
    end
  end

endmodule
