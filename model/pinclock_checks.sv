// pinclock_checks: the model's assertions that need the logic's flags (pinclock: architecture,
// section Model). A bench that runs pinclock_logic against pinclock_model instantiates it beside
// them; it samples at each rising clk (ref_dig) and counts what fails in `failures`.
//   - while lock = 1: vtune inside the window vlo..vhi, and the phase error inside +-1 ns; lock
//     may stay high for GRACE cycles after either leaves (the comparators' sample, the two-flop
//     synchroniser, the lock detector's 4 wide cycles and its output flop), not longer
//   - band changes only in a calibration step (hold = 1 at this sample or the last)
//   - fing changes only in a calibration step, or up by one while locked (the amplitude watch)
//   - codes_free = 1 (a bench's manual-mode writes) lifts the two code checks
`timescale 1ps / 1fs

module pinclock_checks (
    input logic       clk,
    input logic       lock,
    input logic       hold,
    input logic [3:0] band,
    input logic [3:0] fing,
    input logic       codes_free,
    input real        vtune,
    input real        phase_error,
    input real        vlo,
    input real        vhi
);
  localparam int GRACE = 8;
  int failures = 0;
  int out_window = 0, out_phase = 0;          // consecutive locked cycles outside
  logic [3:0] band_last = 0, fing_last = 0;
  logic hold_last = 1;

  task automatic fail(string what);
    failures++;
    $display("model assertion: %s at %0.3f ns", what, $realtime / 1000.0);
  endtask

  always @(posedge clk) begin
    out_window = (lock && (vtune < vlo || vtune > vhi)) ? out_window + 1 : 0;
    out_phase = (lock && (phase_error > 1e-9 || phase_error < -1e-9)) ? out_phase + 1 : 0;
    assert (out_window <= GRACE)
    else fail($sformatf("vtune %0.3f V outside %0.2f-%0.2f V while locked", vtune, vlo, vhi));
    assert (out_phase <= GRACE)
    else fail($sformatf("phase error %0.3f ns outside +-1 ns while locked", phase_error * 1e9));
    if (!codes_free) begin
      assert (band == band_last || hold || hold_last)
      else fail($sformatf("band moved %0d -> %0d outside calibration", band_last, band));
      assert (fing == fing_last || hold || hold_last || (lock && fing == fing_last + 1))
      else fail($sformatf("finger code moved %0d -> %0d outside calibration", fing_last, fing));
    end
    band_last <= band;
    fing_last <= fing;
    hold_last <= hold;
  end
endmodule
