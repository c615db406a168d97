// Sign-LMS calibration of the DTC gain. On every valid edge K moves by
// -mu b z, where b is +1 when the DCO was early and z is x = (1 - frac) - 1/2
// or the fast part of x. Near the right K the loop follows a slow change of x
// by itself, and the slow part of x then only carries the bias of the loop's
// own limit cycle, so z is x less its mean over about 2^FAST_SHIFT edges,
// plus its long-run mean over about 2^SLOW_SHIFT edges so that a constant x
// (an integer FCW) still moves K by exactly mu x a decision. Far from it the
// loop cannot follow the error, and z is x itself. The choice is made every
// 1024 updates from the sum of b x over them. K carries 26 fraction bits
// because one update is far below a code, and the multiplier gets K rounded
// to 10 fraction bits.
module dtc_lms #(
  parameter int K0         = 256 * 1024,   // 9.10
  parameter int FAST_SHIFT = 4,
  parameter int SLOW_SHIFT = 10,
  parameter int COARSE_SUM = 32 * 1024  // |sum of b x| over a window, 1/1024
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [18:0]        k_init,      // 9.10, taken while load is high
  input  logic               enable,
  input  logic               update,
  input  logic               early,
  input  logic signed [10:0] x,           // 1/1024
  input  logic [9:0]         fraction,    // frac(FCW), 1/1024
  input  logic [4:0]         mu_shift,    // mu = 2^-mu_shift, 12 to 16
  output logic [34:0]        k,           // 9.26
  output logic [18:0]        k_round,     // 9.10
  output logic               saturated
);

  localparam logic [34:0] K_MAX   = {35{1'b1}};
  localparam logic [34:0] K_RESET = {19'(K0), 16'd0};

  localparam int FRACTION = 12;

  logic                     primed;
  logic [9:0]               distance;     // to the nearest whole FCW, 1/1024
  logic [2:0]               fast_shift;
  logic signed [23:0]       x_scaled;     // 1/2^(10+FRACTION)
  logic signed [23:0]       fast_mean;
  logic signed [23:0]       slow_mean;
  logic signed [23:0]       slow_part;
  logic signed [11:0]       centred;      // 1/1024
  logic signed [11:0]       regressor;
  logic                     coarse;
  logic [9:0]               window_count;
  logic signed [21:0]       window_sum;   // 1/1024
  logic [2:0]         shift;
  logic signed [36:0] step;
  logic signed [36:0] sum;
  logic [34:0]        k_next;
  logic [19:0]        k_rounded;

  // Within 3/1024 of a whole FCW the loop follows the gain error's sawtooth,
  // and the sampler sees it only for some tens of edges after each wrap of
  // the fraction. The fast mean is then lengthened to about a sixteenth of
  // the wrap period so that z stays large over that recovery.
  assign distance   = fraction[9] ? 10'd0 - fraction : fraction;
  assign fast_shift = (distance == 10'd1) ? 3'(FAST_SHIFT + 2) :
                      (distance == 10'd2 || distance == 10'd3) ? 3'(FAST_SHIFT + 1) : 3'(FAST_SHIFT);

  // means of x, on every valid edge so that they are ready when the LMS
  // starts, and set to x itself on the first one
  assign x_scaled  = 24'(x) <<< FRACTION;
  assign slow_part = fast_mean - slow_mean;
  assign centred   = 12'(x) - 12'((slow_part + 24'sd2048) >>> FRACTION);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed    <= 1'b0;
      fast_mean <= '0;
      slow_mean <= '0;
    end else if (update) begin
      primed    <= 1'b1;
      fast_mean <= primed ? fast_mean + ((x_scaled - fast_mean) >>> fast_shift) : x_scaled;
      slow_mean <= primed ? slow_mean + ((x_scaled - slow_mean) >>> SLOW_SHIFT) : x_scaled;
    end
  end

  // Window of 1024 updates. A fresh K starts coarse.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse       <= 1'b1;
      window_count <= '0;
      window_sum   <= '0;
    end else if (load) begin
      coarse       <= 1'b1;
      window_count <= '0;
      window_sum   <= '0;
    end else if (enable && update) begin
      window_count <= window_count + 10'd1;
      if (window_count == 10'd1023) begin
        coarse     <= (window_sum >= 22'(COARSE_SUM)) || (window_sum <= -22'(COARSE_SUM));
        window_sum <= '0;
      end else begin
        window_sum <= early ? window_sum + 22'(x) : window_sum - 22'(x);
      end
    end
  end

  assign regressor = coarse ? 12'(x) : centred;

  // mu z in 2^-26 units is z shifted left by 16 - mu_shift, which is exact
  always_comb begin
    if (mu_shift <= 5'd12)      shift = 3'd4;
    else if (mu_shift >= 5'd16) shift = 3'd0;
    else                        shift = 3'(5'd16 - mu_shift);
    step = 37'(regressor) <<< shift;
    sum  = early ? $signed({2'b0, k}) - step : $signed({2'b0, k}) + step;
  end

  assign k_next = (sum < 0) ? '0 : (sum > $signed({2'b0, K_MAX})) ? K_MAX : sum[34:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                  k <= K_RESET;
    else if (load)               k <= {k_init, 16'd0};
    else if (enable && update)   k <= k_next;
  end

  // round to 9.10 and hold below 512
  assign k_rounded = {1'b0, k[34:16]} + {19'd0, k[15]};
  assign k_round   = k_rounded[19] ? 19'h7FFFF : k_rounded[18:0];
  assign saturated = (k == '0) || (k == K_MAX);

endmodule
