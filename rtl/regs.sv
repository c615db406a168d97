// APB register block on pclk. Settings for the loop are plain registers here,
// and every write to one flips settings_toggle, which the loop synchronises
// before it takes the whole set. Status from ckr arrives as a snapshot with
// its own toggle, so a read of a snapshot register waits until a fresh one
// has been captured.
module regs #(
  parameter int CTRL_RESET  = 32'h7,
  parameter int FCW_RESET   = 22 * 1024,
  parameter int BAND_RESET  = 64,
  parameter int FINE_RESET  = 8192,
  parameter int PROP_RESET  = 52,
  parameter int K_RESET     = 300 * 1024,
  parameter int MU_RESET    = 14,
  parameter int RHO_RESET   = 8,
  parameter int ACQ_RESET   = 32'h1028_01A0,
  parameter int KICK_RESET  = 22687
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,       // bits 31:29 unused
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings
  output logic [5:0]  ctrl,
  output logic [14:0] fcw,
  output logic [6:0]  band,
  output logic [13:0] fine,
  output logic [6:0]  prop,
  output logic [18:0] k,
  output logic [4:0]  mu,
  output logic [11:0] rho,
  output logic [9:0]  kp,
  output logic [7:0]  ki,
  output logic [1:0]  gear,
  output logic [4:0]  reversals,
  output logic [15:0] kick,
  output logic        settings_toggle,

  // status, asynchronous
  input  logic [4:0]  levels,          // calibration fault, fine at clamp, LMS saturated, lor, locked
  input  logic [6:0]  sticky,          // calibration fault, watchdog, gain error, fine clamp, LMS saturated,
                                       // lost lock, lor
  output logic [6:0]  sticky_clear,    // toggles
  input  logic        snapshot_toggle,
  input  logic [119:0] snapshot
);

  localparam logic [7:0] ADDR_CTRL     = 8'h00;
  localparam logic [7:0] ADDR_FCW      = 8'h04;
  localparam logic [7:0] ADDR_BAND     = 8'h08;
  localparam logic [7:0] ADDR_FINE     = 8'h0C;
  localparam logic [7:0] ADDR_PROP     = 8'h10;
  localparam logic [7:0] ADDR_DTC_K    = 8'h14;
  localparam logic [7:0] ADDR_MU       = 8'h18;
  localparam logic [7:0] ADDR_RHO      = 8'h1C;
  localparam logic [7:0] ADDR_ACQ      = 8'h20;
  localparam logic [7:0] ADDR_KICK     = 8'h24;
  localparam logic [7:0] ADDR_STATUS   = 8'h28;
  localparam logic [7:0] ADDR_FLAGS    = 8'h2C;
  localparam logic [7:0] ADDR_KFINE    = 8'h30;
  localparam logic [7:0] ADDR_K_USED   = 8'h34;
  localparam logic [7:0] ADDR_RESIDUAL = 8'h38;
  localparam logic [7:0] ADDR_CODES    = 8'h3C;
  localparam logic [7:0] ADDR_BANDWIDTH = 8'h40;

  localparam int SNAPSHOT_TIMEOUT = 31;
  localparam int LEVEL_WAITS      = 2;

  logic        bus_rst_n;
  logic [4:0]  levels_sync;
  logic [6:0]  sticky_sync;
  logic        snapshot_sync;
  logic        snapshot_seen;
  logic [119:0] status;
  logic        fresh;
  logic [4:0]  wait_count;

  logic        setup;
  logic        access;
  logic        snapshot_read;
  logic        status_read;
  logic        flags_read;
  logic        known;
  logic        timeout;
  logic        write;
  logic        setting_write;

  // status fields
  logic [2:0]         status_state;
  logic [6:0]         status_band;
  logic [13:0]        status_fine;
  logic [6:0]         status_prop;
  logic [18:0]        status_k;
  logic [24:0]        status_kfine;
  logic [20:0]        status_residual;
  logic               status_gear;
  logic [9:0]         status_scale;
  logic [9:0]         status_estimate;
  logic               status_trim;
  logic               status_detour;
  logic               status_calibrated;

  logic [31:0]        residual_word;

  assign status_state    = status[2:0];
  assign status_band     = status[9:3];
  assign status_fine     = status[23:10];
  assign status_prop     = status[30:24];
  assign status_k        = status[49:31];
  assign status_kfine    = status[74:50];
  assign status_residual = status[95:75];
  assign status_gear     = status[96];
  assign status_scale    = status[106:97];
  assign status_estimate = status[116:107];
  assign status_trim     = status[117];
  assign status_detour   = status[118];
  assign status_calibrated = status[119];
  assign residual_word = 32'(signed'(status_residual));

  reset_synchronizer bus_reset (.clk(pclk), .rst_n, .sync_rst_n(bus_rst_n));

  synchronizer #(.WIDTH(13)) status_sync (
    .clk(pclk), .rst_n(bus_rst_n),
    .d({levels, sticky, snapshot_toggle}),
    .q({levels_sync, sticky_sync, snapshot_sync})
  );

  // STATUS waits for a snapshot too but gives up quietly, because it must be
  // readable while the reference is lost and ckr has stopped. STATUS and FLAGS
  // take two wait states so that their synchronisers are fresh even when pclk
  // only runs during an access.
  assign setup         = psel && !penable;
  assign access        = psel && penable;
  assign snapshot_read = !pwrite && (paddr == ADDR_KFINE || paddr == ADDR_K_USED || paddr == ADDR_RESIDUAL ||
                                     paddr == ADDR_CODES || paddr == ADDR_BANDWIDTH);
  assign status_read   = !pwrite && paddr == ADDR_STATUS;
  assign flags_read    = !pwrite && paddr == ADDR_FLAGS;
  assign known         = paddr[1:0] == 2'b00 && paddr <= ADDR_BANDWIDTH;
  assign timeout       = wait_count == 5'(SNAPSHOT_TIMEOUT);
  assign pready        = (snapshot_read || status_read) ? (fresh && wait_count >= 5'(LEVEL_WAITS)) || timeout :
                         flags_read ? wait_count == 5'(LEVEL_WAITS) : 1'b1;
  assign pslverr       = access && pready && (!known || (snapshot_read && !fresh));
  assign write         = access && pready && pwrite && known;
  assign setting_write = write && paddr >= ADDR_FCW && paddr <= ADDR_KICK;

  always_ff @(posedge pclk or negedge bus_rst_n) begin
    if (!bus_rst_n) begin
      ctrl            <= 6'(CTRL_RESET);
      fcw             <= 15'(FCW_RESET);
      band            <= 7'(BAND_RESET);
      fine            <= 14'(FINE_RESET);
      prop            <= 7'(PROP_RESET);
      k               <= 19'(K_RESET);
      mu              <= 5'(MU_RESET);
      rho             <= 12'(RHO_RESET);
      kp              <= ACQ_RESET[9:0];
      ki              <= ACQ_RESET[19:12];
      gear            <= ACQ_RESET[21:20];
      reversals       <= ACQ_RESET[28:24];
      kick            <= 16'(KICK_RESET);
      settings_toggle <= 1'b0;
      sticky_clear    <= '0;
      snapshot_seen   <= 1'b0;
      status          <= '0;
      fresh           <= 1'b0;
      wait_count      <= '0;
    end else begin
      // snapshot capture, its data has been steady for two pclk cycles
      if (snapshot_sync != snapshot_seen) begin
        snapshot_seen <= snapshot_sync;
        status        <= snapshot;
        fresh         <= 1'b1;
      end
      if (setup) begin
        fresh      <= 1'b0;
        wait_count <= '0;
      end else if (access && !pready) begin
        wait_count <= wait_count + 5'd1;
      end

      if (write) begin
        case (paddr)
          ADDR_CTRL:  ctrl <= pwdata[5:0];
          ADDR_FCW:   fcw  <= pwdata[14:0];
          ADDR_BAND:  band <= pwdata[6:0];
          ADDR_FINE:  fine <= pwdata[13:0];
          ADDR_PROP:  prop <= pwdata[6:0];
          ADDR_DTC_K: k    <= pwdata[18:0];
          ADDR_MU:    mu   <= pwdata[4:0];
          ADDR_RHO:   rho  <= pwdata[11:0];
          ADDR_ACQ: begin
            kp        <= pwdata[9:0];
            ki        <= pwdata[19:12];
            gear      <= pwdata[21:20];
            reversals <= pwdata[28:24];
          end
          ADDR_KICK:  kick <= pwdata[15:0];
          // a flag is cleared by its source when the toggle arrives
          ADDR_FLAGS: sticky_clear <= sticky_clear ^ pwdata[6:0];
          default: ;
        endcase
      end
      if (setting_write) settings_toggle <= !settings_toggle;
    end
  end

  // read data
  always_comb begin
    prdata = '0;
    if (access && !pwrite) begin
      case (paddr)
        ADDR_CTRL:     prdata = {26'd0, ctrl};
        ADDR_FCW:      prdata = {17'd0, fcw};
        ADDR_BAND:     prdata = {25'd0, band};
        ADDR_FINE:     prdata = {18'd0, fine};
        ADDR_PROP:     prdata = {25'd0, prop};
        ADDR_DTC_K:    prdata = {13'd0, k};
        ADDR_MU:       prdata = {27'd0, mu};
        ADDR_RHO:      prdata = {20'd0, rho};
        ADDR_ACQ:      prdata = {3'd0, reversals, 2'd0, gear, ki, 2'd0, kp};
        ADDR_KICK:     prdata = {16'd0, kick};
        ADDR_STATUS:   prdata = {23'd0, levels_sync, status_gear, status_state};
        ADDR_FLAGS:    prdata = {25'd0, sticky_sync};
        ADDR_KFINE:    prdata = {7'd0, status_kfine};
        ADDR_K_USED:   prdata = {13'd0, status_k};
        ADDR_RESIDUAL: prdata = residual_word;
        ADDR_CODES:    prdata = {2'd0, status_fine, 1'b0, status_prop, 1'b0, status_band};
        ADDR_BANDWIDTH: prdata = {status_trim, status_calibrated, status_detour, 3'd0, status_estimate, 6'd0, status_scale};
        default: ;
      endcase
    end
  end

endmodule
