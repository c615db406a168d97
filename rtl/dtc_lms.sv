// Sign-LMS calibration of the DTC gain. On every valid edge K moves by
// -mu b x, where b is +1 when the DCO was early and x = (1 - frac) - 1/2.
// K carries 26 fraction bits because one update is far below a code, and the
// multiplier gets K rounded to 10 fraction bits.
module dtc_lms #(
  parameter int K0 = 256 * 1024     // 9.10
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [18:0]        k_init,      // 9.10, taken while load is high
  input  logic               enable,
  input  logic               update,
  input  logic               early,
  input  logic signed [10:0] x,           // 1/1024
  input  logic [4:0]         mu_shift,    // mu = 2^-mu_shift, 12 to 16
  output logic [34:0]        k,           // 9.26
  output logic [18:0]        k_round,     // 9.10
  output logic               saturated
);

  localparam logic [34:0] K_MAX   = {35{1'b1}};
  localparam logic [34:0] K_RESET = {19'(K0), 16'd0};

  logic [2:0]         shift;
  logic signed [36:0] step;
  logic signed [36:0] sum;
  logic [34:0]        k_next;
  logic [19:0]        k_rounded;

  // mu x in 2^-26 units is x shifted left by 16 - mu_shift, which is exact
  always_comb begin
    if (mu_shift <= 5'd12)      shift = 3'd4;
    else if (mu_shift >= 5'd16) shift = 3'd0;
    else                        shift = 3'(5'd16 - mu_shift);
    step = 37'(x) <<< shift;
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
