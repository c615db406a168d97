// Start-up and recovery sequencer on falling ckr. From RESET it runs the band
// search and gain measurement, then frequency and phase acquisition, and
// tracks with the LMS on once the monitor reports lock. A preset start goes
// from RESET straight to TRACK with the preset codes. Loss of reference holds
// every code until the reference returns, and the phase accumulator is then
// re-aligned to the counter. A fine code that sits at a clamp for half of a
// window, or frequency acquisition that has not handed over within the
// watchdog time, sends the loop back to the band search.
module sequencer #(
  // The longest frequency acquisition in the model is about 200 cycles (half
  // a band step off at ff). A false restart costs a band search of 2,300, so
  // we leave a wide margin.
  parameter int WATCHDOG = 4096
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              hold,          // loss of reference, synchronised
  input  logic              preset,
  input  logic              fcw_changed,
  input  logic              band_done,
  input  logic              gain_done,
  input  logic              valid,
  input  logic              early,
  input  logic signed [5:0] e_int,
  input  logic              fine_at_clamp,
  input  logic              locked,
  input  logic              lost,
  output logic [2:0]        state,
  output logic              align,
  output logic              searching,     // phase search, the filter idles
  output logic signed [9:0] shift,         // R_R step of the phase search, 1/1024
  output logic              preset_load,
  output logic              band_start,
  output logic              clamp_search,
  output logic              watchdog_search
);

  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] BAND      = 3'd1;
  localparam logic [2:0] GAIN      = 3'd2;
  localparam logic [2:0] FREQ_ACQ  = 3'd3;
  localparam logic [2:0] PHASE_ACQ = 3'd4;
  localparam logic [2:0] TRACK     = 3'd5;
  localparam logic [2:0] HOLD      = 3'd6;

  localparam int ZERO_RUN     = 64;
  localparam int CLAMP_WINDOW = 128;
  localparam int CLAMP_COUNT  = 64;
  localparam int TIME_BITS    = $clog2(WATCHDOG);

  logic [6:0]           zero_run;
  logic [6:0]           clamp_window;
  logic [6:0]           clamp_count;
  logic [TIME_BITS-1:0] acquire_time;
  logic                 resume_band;
  logic                 running;
  logic                 to_freq;
  logic [3:0]           search_step;

  assign running = state == FREQ_ACQ || state == PHASE_ACQ || state == TRACK;

  // transitions that act on this edge
  assign preset_load     = !hold && state == RESET && preset;
  assign clamp_search    = !hold && running && fine_at_clamp && clamp_count == 7'(CLAMP_COUNT - 1);
  assign watchdog_search = !hold && state == FREQ_ACQ && acquire_time == TIME_BITS'(WATCHDOG - 1);
  assign band_start      = !hold && ((state == RESET && !preset) || clamp_search || watchdog_search ||
                                     (fcw_changed && state != RESET) ||
                                     (state == HOLD && resume_band));
  assign to_freq         = !hold && !band_start &&
                           ((state == GAIN && gain_done) || (state == TRACK && lost) ||
                            (state == HOLD && !resume_band));

  // Phase search at the start of PHASE_ACQ. The fractional phase left by
  // frequency acquisition can be up to half a DCO period, which the bang-bang
  // path would take several hundred cycles to slew. R_R moves by 1/4, 1/8, ...
  // 1/1024 of a cycle instead, forward when the DCO was early (FREF_D too late)
  // and back when it was late, and the next edge re-aligns e_I.
  assign searching = state == PHASE_ACQ && search_step != 4'd0;
  assign shift     = !searching || hold ? 10'sd0 :
                     early ? $signed(10'd512 >> search_step) : -$signed(10'd512 >> search_step);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      align       <= 1'b0;
      search_step <= '0;
      zero_run     <= '0;
      clamp_window <= '0;
      clamp_count  <= '0;
      acquire_time <= '0;
      resume_band  <= 1'b0;
    end else begin
      align <= to_freq || (searching && !hold && search_step == 4'd9);

      if (hold || state != PHASE_ACQ)      search_step <= (state == FREQ_ACQ) ? 4'd1 : 4'd0;
      else if (searching)                  search_step <= (search_step == 4'd9) ? 4'd0 : search_step + 4'd1;

      // Fine code at a clamp, counted over windows of 128 edges. A wrapping
      // or swinging error takes the code off the clamp now and then, which
      // must not restart the count.
      if (!running || hold || clamp_search || clamp_window == 7'(CLAMP_WINDOW - 1)) begin
        clamp_window <= '0;
        clamp_count  <= '0;
      end else begin
        clamp_window <= clamp_window + 7'd1;
        if (fine_at_clamp) clamp_count <= clamp_count + 7'd1;
      end

      // reference cycles in frequency acquisition
      if (state != FREQ_ACQ || hold) acquire_time <= '0;
      else                           acquire_time <= acquire_time + 1'b1;

      // e_I settled during frequency acquisition
      if (state != FREQ_ACQ || align)  zero_run <= '0;
      else if (valid && e_int != 6'sd0) zero_run <= '0;
      else if (valid)                  zero_run <= zero_run + 7'd1;

      if (hold) begin
        if (state != HOLD) resume_band <= state == RESET || state == BAND || state == GAIN;
        if (fcw_changed)   resume_band <= 1'b1;
        state <= HOLD;
      end else if (band_start) begin
        state <= BAND;
      end else if (to_freq) begin
        state <= FREQ_ACQ;
      end else begin
        case (state)
          RESET:     state <= TRACK;
          BAND:      if (band_done) state <= GAIN;
          FREQ_ACQ:  if (zero_run == 7'(ZERO_RUN - 1) && valid && e_int == 6'sd0) state <= PHASE_ACQ;
          PHASE_ACQ: if (locked) state <= TRACK;
          default: ;
        endcase
      end
    end
  end

endmodule
