// Loop filter for the fine bank. During frequency acquisition the integer
// phase error e_I drives a linear proportional-integral path. In phase
// acquisition the bang-bang decision steps the integral by rho and sets pb,
// while the linear path stays on at a quarter of its bandwidth to catch a
// slipped cycle. In tracking only the bang-bang path is left. The
// proportional bank only adds frequency while pb is high, so a change of its
// code moves the DCO's mean by half the change of the swing; the integral
// takes that back on the same decision.
module loop_filter #(
  parameter int FINE0 = 8192,
  parameter int PROP0 = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [13:0]       load_fine,
  input  logic [1:0]        mode,         // idle, freq, phase, track
  input  logic              update,
  input  logic              early,        // sampler q: DCO edge before FREF_D
  input  logic signed [5:0] e_int,
  input  logic [9:0]        kp,           // fine LSB per DCO cycle of e_I
  input  logic [7:0]        ki,           // 1/8 fine LSB per DCO cycle of e_I
  input  logic [16:0]       rho,          // 1/256 fine LSB
  input  logic [6:0]        prop,         // 1/16 fine LSB a decision, as it acts on this update
  output logic              pb,
  output logic [13:0]       fine,
  output logic [21:0]       acc,          // 14.8
  output logic              at_clamp
);

  localparam logic [1:0] MODE_FREQ  = 2'd1;
  localparam logic [1:0] MODE_PHASE = 2'd2;
  localparam logic [1:0] MODE_TRACK = 2'd3;

  localparam logic [21:0] ACC_MAX  = 22'h3FFFFF;
  localparam logic [13:0] FINE_MAX = 14'h3FFF;

  logic signed [17:0] proportional_full;
  logic signed [19:0] integral_full;
  logic signed [17:0] proportional;
  logic signed [23:0] step;
  logic signed [23:0] sum;
  logic [21:0]        acc_next;
  logic signed [18:0] fine_sum;
  logic [13:0]        fine_next;
  logic [6:0]         prop_last;
  logic signed [11:0] prop_difference;
  logic signed [23:0] prop_change;

  // half the swing of one prop unit is 1/16 fine LSB, 16 in 1/256 fine LSB
  assign prop_difference = $signed({5'd0, prop}) - $signed({5'd0, prop_last});
  assign prop_change     = 24'(prop_difference) <<< 4;

  // linear path in fine LSB and 1/256 fine LSB
  assign proportional_full = $signed({8'd0, kp}) * 18'(e_int);
  assign integral_full     = $signed({12'd0, ki}) * 20'(e_int) * 20'sd32;

  always_comb begin
    proportional = '0;
    step         = '0;
    case (mode)
      MODE_FREQ: begin
        proportional = proportional_full;
        step         = 24'(integral_full);
      end
      MODE_PHASE: begin
        proportional = proportional_full >>> 2;
        step         = 24'(integral_full >>> 4);
      end
      default: ;
    endcase

    // bang-bang integral, and the mean of a new prop code taken back
    if (mode == MODE_PHASE || mode == MODE_TRACK) begin
      if (early) step = step - $signed({7'd0, rho});
      else       step = step + $signed({7'd0, rho});
      step = step - prop_change;
    end

    sum = $signed({2'd0, acc}) + step;
  end

  assign acc_next  = (sum < 0) ? '0 : (sum > $signed({2'd0, ACC_MAX})) ? ACC_MAX : sum[21:0];
  assign fine_sum  = $signed({5'd0, acc_next[21:8]}) + 19'(proportional);
  assign fine_next = (fine_sum < 0) ? '0 : (fine_sum > $signed({5'd0, FINE_MAX})) ? FINE_MAX : fine_sum[13:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc       <= {14'(FINE0), 8'd0};
      fine      <= 14'(FINE0);
      pb        <= 1'b0;
      prop_last <= 7'(PROP0);
    end else if (load) begin
      acc       <= {load_fine, 8'd0};
      fine      <= load_fine;
      prop_last <= prop;
    end else if (update && mode != 2'd0) begin
      acc       <= acc_next;
      fine      <= fine_next;
      prop_last <= prop;
      if (mode != MODE_FREQ) pb <= !early;
    end
  end

  assign at_clamp = (fine == '0) || (fine == FINE_MAX);

endmodule
