// Loss-of-reference detector. A flop on FREF toggles every reference cycle,
// and its output is synchronised by two flops on ckv8. A timer counts ckv8
// cycles since the last change and flags loss of reference after 8 cycles
// before frequency lock and 5 after. The flag clears out_en at once, and the
// gate stays closed until the loop is back in TRACK and locked.
module lor_detector (
  input  logic fref,
  input  logic fref_rst_n,
  input  logic ckv8,
  input  logic rst_n,
  input  logic frequency_locked,   // from ckr, asynchronous
  input  logic track_locked,       // from ckr, asynchronous
  input  logic enable_request,     // CTRL out_en, asynchronous
  input  logic sticky_clear,       // toggle, asynchronous
  output logic lor,
  output logic out_en,
  output logic sticky
);

  localparam logic [3:0] LIMIT_ACQUIRE = 4'd8;
  localparam logic [3:0] LIMIT_LOCKED  = 4'd5;

  logic       toggle;
  logic [1:0] toggle_sync;
  logic [3:0] timer;
  logic       gate_closed;
  logic       locked_previous;
  logic       clear_seen;
  logic       armed;

  logic       frequency_locked_sync;
  logic       track_locked_sync;
  logic       enable_sync;
  logic       clear_sync;
  logic       change;
  logic       expired;
  logic       locked_rise;
  logic       gate_next;

  always_ff @(posedge fref or negedge fref_rst_n) begin
    if (!fref_rst_n) toggle <= 1'b0;
    else             toggle <= !toggle;
  end

  synchronizer #(.WIDTH(4)) control_sync (
    .clk(ckv8), .rst_n,
    .d({frequency_locked, track_locked, enable_request, sticky_clear}),
    .q({frequency_locked_sync, track_locked_sync, enable_sync, clear_sync})
  );

  // The timer is armed by the first toggle after reset, because the toggle
  // flop leaves its own reset two reference edges late and would otherwise
  // look like a loss.
  assign change      = toggle_sync[0] != toggle_sync[1];
  assign expired     = armed && !change && timer >= (frequency_locked_sync ? LIMIT_LOCKED : LIMIT_ACQUIRE);
  assign locked_rise = track_locked_sync && !locked_previous;
  assign gate_next   = expired || (gate_closed && !locked_rise);

  always_ff @(posedge ckv8 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync     <= '0;
      timer           <= '0;
      lor             <= 1'b0;
      gate_closed     <= 1'b0;
      locked_previous <= 1'b0;
      out_en          <= 1'b0;
      sticky          <= 1'b0;
      clear_seen      <= 1'b0;
      armed           <= 1'b0;
    end else begin
      armed           <= armed || change;
      toggle_sync     <= {toggle_sync[0], toggle};
      timer           <= change ? '0 : (timer == 4'hF) ? timer : timer + 4'd1;
      lor             <= expired;
      gate_closed     <= gate_next;
      locked_previous <= track_locked_sync;
      out_en          <= enable_sync && track_locked_sync && !gate_next;
      clear_seen      <= clear_sync;
      sticky          <= expired || (sticky && clear_sync == clear_seen);
    end
  end

endmodule
