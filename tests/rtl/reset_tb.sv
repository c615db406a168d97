// Reset test: sesdtc_logic with its clocks running and pclk stopped
`timescale 1ps / 1ps
module reset_tb;

  logic        rst_n = 1'bx;
  logic        fref = 1'b0;
  logic        ckr = 1'b0;
  logic        q = 1'b0;
  logic [5:0]  cnt = '0;
  logic        ckv8 = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        dco_en;
  logic [6:0]  band;
  logic [13:0] fine;
  logic [6:0]  prop;
  logic        pb;
  logic [8:0]  code;
  logic        out_en;
  logic        lor;
  logic        locked;

  sesdtc_logic dut (.*);

  // FREF 250 MHz, ckr 2 ns after it, ckv8 at 5.5 GHz / 8
  always #2000 fref = !fref;
  initial begin
    #600;
    forever #2000 ckr = !ckr;
  end
  always #727 ckv8 = !ckv8;
  always @(posedge ckr) cnt <= cnt + 6'd22;

  localparam int WIDTH = 32 + 1 + 1 + 1 + 7 + 14 + 7 + 1 + 9 + 1 + 1 + 1;

  logic [WIDTH-1:0] outputs;
  assign outputs = {prdata, pready, pslverr, dco_en, band, fine, prop, pb, code, out_en, lor, locked};

  logic [WIDTH-1:0] unknown = '0;
  int               unknowns;

  // rst_n asserted at 1 ns from power-up, held low over several cycles of
  // every running clock and released; an output bit counts once if it is x
  // or z at the end of reset or at any falling ckr edge of the 10 cycles after
  task automatic sample();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #39000;
    sample();
    $display("outputs at the end of reset: %b", outputs);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge ckr);
      #100 sample();
    end
    $display("outputs 10 cycles later:     %b", outputs);
    unknowns = $countones(unknown);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
