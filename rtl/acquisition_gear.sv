// Acquisition gear of the bang-bang path. While the loop acquires phase, and
// after a preset start, the prop code is multiplied by a factor m of 2, 2.5,
// 3 or 4 and rho by m squared, which keeps the loop's damping and divides its
// time constant by m. The gear steps down to the tracking gain once the decisions
// have reversed sign a set number of times, so a preset start that is taken
// as locked still gets it. It is armed again in every state outside
// PHASE_ACQ and TRACK, and the factor only acts while the bang-bang path runs.
// In TRACK, where a preset start acquires its phase, the first long run of
// equal decisions after arming is that phase slew. Its integral steps eight
// times faster, and all but the tracking rho's share of it is taken back on
// the decision that ends the run.
module acquisition_gear #(
  parameter int LONG_RUN = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        arm,
  input  logic        active,       // the bang-bang path runs: PHASE_ACQ after the search, or TRACK
  input  logic        track,
  input  logic        update,       // a decision that steps the bang-bang path
  input  logic        early,
  input  logic [1:0]  setting,      // factor m - 1, 0 turns the gear off
  input  logic [4:0]  reversals,
  input  logic [6:0]  prop_in,
  input  logic [11:0] rho_in,
  output logic        engaged,
  output logic [6:0]  prop,
  output logic [16:0] rho
);

  logic [4:0]  reversal_count;
  logic        last_early;
  logic        first;
  logic [3:0]  halves;          // factor m in halves: 2, 4, 5, 6 or 8
  // prop_halves drops its bit 0 (rounding down), rho_quarters its quarters
  /* verilator lint_off UNUSEDSIGNAL */
  logic [10:0] prop_halves;
  logic [10:0] prop_times_2;
  logic [10:0] prop_times_5_2;
  logic [10:0] prop_times_3;
  logic [10:0] prop_times_4;
  logic [6:0]  square;
  logic [18:0] rho_quarters;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [16:0] geared_rho;

  logic [4:0]  run_length;
  logic [16:0] run_extra;       // integral added above rho_in in this run, 1/256 fine LSB
  logic        slew_control;
  logic        slew_done;
  logic        reversal;
  logic        slewing;
  logic        take_back;
  logic [18:0] run_rho;
  logic [18:0] extra;
  logic [19:0] rho_sum;
  logic [19:0] run_extra_next;

  // The factor drops to the largest one whose prop code fits in 7 bits,
  // because a prop code clipped at 127 under a full rho loses damping. Three
  // times a prop code of 43 to 45 is clipped to 127, at most 6% short, which
  // lowers the damping by as much. Between 3 and 2 the factor drops to 2.5
  // (prop times 5/2, rounded down, and rho times 25/4), so that a prop code
  // of 46 to 51 is still geared by more than 2.
  // In reset the prop code stays the preset one, because a transistor bench
  // measures the free-running DCO at the preset prop with the logic held there.
  assign prop_times_2   = {4'd0, prop_in} << 1;
  assign prop_times_3   = prop_times_2 + {4'd0, prop_in};
  assign prop_times_4   = {4'd0, prop_in} << 2;
  assign prop_times_5_2 = (prop_times_4 + {4'd0, prop_in}) >> 1;

  always_comb begin
    halves = 4'd2;
    if (engaged && active) begin
      if      (setting == 2'd3 && prop_times_4 <= 11'd127)   halves = 4'd8;
      else if (setting >= 2'd2 && prop_times_3 <= 11'd135)   halves = 4'd6;
      else if (setting >= 2'd2 && prop_times_5_2 <= 11'd127) halves = 4'd5;
      else if (setting >= 2'd1 && prop_times_2 <= 11'd127)   halves = 4'd4;
    end
    prop_halves = {4'd0, prop_in} * {7'd0, halves};
    prop = (prop_halves[10:1] > 10'd127) ? 7'd127 : prop_halves[7:1];
  end

  assign square       = {3'd0, halves} * {3'd0, halves};
  assign rho_quarters = {7'd0, rho_in} * {12'd0, square};
  assign geared_rho   = rho_quarters[18:2];

  // A slew ends with the integral still pushing the way the error went, and
  // left in place it carries the error well past the decision point. Only
  // the first slew is taken back, because later long runs come from a
  // frequency error that the preset missed, which the integral must take up
  // at the geared rate. PHASE_ACQ is left out for the same reason, since
  // frequency acquisition hands over with the fine code a few LSB short.
  assign slew_control = engaged && active && track && !slew_done;
  assign reversal     = !first && early != last_early;
  assign slewing      = slew_control && !first && !reversal && run_length >= 5'(LONG_RUN);
  assign take_back    = slew_control && reversal && run_length >= 5'(LONG_RUN);

  assign run_rho = slewing ? {geared_rho[15:0], 3'd0} : {2'd0, geared_rho};
  assign extra   = run_rho - {7'd0, rho_in};
  assign rho_sum = {1'b0, run_rho} + (take_back ? {3'd0, run_extra} : 20'd0);
  assign rho     = (rho_sum > 20'h1FFFF) ? 17'h1FFFF : rho_sum[16:0];

  assign run_extra_next = {3'd0, run_extra} + {1'b0, extra};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      engaged        <= 1'b1;
      reversal_count <= '0;
      last_early     <= 1'b0;
      first          <= 1'b1;
      run_length     <= '0;
      run_extra      <= '0;
      slew_done      <= 1'b0;
    end else if (arm) begin
      engaged        <= 1'b1;
      reversal_count <= '0;
      first          <= 1'b1;
      run_length     <= '0;
      run_extra      <= '0;
      slew_done      <= 1'b0;
    end else if (update && engaged) begin
      last_early <= early;
      first      <= 1'b0;
      if (take_back) slew_done <= 1'b1;

      // run of equal decisions that this one belongs to
      if (first || reversal) begin
        run_length <= 5'd1;
        run_extra  <= (slew_control && !take_back) ? extra[16:0] : '0;
      end else begin
        if (run_length != 5'h1F) run_length <= run_length + 5'd1;
        if (!slew_control)                   run_extra <= '0;
        else if (run_extra_next > 20'h1FFFF) run_extra <= 17'h1FFFF;
        else                                  run_extra <= run_extra_next[16:0];
      end

      if (reversal) begin
        reversal_count <= reversal_count + 5'd1;
        if (reversal_count + 5'd1 >= reversals) engaged <= 1'b0;
      end
      if (setting == 2'd0) engaged <= 1'b0;
    end
  end

endmodule
