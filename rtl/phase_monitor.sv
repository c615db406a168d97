// Lock detector and residual DTC gain error. Lock is declared after 256
// decisions in a row with e_I zero on every one and between 16 and 48 early
// decisions in each quarter of them. It is lost when e_I reaches 2 cycles, or
// is nonzero on 4 edges in a row. The residual is the sum of b x over 1024
// decisions in TRACK. A DTC gain held at either end of its range for half of
// a window of 1024 decisions flags a calibration fault, which withholds lock
// and the output until a window passes with it off the rail.
module phase_monitor (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,       // PHASE_ACQ or TRACK
  input  logic               track,
  input  logic               presume,      // preset start, taken as locked
  input  logic               valid,
  input  logic               early,
  input  logic signed [5:0]  e_int,
  input  logic signed [10:0] x,
  input  logic               k_at_rail,    // K in use at 0 or 511.999
  output logic               locked,
  output logic               calibration_fault,
  output logic               lost,
  output logic signed [20:0] residual,     // 1/1024
  output logic               residual_done
);

  // Balance is judged a quarter window at a time, because a slew through
  // zero over the whole window also gives half early decisions.
  localparam int EARLY_LOW  = 16;
  localparam int EARLY_HIGH = 48;
  localparam int SLIP_RUN   = 4;
  localparam int RAIL_COUNT = 512;

  logic [7:0]         window;
  logic [6:0]         early_count;
  logic [2:0]         slip_run;
  logic [9:0]         residual_count;
  logic signed [20:0] residual_sum;
  logic [9:0]         rail_window;
  logic [10:0]        rail_count;
  logic [10:0]        rail_next;

  logic               slip;
  logic               big_slip;
  logic [6:0]         early_next;
  logic               balanced;
  logic signed [20:0] residual_next;

  assign slip          = e_int != 6'sd0;
  assign big_slip      = e_int > 6'sd1 || e_int < -6'sd1;
  assign early_next    = early_count + {6'd0, early};
  assign balanced      = early_next >= 7'(EARLY_LOW) && early_next <= 7'(EARLY_HIGH);
  assign residual_next = early ? residual_sum + 21'(x) : residual_sum - 21'(x);
  assign rail_next     = rail_count + {10'd0, k_at_rail};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked            <= 1'b0;
      lost              <= 1'b0;
      window            <= '0;
      early_count       <= '0;
      slip_run          <= '0;
      residual_count    <= '0;
      residual_sum      <= '0;
      residual          <= '0;
      residual_done     <= 1'b0;
      rail_window       <= '0;
      rail_count        <= '0;
      calibration_fault <= 1'b0;
    end else begin
      lost          <= 1'b0;
      residual_done <= 1'b0;

      if (presume) begin
        locked <= 1'b1;
      end else if (!active) begin
        locked       <= 1'b0;
        window       <= '0;
        early_count  <= '0;
        slip_run     <= '0;
      end else if (valid) begin
        // lock window, started again on a slip or an unbalanced quarter
        window      <= window + 8'd1;
        early_count <= early_next;
        if (slip || (window[5:0] == 6'd63 && !balanced)) begin
          window      <= '0;
          early_count <= '0;
        end else if (window[5:0] == 6'd63) begin
          early_count <= '0;
          if (window == 8'd255) locked <= 1'b1;
        end

        // loss of lock
        slip_run <= slip ? ((slip_run == 3'(SLIP_RUN)) ? slip_run : slip_run + 3'd1) : '0;
        if (locked && (big_slip || (slip && slip_run == 3'(SLIP_RUN - 1)))) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
      end

      // residual gain error
      if (!track) begin
        residual_count <= '0;
        residual_sum   <= '0;
      end else if (valid) begin
        residual_count <= residual_count + 10'd1;
        residual_sum   <= residual_next;
        if (residual_count == 10'd1023) begin
          residual      <= residual_next;
          residual_sum  <= '0;
          residual_done <= 1'b1;
        end
      end

      // DTC gain at a rail, judged a whole window at a time
      if (!active) begin
        rail_window <= '0;
        rail_count  <= '0;
      end else if (valid) begin
        rail_window <= rail_window + 10'd1;
        rail_count  <= rail_next;
        if (rail_window == 10'd1023) begin
          calibration_fault <= rail_next >= 11'(RAIL_COUNT);
          rail_count        <= '0;
        end
      end
    end
  end

endmodule
