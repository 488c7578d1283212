// Unit test of the loop's equations (pinclock_loop_pkg) against cases worked by hand (design review
// R1). Module r1_unit's task run prints each check and returns the number that failed; the model
// bench's cold start (model/cold_tb.sv) runs it first, and r1_unit_tb runs it alone, printing
// failures = N and stopping with an error when any check fails.
//
// Case 1, the open-loop gain at w = 1e7 rad/s (f = 1.59155 MHz), with
//   r1 = 100 ohm, c1 = 1 nF, c2 = 1 nF, r3 = 100 ohm, c3 = 2 nF of which cv = 1 nF, rg = 100 ohm,
//   cc = 1 nF; icp = 1 mA, |Kvco| = 3.2 GHz/V, N = 32 (so icp Kvco / N = 1e5), td = 5 ns.
//   1/(w c) = 100 ohm for every capacitor, so by hand:
//   gate:     Zg = 1/(j0.01 + 0.01) = 50 - j50; the varactor's branch 1/(j w cv) + Zg = 50 - j150,
//             Yvar = 0.002 + j0.006
//   vtune:    Y3 = j w (c3 - cv) + Yvar = 0.002 + j0.016; 1/Y3 = 7.6923 - j61.538
//   r3 arm:   1/(r3 + 1/Y3) = 1/(107.6923 - j61.538) = 0.007 + j0.004
//   r1 arm:   1/(r1 + 1/(j w c1)) = 1/(100 - j100) = 0.005 + j0.005
//   pump:     Y2 = j0.01 + (0.005 + j0.005) + (0.007 + j0.004) = 0.012 + j0.019
//   divider:  v3/v2 = (1/Y3)(0.007 + j0.004) = 0.3 - j0.4
//   Z = (0.3 - j0.4)/Y2 = (-0.004 - j0.0105)/0.000505 = -7.92079 - j20.79208 ohm
//   Hgate = (1 + j w rg cc)/(1 + j w rg (cc + cv)) = (1 + j)/(1 + j2) = 0.6 - j0.2
//   Z Hgate = -8.910891 - j10.891089; divided by j w: (-1.0891089 + j0.8910891)e-6; times 1e5:
//   -0.10891089 + j0.08910891 (td = 0); times exp(-j0.05) = 0.99875 - j0.049979:
//   G = -0.104321 + j0.094441.
// Case 2, charge: the pump's 1 mA for 1 ns into the same filter at rest, then 20 us with the pump
//   off: every node settles at Q/(c1 + c2 + c3) = 1 pC / 4 nF = 0.25 mV and the gate at 0, whatever
//   the path (the charge that leaves through rg is the varactor's own: at DC cv holds cv v3).
// Case 3, the first instant: 1 mA for 10 ps lands on c2 alone: v2 = 1e-3 * 10e-12 / 1e-9 = 10 uV.
// Case 4, hold: with the switches to vmid = 0.9 V closed (1 mS each) the filter at rest settles at
//   0.9 V everywhere within 100 us (the slowest time constant is about 1 us).
// Case 5, the filter as built at tt (blocks/lpf.spice: r1 2.71 kohm, c1 144.4 pF, c2 6.55 pF,
//   r3 1.30 kohm, c3 1.31 pF, no gate network) with icp 804 uA and |Kvco| 191.35 MHz/V, td 5.15 ns:
//   crossover 1.95 MHz and 59.5 deg, as design/loop_filter.py prints it (a second implementation).
`timescale 1ps / 1fs

module r1_unit;
  import pinclock_loop_pkg::*;
  int fails = 0;

  task automatic near(real got, real want, real tol, string what);
    real err;
    err = got - want;
    if (err < 0) err = -err;
    if (err > tol) begin
      fails++;
      $display("r1_unit: FAIL %s: %g, hand %g (tolerance %g)", what, got, want, tol);
    end else $display("r1_unit: ok   %s: %g, hand %g", what, got, want);
  endtask

  task automatic run(output int failures);
    filter_t p;
    cplx_t g, z, hg;
    mat_t a, m;
    vec_t x;
    real f;
    p.r1 = 100;
    p.c1 = 1e-9;
    p.c2 = 1e-9;
    p.r3 = 100;
    p.c3 = 2e-9;
    p.cv = 1e-9;
    p.rg = 100;
    p.cc = 1e-9;
    p.g_c1 = 1e-3;
    p.g_in = 1e-3;
    p.g_vt = 1e-3;
    p.vmid = 0.9;
    f = 1e7 / (2 * PI);
    // case 1
    z = transimpedance(p, f);
    near(z.re, -7.92079, 1e-4, "case 1: Re Z (ohm)");
    near(z.im, -20.79208, 1e-4, "case 1: Im Z (ohm)");
    hg = gate(p, f);
    near(hg.re, 0.6, 1e-9, "case 1: Re Hgate");
    near(hg.im, -0.2, 1e-9, "case 1: Im Hgate");
    g = open_loop(p, 1e-3, 3.2e9, 0.0, f);
    near(g.re, -0.10891089, 1e-7, "case 1: Re G, td = 0");
    near(g.im, 0.08910891, 1e-7, "case 1: Im G, td = 0");
    g = open_loop(p, 1e-3, 3.2e9, 5e-9, f);
    near(g.re, -0.104321, 2e-6, "case 1: Re G, td = 5 ns");
    near(g.im, 0.094441, 2e-6, "case 1: Im G, td = 5 ns");
    // case 2
    for (int i = 0; i < 4; i++) x[i] = 0.0;
    x[4] = 1.0;
    x = mat_vec(expm(system(p, 1e-3, 0), 1e-9), x);
    x = mat_vec(expm(system(p, 0.0, 0), 20e-6), x);
    near(x[0], 0.25e-3, 1e-9, "case 2: v1 (V)");
    near(x[1], 0.25e-3, 1e-9, "case 2: v2 (V)");
    near(x[2], 0.25e-3, 1e-9, "case 2: v3 (V)");
    near(x[3], 0.0, 1e-9, "case 2: vg (V)");
    // case 3
    for (int i = 0; i < 4; i++) x[i] = 0.0;
    x[4] = 1.0;
    x = mat_vec(expm(system(p, 1e-3, 0), 10e-12), x);
    near(x[1], 10e-6, 0.01 * 10e-6, "case 3: v2 after 10 ps (V)");
    // case 4
    for (int i = 0; i < 4; i++) x[i] = 0.0;
    x[4] = 1.0;
    x = mat_vec(expm(system(p, 0.0, 1), 100e-6), x);
    near(x[0], 0.9, 1e-9, "case 4: v1 held (V)");
    near(x[2], 0.9, 1e-9, "case 4: v3 held (V)");
    // case 5
    p.r1 = 2.71e3;
    p.c1 = 144.4e-12;
    p.c2 = 6.55e-12;
    p.r3 = 1.30e3;
    p.c3 = 1.31e-12;
    p.cv = 1e-21;
    p.cc = 1e-9;
    p.rg = 1.0;
    near(crossover(p, 804e-6, 191.35e6, 5.15e-9) / 1e6, 1.95, 0.01, "case 5: crossover (MHz)");
    near(phase_margin(p, 804e-6, 191.35e6, 5.15e-9), 59.5, 0.15, "case 5: phase margin (deg)");
    failures = fails;
  endtask
endmodule

module r1_unit_tb;
  r1_unit unit ();
  initial begin
    int failures;
    unit.run(failures);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "r1_unit: the loop's equations disagree with the hand-worked cases");
    $finish;
  end
endmodule
