// tb_reset: the reset test, in a 4-state simulator (Icarus). Every output of pinclock_logic must
// be 0 or 1 (never x or z) from the moment reset is asserted, with every input still unknown, and
// at every edge of clk and div8 after it is released, while the inputs move at random (seeded)
// and the serial port starts a sequence; a second reset in the middle of that sequence must give
// the idle outputs at once. Prints "reset_test failures = N" and a line for each failure.
`timescale 1ps/1fs
module tb_reset;
  import pinclock_pkg::*;

  logic clk, rst_n, div8, pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, sclk, csn, sdi;
  wire        sdo, en_osc, en_clk, hold, lock;
  wire [3:0]  band, fing;
  int         failures = 0, checks = 0;
  bit         running = 1'b0;
  int unsigned rng = 32'd12345;

  pinclock_logic dut (.*);

  function automatic bit coin();
    rng = rng * 1664525 + 1013904223;
    return rng[16];
  endfunction

  task automatic check(input string where);
    checks++;
    if ($isunknown({sdo, en_osc, en_clk, band, fing, hold, lock})) begin
      failures++;
      if (failures <= 10)
        $display("reset_test: unknown output %s at %0.3f us: sdo %b en_osc %b en_clk %b band %b fing %b hold %b lock %b",
                 where, $realtime * 1e-6, sdo, en_osc, en_clk, band, fing, hold, lock);
    end
  endtask

  task automatic check_idle(input string where);
    check(where);
    if (!(en_osc === 1'b0 && en_clk === 1'b0 && band === 4'd8 && fing === 4'd15 && hold === 1'b1 &&
          lock === 1'b0 && sdo === 1'b0)) begin
      failures++;
      $display("reset_test: %s: not the idle outputs (regulators off, band 8, finger 15, hold, no lock)", where);
    end
  endtask

  // clocks once running: ref 100 MHz, div8 400 MHz
  always #5000 if (running) clk = !clk;
  always #1250 if (running) div8 = !div8;
  always @(posedge clk or negedge clk or posedge div8) if (running && rst_n === 1'b1) check("at a clock edge");

  // the analog inputs move at random, once a cycle, after reset
  always @(posedge clk) if (running) begin
    pgood_osc <= #300 en_osc & (coin() | coin());
    pgood_clk <= #300 en_clk & (coin() | coin());
    amp_ok    <= #300 coin();
    vt_lo     <= #300 coin() & coin();
    vt_hi     <= #300 coin() & coin();
    wide      <= #700 coin();
  end

  task automatic frame(input logic [15:0] f);
    csn = 1'b0;
    #50ns;
    for (int i = 15; i >= 0; i--) begin
      sdi = f[i];
      #50ns sclk = 1'b1;
      #50ns sclk = 1'b0;
    end
    #50ns csn = 1'b1;
    #100ns;
  endtask

  initial begin
    // power-up: every input unknown, then reset asserted
    #1ns rst_n = 1'b0;
    #20ns check_idle("in reset, every input unknown");
    {clk, div8, pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, sclk, csn, sdi} = 11'b0_0_000000_001;
    running = 1'b1;
    #200ns check_idle("in reset, inputs known");
    rst_n = 1'b1;
    #1us;
    frame({1'b0, A_CTRL, 8'h1B});          // start, pll_en, auto_recal, amp_track
    #20us;
    // a reset in the middle of the sequence, with the inputs unknown again
    {pgood_osc, amp_ok, wide} = 3'bxxx;
    rst_n = 1'b0;
    #1ns check_idle("at once after a reset in the sequence");
    #100ns check_idle("in that reset");
    {pgood_osc, amp_ok, wide} = 3'b000;
    rst_n = 1'b1;
    #1us check_idle("after that reset");
    frame({1'b0, A_CTRL, 8'h03});
    frame({1'b1, A_STATUS, 8'h00});
    #10us;
    if (checks < 1000) begin failures++; $display("reset_test: only %0d checks ran", checks); end
    $display("reset_test checks = %0d", checks);
    $display("reset_test failures = %0d", failures);
    $finish;
  end
endmodule
