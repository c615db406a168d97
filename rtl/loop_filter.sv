// Bang-bang PI filter. The decision drives the proportional bank directly
// (pb) and steps the integral by rho, while the integer phase error enters
// the integral with a linear gain during acquisition. The integral holds 12
// integer and 8 fraction bits, saturates at both ends and feeds the fine bank.
module loop_filter #(
  parameter int FINE0 = 2048
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              update,
  input  logic              early,        // sampler q: DCO edge before FREF_D
  input  logic signed [5:0] e_int,
  input  logic [4:0]        alpha,        // proportional cells, 0 to 24
  input  logic [11:0]       rho,          // 1/256 fine LSB
  input  logic [7:0]        acq_gain,     // fine LSB per DCO cycle of e_I
  output logic              pb,
  output logic [23:0]       prop_en,
  output logic [11:0]       fine,
  output logic [19:0]       acc,          // 12.8
  output logic              at_clamp
);

  localparam logic [19:0] ACC_MAX   = 20'hFFFFF;
  localparam logic [19:0] ACC_RESET = {12'(FINE0), 8'd0};

  logic signed [23:0] step;
  logic signed [23:0] sum;
  logic [19:0]        acc_next;

  // integral step: -rho b + acq_gain e_I
  always_comb begin
    step = $signed({10'd0, acq_gain}) * $signed(e_int) * 24'sd256;
    if (early) step = step - $signed({12'd0, rho});
    else       step = step + $signed({12'd0, rho});
    sum = $signed({4'd0, acc}) + step;
  end

  assign acc_next = (sum < 0) ? '0 : (sum > $signed({4'd0, ACC_MAX})) ? ACC_MAX : sum[19:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= ACC_RESET;
      pb  <= 1'b0;
    end else if (update) begin
      acc <= acc_next;
      pb  <= !early;
    end
  end

  // thermometer of alpha cells, clamped at 24
  always_comb begin
    for (int i = 0; i < 24; i++) prop_en[i] = (i < alpha);
  end

  assign fine     = acc[19:8];
  assign at_clamp = (acc == '0) || (acc == ACC_MAX);

endmodule
