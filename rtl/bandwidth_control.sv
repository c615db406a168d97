// Bandwidth trim of the bang-bang path in TRACK. Once the LMS residual has
// stayed small for a few windows, the DCO's prop code is moved by +-d on every
// edge with a pseudo-random sign s, d as large as prop itself. While pb is high that shifts the next DCO
// edge by a known share of d, so the mean of s b over the decisions that
// follow a pb-high cycle is the sampler's gain times that shift, and the loop
// gain G follows without knowing K_fine or sigma_e. After each window the
// scale g of prop and rho steps halfway toward the value that puts G on the
// linear loop's target.
module bandwidth_control #(
  parameter int WINDOW_BITS     = 17,        // pb-high samples a window
  parameter int QUALIFY_WINDOWS = 4,         // residual windows below the limit before it starts
  parameter int RESIDUAL_LIMIT  = 32 * 1024,  // |sum of b x| over 1024 decisions to start, 1/1024
  parameter int FREEZE_LIMIT    = 128 * 1024  // and to freeze again
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,           // TRACK, locked, gear off, K off its rails, not frozen
  input  logic               residual_done,
  input  logic signed [20:0] residual,
  input  logic               update,
  input  logic               early,
  input  logic               pb,            // as it stood over the cycle that early ends
  input  logic [6:0]         prop_base,
  input  logic [11:0]        rho_base,
  output logic [6:0]         prop,          // prop_base x g
  output logic [11:0]        rho,           // rho_base x g, its fraction dithered
  output logic signed [7:0]  perturbation,  // added to the DCO's prop code only
  output logic               active,
  output logic [9:0]         scale,         // g, 8 fraction bits
  output logic [9:0]         estimate       // G over its target, 8 fraction bits
);

  localparam logic [9:0] SCALE_ONE = 10'd256;
  localparam logic [9:0] SCALE_MIN = 10'd64;

  // G target, 0.0687 - 0.832 rho / (16 prop) from the linear loop at 3.0 MHz,
  // times 0.896, and the share a = 0.432 of a cycle's kick that lands before
  // the next decision: estimate = sum prop^2 10591 / (d (281 prop - 213 rho)
  // 1024) for 2^17 samples. The estimate sees the sampler's metastable
  // window, which the bandwidth figure's sqrt(2/pi)/sigma_e leaves out, and
  // 0.896 centres that figure in its window at every corner of the model.
  localparam int TARGET_PROP = 281;
  localparam int TARGET_RHO  = 213;
  localparam int NUMERATOR   = 10591;

  logic [2:0]                    qualify_count;
  logic                          qualified;
  logic [15:0]                   lfsr;
  logic [1:0]                    sign_last;
  logic [1:0]                    issued_last;
  logic [WINDOW_BITS-1:0]        samples;
  logic signed [WINDOW_BITS+1:0] sum;
  logic [6:0]                    depth;
  logic [7:0]                    dither;
  logic                          dividing;
  logic                          apply;
  logic [3:0]                    bit_index;
  logic [47:0]                   remainder;
  logic [47:0]                   divisor;
  logic [9:0]                    quotient;
  logic                          in_range;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [16:0]                   prop_full;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [21:0]                   rho_full;
  logic [8:0]                    dither_next;
  logic [12:0]                   rho_sum;
  logic [6:0]                    headroom;
  logic [6:0]                    depth_next;
  logic [13:0]                   prop_square;
  logic signed [20:0]            target_sum;
  logic [WINDOW_BITS+1:0]        sum_positive;
  logic [47:0]                   numerator;
  logic [47:0]                   denominator;
  logic [47:0]                   shifted;
  logic signed [23:0]            product;
  logic signed [12:0]            step;
  logic signed [12:0]            step_limited;
  logic signed [12:0]            scale_next;

  assign qualified = qualify_count == 3'(QUALIFY_WINDOWS);
  assign active    = run && qualified;

  // scaled codes
  assign prop_full   = {10'd0, prop_base} * {7'd0, scale} + 17'd128;
  assign prop        = prop_full[16:8] > 9'd127 ? 7'd127 : prop_full[16:8] == '0 ? 7'd1 : prop_full[14:8];
  assign rho_full    = {10'd0, rho_base} * {12'd0, scale};
  assign dither_next = {1'b0, dither} + {1'b0, rho_full[7:0]};
  assign rho_sum     = {1'b0, rho_full[19:8]} + {12'd0, dither_next[8]};
  assign rho         = rho_full[21:20] != 2'd0 || rho_sum[12] ? 12'hFFF : rho_sum[11:0];

  // d is the prop code itself, kept inside the 7-bit code
  assign headroom   = 7'd127 - prop;
  assign depth_next = (prop > headroom) ? headroom : prop;

  // G measured over G aimed at
  assign prop_square  = {7'd0, prop} * {7'd0, prop};
  assign target_sum   = 21'(TARGET_PROP) * $signed({14'd0, prop}) - 21'(TARGET_RHO) * $signed({9'd0, rho_base});
  assign sum_positive = sum < 0 ? '0 : sum;
  assign numerator    = 48'(sum_positive) * 48'(prop_square) * 48'(NUMERATOR);
  assign denominator  = (48'(depth) * 48'(target_sum < 21'sd1 ? 21'sd1 : target_sum)) << 10;
  assign shifted      = divisor << bit_index;

  // g steps halfway toward the target, at most a quarter of itself a window
  assign product      = $signed({14'd0, scale}) * ($signed(24'd256) - $signed({14'd0, quotient}));
  assign step         = 13'(product >>> 9);
  assign step_limited = step > $signed({5'd0, scale[9:2]}) ? $signed({5'd0, scale[9:2]}) :
                        step < -$signed({5'd0, scale[9:2]}) ? -$signed({5'd0, scale[9:2]}) : step;
  assign scale_next   = $signed({3'd0, scale}) + step_limited;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      qualify_count <= '0;
      lfsr          <= 16'hACE1;
      sign_last     <= '0;
      issued_last   <= '0;
      samples       <= '0;
      sum           <= '0;
      depth         <= '0;
      perturbation  <= '0;
      dither        <= '0;
      dividing      <= 1'b0;
      apply         <= 1'b0;
      bit_index     <= '0;
      remainder     <= '0;
      divisor       <= '0;
      quotient      <= '0;
      in_range      <= 1'b0;
      scale         <= SCALE_ONE;
      estimate      <= '0;
    end else begin
      // Residual small for QUALIFY_WINDOWS windows in a row. At a whole FCW
      // x is constant and the residual is the sum of the decisions, whose
      // spread (32 x 512 over a window) crosses the start limit now and then,
      // so the trim freezes only at four times that limit.
      if (!run) begin
        qualify_count <= '0;
      end else if (residual_done) begin
        if (qualified) begin
          if (residual >= 21'(FREEZE_LIMIT) || residual <= -21'(FREEZE_LIMIT)) qualify_count <= '0;
        end else if (residual >= 21'(RESIDUAL_LIMIT) || residual <= -21'(RESIDUAL_LIMIT)) begin
          qualify_count <= '0;
        end else begin
          qualify_count <= qualify_count + 3'd1;
        end
      end

      if (update && rho_full[7:0] != '0) dither <= dither_next[7:0];

      if (!active || dividing || apply) begin
        // frozen: no injection, and a window in progress is dropped
        perturbation <= '0;
        issued_last  <= {issued_last[0], 1'b0};
        if (!active) begin
          samples  <= '0;
          sum      <= '0;
          dividing <= 1'b0;
          apply    <= 1'b0;
        end
      end else if (update) begin
        // Correlation with the decision that ends a pb-high cycle. The prop
        // output is registered, so a sign issued here reaches the DCO on the
        // next edge and its decision comes on the one after.
        if (issued_last[1] && pb) begin
          samples <= samples + 1'b1;
          sum     <= (sign_last[1] == early) ? sum + 1'b1 : sum - 1'b1;
          if (&samples) begin
            dividing  <= 1'b1;
            bit_index <= 4'd9;
            quotient  <= '0;
            remainder <= numerator;
            divisor   <= denominator;
            in_range  <= sum > 0 && numerator < (denominator << 10);
          end
        end

        // next sign and depth
        lfsr         <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        sign_last    <= {sign_last[0], lfsr[15]};
        depth        <= depth_next;
        issued_last  <= {issued_last[0], !(&samples && issued_last[1] && pb)};
        perturbation <= (&samples && issued_last[1] && pb) ? 8'sd0 :
                        lfsr[15] ? $signed({1'b0, depth_next}) : -$signed({1'b0, depth_next});
      end

      // restoring division, one quotient bit an edge, then g steps
      if (active && dividing) begin
        if (remainder >= shifted) begin
          remainder <= remainder - shifted;
          quotient  <= quotient | (10'd1 << bit_index);
        end
        bit_index <= bit_index - 4'd1;
        if (bit_index == 4'd0) begin
          dividing <= 1'b0;
          apply    <= 1'b1;
        end
      end

      if (active && apply) begin
        apply    <= 1'b0;
        // An estimate beyond 4 times the target, or no correlation at all,
        // comes from a loop without noise or without gain, and g is left.
        estimate <= in_range ? quotient : (sum > 0 ? 10'd1023 : 10'd0);
        if (in_range)
          scale <= scale_next < $signed({3'd0, SCALE_MIN}) ? SCALE_MIN :
                   scale_next > 13'sd1023 ? 10'd1023 : scale_next[9:0];
        samples  <= '0;
        sum      <= '0;
      end
    end
  end

endmodule
