// Reference phase accumulator, integer phase error and DTC code. R_R advances
// by FCW on every falling ckr edge, and its integer part is compared with the
// counter sample. The edge after align, and the second edge after reset, only
// record the offset between the two, so e_I starts at zero and that edge's
// decision is not used. The shift input moves R_R by a fraction of a DCO
// cycle, which moves FREF_D. The 6-bit difference wraps every 64 DCO
// cycles, so we unwrap it by its change from edge to edge into a wider sum
// and hand the filter that sum saturated to 6 bits.
module phase_tracker #(
  parameter int R_R0 = 0,           // initial R_R in 1/1024
  parameter int K0   = 256 * 1024   // DTC gain at reset, 9.10
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               align,
  input  logic signed [9:0]  shift,       // added to R_R on this edge, 1/1024
  input  logic [14:0]        fcw,         // 5.10
  input  logic [5:0]         cnt,
  input  logic [18:0]        k_round,     // 9.10
  output logic signed [5:0]  e_int,
  output logic               valid,
  output logic signed [10:0] x,           // (1 - frac) - 1/2, 1/1024
  output logic [8:0]         code,
  output logic [15:0]        r_r          // 6.10
);

  // DTC code of a phase, round half up and clamp
  function automatic logic [8:0] dtc_code(input logic [18:0] gain, input logic [9:0] frac);
    logic [10:0] remain;
    logic [10:0] rounded;
    remain  = 11'd1024 - {1'b0, frac};
    rounded = 11'((31'(gain) * 31'(remain) + 31'd524288) >> 20);
    return (rounded > 11'd511) ? 9'd511 : rounded[8:0];
  endfunction

  localparam logic [15:0] R_R_RESET  = 16'(R_R0);
  localparam logic [8:0]  CODE_RESET = dtc_code(19'(K0), R_R_RESET[9:0]);

  logic [5:0]         offset;
  logic               started;
  logic               aligned;
  logic [15:0]        r_r_next;
  logic [5:0]         e_wrapped;
  logic [5:0]         e_wrapped_last;
  logic signed [5:0]  e_change;
  logic signed [10:0] e_unwrapped;
  logic signed [11:0] e_sum;
  logic signed [10:0] e_next;

  assign r_r_next = r_r + {1'b0, fcw} + 16'(shift);

  assign valid = aligned && !align;

  // integer error and LMS input of the edge being sampled. A change of more
  // than 31 cycles between two edges cannot be told from one the other way.
  assign e_wrapped = r_r[15:10] - cnt - offset;
  assign e_change  = $signed(e_wrapped - e_wrapped_last);
  assign e_sum     = 12'(e_unwrapped) + 12'(e_change);
  assign e_next    = e_sum > 12'sd1023 ? 11'sd1023 : e_sum < -12'sd1023 ? -11'sd1023 : e_sum[10:0];
  assign e_int     = !valid ? 6'sd0 : e_next > 11'sd31 ? 6'sd31 : e_next < -11'sd32 ? -6'sd32 : e_next[5:0];
  assign x         = 11'sd512 - $signed({1'b0, r_r[9:0]});

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_r            <= R_R_RESET;
      code           <= CODE_RESET;
      offset         <= '0;
      started        <= 1'b0;
      aligned        <= 1'b0;
      e_wrapped_last <= '0;
      e_unwrapped    <= '0;
    end else begin
      // registered so the DTC sees one change a cycle
      r_r     <= r_r_next;
      code    <= dtc_code(k_round, r_r_next[9:0]);
      started <= 1'b1;

      // The first edge after reset samples FREF_D at the code of K's reset
      // value, with the DCO still on the reset codes, so the counter can name
      // another DCO edge than the one the prediction follows from then on.
      // Its offset is not taken.
      if (started && (!aligned || align)) begin
        offset  <= r_r[15:10] - cnt;
        aligned <= 1'b1;
      end

      if (valid) begin
        e_wrapped_last <= e_wrapped;
        e_unwrapped    <= e_next;
      end else begin
        e_wrapped_last <= '0;
        e_unwrapped    <= '0;
      end
    end
  end

endmodule
