// Band search and fine-gain measurement. A binary search over the seven band
// bits counts CKV over 64 reference cycles at the centre fine code, then the
// two bands that bracket the target are measured and the nearer one is kept.
// The lock code is then estimated and refined by one more count, K_fine is
// measured either side of it, and prop is set so that prop/16 x K_fine is the
// kick aim, KICK f_R / (K FCW). A re-aim repeats only that last division, with
// the K FCW of a newly calibrated K.
module band_search #(
  parameter int BAND0 = 64,
  parameter int PROP0 = 52
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        preset_load,
  input  logic        reaim,
  input  logic [6:0]  preset_band,
  input  logic [6:0]  preset_prop,
  input  logic [14:0] fcw,          // 5.10
  input  logic [15:0] kick,         // alpha K_fine K FCW / f_R, 2^-14
  input  logic [12:0] k_fcw,        // K FCW, T_R over the DTC's LSB
  input  logic [5:0]  cnt,
  output logic [6:0]  band,
  output logic [6:0]  prop,
  output logic        fine_load,
  output logic [13:0] fine_code,
  output logic        band_done,
  output logic        gain_done,
  output logic        gain_error,
  output logic [13:0] lock_fine,
  output logic [24:0] kfine         // f_R / 2^27 an LSB
);

  localparam int SETTLE_CYCLES = 16;
  localparam int BAND_CYCLES   = 64;
  localparam int GAIN_CYCLES   = 512;
  localparam logic [13:0] FINE_CENTRE = 14'd8192;
  localparam logic [13:0] FINE_MAX    = 14'd16383;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, CHOOSE, DIVIDE_START, DIVIDE, FINISH} phase_t;

  // stages 0 to 6 try band bits, 7 and 8 measure the bracketing bands, 9
  // refines the lock code, and 10 and 11 measure K_fine either side of it
  localparam logic [3:0] STAGE_LOW    = 4'd7;
  localparam logic [3:0] STAGE_GAIN_C = 4'd9;
  localparam logic [3:0] STAGE_GAIN_L = 4'd10;
  localparam logic [3:0] STAGE_GAIN_H = 4'd11;

  phase_t             phase;
  logic [3:0]         stage;
  logic [9:0]         timer;
  logic [5:0]         cnt_sample;
  logic [5:0]         cnt_prev;
  logic [15:0]        unwrapped;
  logic signed [25:0] split_sum;
  logic [6:0]         result;
  logic [11:0]        count_low;
  logic [11:0]        count_high;
  logic signed [25:0] sum_low;
  logic [47:0]        remainder;
  logic [47:0]        divisor;
  logic               reaiming;
  logic [7:0]         quotient;
  logic [2:0]         bit_index;

  logic [5:0]         delta;
  logic [15:0]        unwrapped_next;
  logic signed [25:0] split_next;
  logic [6:0]         trial;
  logic [6:0]         kept;
  logic signed [17:0] error_low;
  logic signed [17:0] error_high;
  logic [17:0]        distance_low;
  logic [17:0]        distance_high;
  logic               take_high;
  logic signed [17:0] lock_error;
  logic signed [23:0] lock_estimate;
  logic [13:0]        lock_code;
  logic signed [25:0] gain_delta;
  logic [47:0]        shifted;
  logic [9:0]         fcw_fraction;
  logic [13:0]        span;
  logic signed [31:0] refine_error;
  logic signed [31:0] refined;
  logic [13:0]        refined_code;
  logic signed [25:0] kfine_measured;

  // CKV count, unwrapped from the 6-bit counter sample. cnt is registered
  // first, so that the wide sums below get a whole ckr cycle rather than the
  // half cycle that cnt has before the falling edge.
  assign delta          = cnt_sample - cnt_prev;
  assign unwrapped_next = unwrapped + {10'd0, delta};
  assign split_next     = (timer < 10'(GAIN_CYCLES / 2)) ? split_sum - 26'(unwrapped_next)
                                                         : split_sum + 26'(unwrapped_next);

  // keep the trial bit when the band is not above the target
  assign trial = result | (7'd64 >> stage[2:0]);
  assign kept  = ({unwrapped_next[11:0], 4'd0} <= {1'b0, fcw}) ? trial : result;

  // nearer of the two bracketing bands, in 1/1024 count a cycle
  assign error_low     = $signed({2'd0, count_low,  4'd0}) - $signed({3'd0, fcw});
  assign error_high    = $signed({2'd0, count_high, 4'd0}) - $signed({3'd0, fcw});
  assign distance_low  = error_low  < 0 ? 18'(-error_low)  : 18'(error_low);
  assign distance_high = error_high < 0 ? 18'(-error_high) : 18'(error_high);
  assign take_high     = (result != 7'd127) && (distance_high < distance_low);

  // Expected lock code from the kept band's count at a nominal 43.4 kHz a
  // fine LSB (45/8 codes per 1/1024 count a cycle), clamped so that both
  // gain points stay inside the bank.
  assign lock_error    = take_high ? -error_high : -error_low;
  assign lock_estimate = 24'sd8192 + ((24'(lock_error) * 24'sd45) >>> 3);
  assign lock_code     = lock_estimate < 24'sd0 ? 14'd0 :
                         lock_estimate > 24'sd16383 ? FINE_MAX : lock_estimate[13:0];

  // The lock code is refined from the split-window count at the estimate
  // (45/512 codes per 1/65536 count a cycle).
  assign refine_error = $signed({11'd0, fcw, 6'd0}) - 32'(split_next);
  assign refined      = $signed({18'd0, lock_fine}) + ((refine_error * 32'sd45) >>> 9);
  assign refined_code = refined < $signed({18'd0, span}) ? span :
                        refined > $signed({18'd0, FINE_MAX - span}) ? FINE_MAX - span : refined[13:0];

  // A count cannot resolve a frequency within 1/N of a whole number of CKV
  // edges a cycle, so the span either side of the lock code is chosen from
  // frac(FCW) to keep both points at least 0.012 away from one, for K_fine of
  // 33 to 52 kHz and a refined lock code within 0.017 cycle a cycle.
  assign fcw_fraction = fcw[9:0];
  always_comb begin
    if ((fcw_fraction >= 10'd102 && fcw_fraction < 10'd140) || (fcw_fraction > 10'd884 && fcw_fraction <= 10'd922))
      span = 14'd1536;
    else if ((fcw_fraction >= 10'd140 && fcw_fraction < 10'd256) || (fcw_fraction > 10'd768 && fcw_fraction <= 10'd884))
      span = 14'd512;
    else
      span = 14'd1024;
  end

  // K_fine scaled to a span of 2048 codes
  assign gain_delta = split_next - sum_low;
  always_comb begin
    case (span)
      14'd512:  kfine_measured = gain_delta <<< 1;
      14'd1536: kfine_measured = 26'((44'(gain_delta) * 44'sd43691) >>> 16);
      default:  kfine_measured = gain_delta;
    endcase
  end
  assign shifted    = divisor << bit_index;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      stage      <= '0;
      timer      <= '0;
      cnt_sample <= '0;
      cnt_prev   <= '0;
      unwrapped  <= '0;
      split_sum  <= '0;
      result     <= '0;
      count_low  <= '0;
      count_high <= '0;
      sum_low    <= '0;
      remainder  <= '0;
      divisor    <= '0;
      quotient   <= '0;
      bit_index  <= '0;
      reaiming   <= 1'b0;
      band       <= 7'(BAND0);
      prop       <= 7'(PROP0);
      fine_load  <= 1'b0;
      fine_code  <= FINE_CENTRE;
      band_done  <= 1'b0;
      gain_done  <= 1'b0;
      gain_error <= 1'b0;
      lock_fine  <= FINE_CENTRE;
      kfine      <= '0;
    end else begin
      cnt_sample <= cnt;
      cnt_prev   <= cnt_sample;
      fine_load <= 1'b0;
      band_done <= 1'b0;
      gain_done <= 1'b0;

      if (preset_load) begin
        band <= preset_band;
        prop <= preset_prop;
      end

      if (reaim && !enable && phase == IDLE && kfine != '0) begin
        reaiming <= 1'b1;
        phase    <= DIVIDE_START;
      end else if (!enable && !reaiming) begin
        phase <= IDLE;
      end else if (start) begin
        reaiming   <= 1'b0;
        phase      <= SETTLE;
        stage      <= '0;
        timer      <= '0;
        result     <= '0;
        band       <= 7'd64;
        fine_load  <= 1'b1;
        fine_code  <= FINE_CENTRE;
        gain_error <= 1'b0;
      end else begin
        case (phase)
          SETTLE: begin
            timer <= timer + 10'd1;
            if (timer == 10'(SETTLE_CYCLES - 1)) begin
              phase     <= COUNT;
              timer     <= '0;
              unwrapped <= '0;
              split_sum <= '0;
            end
          end

          COUNT: begin
            timer     <= timer + 10'd1;
            unwrapped <= unwrapped_next;
            split_sum <= split_next;

            // band trials and bracketing bands
            if (stage < STAGE_GAIN_C && timer == 10'(BAND_CYCLES - 1)) begin
              phase <= SETTLE;
              timer <= '0;
              stage <= stage + 4'd1;
              if (stage < STAGE_LOW) begin
                result <= kept;
                band   <= (stage == 4'd6) ? kept : kept | (7'd32 >> stage[2:0]);
              end else if (stage == STAGE_LOW) begin
                count_low  <= unwrapped_next[11:0];
                count_high <= unwrapped_next[11:0];
                band       <= result + 7'd1;
                if (result == 7'd127) phase <= CHOOSE;
              end else begin
                count_high <= unwrapped_next[11:0];
                phase      <= CHOOSE;
              end
            end

            // K_fine points, split-window sums
            if (stage >= STAGE_GAIN_C && timer == 10'(GAIN_CYCLES - 1)) begin
              phase     <= SETTLE;
              timer     <= '0;
              fine_load <= 1'b1;
              if (stage == STAGE_GAIN_C) begin
                lock_fine <= refined_code;
                stage     <= STAGE_GAIN_L;
                fine_code <= refined_code - span;
              end else if (stage == STAGE_GAIN_L) begin
                sum_low   <= split_next;
                stage     <= STAGE_GAIN_H;
                fine_code <= lock_fine + span;
              end else begin
                kfine     <= kfine_measured < 0 ? '0 : kfine_measured[24:0];
                phase     <= DIVIDE_START;
                fine_load <= 1'b0;
              end
            end
          end

          CHOOSE: begin
            band      <= take_high ? result + 7'd1 : result;
            lock_fine <= lock_code;
            band_done <= 1'b1;
            stage     <= STAGE_GAIN_C;
            phase     <= SETTLE;
            timer     <= '0;
            fine_load <= 1'b1;
            fine_code <= lock_code;
          end

          // prop = round(kick 2^17 / (K FCW kfine)), restoring division
          DIVIDE_START: begin
            divisor   <= 48'(k_fcw) * 48'(kfine);
            remainder <= (48'(kick) << 17) + ((48'(k_fcw) * 48'(kfine)) >> 1);
            quotient  <= '0;
            bit_index <= 3'd7;
            if (kfine == '0) phase <= FINISH;
            else             phase <= DIVIDE;
          end

          DIVIDE: begin
            if (remainder >= shifted) begin
              remainder <= remainder - shifted;
              quotient  <= quotient | (8'd1 << bit_index);
            end
            bit_index <= bit_index - 3'd1;
            if (bit_index == 3'd0) phase <= FINISH;
          end

          // clamp prop to 1 to 127, then hand the lock code to the filter,
          // except on a re-aim, where the loop is tracking
          FINISH: begin
            if (quotient[7] || quotient == '0) gain_error <= 1'b1;
            if (kfine != '0) prop <= quotient[7] ? 7'd127 : (quotient == '0) ? 7'd1 : quotient[6:0];
            phase     <= IDLE;
            reaiming  <= 1'b0;
            if (!reaiming) begin
              gain_done <= 1'b1;
              fine_load <= 1'b1;
              fine_code <= lock_fine;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
