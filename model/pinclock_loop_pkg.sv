// pinclock_loop_pkg: the loop's equations, shared by the real-number model, its open-loop gain and
// the unit test of design review R1 (pinclock: architecture, sections Loop and Model).
//
// Filter (blocks/lpf.spice), nodes c1top (v1), in (v2, the pump's output), vtune (v3), and the
// varactor's gate (vg, its deviation from its DC bias; design review F12):
//   c1 dv1/dt                    = (v2 - v1)/r1                          + g_c1 (vmid - v1)
//   c2 dv2/dt                    = i_cp - (v2 - v1)/r1 - (v2 - v3)/r3    + g_in (vmid - v2)
//   (c3 - cv) dv3/dt + i_var     = (v2 - v3)/r3                          + g_vt (vmid - v3)
//   i_var = cv d(v3 - vg)/dt     = cc dvg/dt + vg/rg
// c3 is vtune's whole capacitance at low frequency, the varactor's cv included; the varactor's
// gate is held by rg and coupled to the tank (ground at the loop's frequencies) through cc, so the
// varactor sees veff = v3 - vg: Hgate(s) = veff/v3 = (1 + s rg cc)/(1 + s rg (cc + cv)).
// The g terms are the hold switches to the buffered vmid (design review F11), 0 while hold = 0.
// The state is x = [v1 v2 v3 vg 1]; the fifth, constant entry carries the constant inputs, so that
// dx/dt = A x and the exact solution over a step h of constant pump current is x(t+h) = expm(A h) x.
`timescale 1ps / 1fs

package pinclock_loop_pkg;

  localparam int N = 32;             // the divider
  localparam int NS = 5;             // states with the constant
  localparam real PI = 3.14159265358979323846;

  typedef real mat_t[NS][NS];
  typedef real vec_t[NS];
  typedef struct {
    real re;
    real im;
  } cplx_t;

  // the filter and the varactor's gate network as built, and the hold switches
  typedef struct {
    real r1, c1, c2, r3, c3;         // ohm, F
    real rg, cc, cv;                 // ohm, F
    real g_c1, g_in, g_vt;           // S, hold switches to vmid
    real vmid;                       // V
  } filter_t;

  // ---- small matrix algebra ----
  function automatic mat_t mat_mul(mat_t a, mat_t b);
    /*verilator no_inline_task*/
    mat_t c;
    for (int i = 0; i < NS; i++)
      for (int j = 0; j < NS; j++) begin
        c[i][j] = 0.0;
        for (int k = 0; k < NS; k++) c[i][j] += a[i][k] * b[k][j];
      end
    return c;
  endfunction

  function automatic vec_t mat_vec(mat_t a, vec_t x);
    /*verilator no_inline_task*/
    vec_t y;
    for (int i = 0; i < NS; i++) begin
      y[i] = 0.0;
      for (int k = 0; k < NS; k++) y[i] += a[i][k] * x[k];
    end
    return y;
  endfunction

  function automatic mat_t mat_eye();
    /*verilator no_inline_task*/
    mat_t e;
    for (int i = 0; i < NS; i++) for (int j = 0; j < NS; j++) e[i][j] = (i == j) ? 1.0 : 0.0;
    return e;
  endfunction

  // expm(A h) by scaling and squaring with a Taylor series of order 12 on ||A h|| <= 0.5
  function automatic mat_t expm(mat_t a, real h);
    /*verilator no_inline_task*/
    mat_t m, term, sum;
    real norm, row;
    int squarings;
    norm = 0.0;
    for (int i = 0; i < NS; i++) begin
      row = 0.0;
      for (int j = 0; j < NS; j++) row += (a[i][j] < 0 ? -a[i][j] : a[i][j]);
      if (row > norm) norm = row;
    end
    norm = norm * h;
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings++;
    end
    for (int i = 0; i < NS; i++) for (int j = 0; j < NS; j++) m[i][j] = a[i][j] * h / (2.0 ** squarings);
    sum = mat_eye();
    term = mat_eye();
    for (int k = 1; k <= 12; k++) begin
      term = mat_mul(term, m);
      for (int i = 0; i < NS; i++) for (int j = 0; j < NS; j++) term[i][j] = term[i][j] / k;
      for (int i = 0; i < NS; i++) for (int j = 0; j < NS; j++) sum[i][j] += term[i][j];
    end
    for (int s = 0; s < squarings; s++) sum = mat_mul(sum, sum);
    return sum;
  endfunction

  // ---- the filter's state equations: dx/dt = A x, for a constant pump current i_cp (A, into
  //      the filter) and hold (1: switches to vmid closed) ----
  function automatic mat_t system(filter_t p, real i_cp, bit hold);
    /*verilator no_inline_task*/
    mat_t a;
    real gc1, gin, gvt, k, ceff, c3o;
    gc1 = hold ? p.g_c1 : 0.0;
    gin = hold ? p.g_in : 0.0;
    gvt = hold ? p.g_vt : 0.0;
    c3o = p.c3 - p.cv;                       // vtune's capacitance other than the varactor's
    k = p.cv / (p.cv + p.cc);                // share of a fast vtune step that the gate follows
    ceff = c3o + p.cv * (1.0 - k);           // vtune's capacitance for fast steps (cv in series with cc)
    for (int i = 0; i < NS; i++) for (int j = 0; j < NS; j++) a[i][j] = 0.0;
    // c1 dv1/dt = (v2 - v1)/r1 + g_c1 (vmid - v1)
    a[0][0] = (-1.0 / p.r1 - gc1) / p.c1;
    a[0][1] = (1.0 / p.r1) / p.c1;
    a[0][4] = gc1 * p.vmid / p.c1;
    // c2 dv2/dt = i_cp - (v2 - v1)/r1 - (v2 - v3)/r3 + g_in (vmid - v2)
    a[1][0] = (1.0 / p.r1) / p.c2;
    a[1][1] = (-1.0 / p.r1 - 1.0 / p.r3 - gin) / p.c2;
    a[1][2] = (1.0 / p.r3) / p.c2;
    a[1][4] = (i_cp + gin * p.vmid) / p.c2;
    // ceff dv3/dt = (v2 - v3)/r3 + g_vt (vmid - v3) - k vg/rg   (the gate's equation eliminated)
    a[2][1] = (1.0 / p.r3) / ceff;
    a[2][2] = (-1.0 / p.r3 - gvt) / ceff;
    a[2][3] = -k / p.rg / ceff;
    a[2][4] = gvt * p.vmid / ceff;
    // dvg/dt = k dv3/dt - vg/(rg (cc + cv))
    for (int j = 0; j < NS; j++) a[3][j] = k * a[2][j];
    a[3][3] += -1.0 / (p.rg * (p.cc + p.cv));
    return a;
  endfunction

  // ---- complex numbers for the open-loop gain ----
  function automatic cplx_t cx(real re, real im);
    /*verilator no_inline_task*/
    cplx_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction
  function automatic cplx_t cadd(cplx_t a, cplx_t b);
    /*verilator no_inline_task*/
    return cx(a.re + b.re, a.im + b.im);
  endfunction
  function automatic cplx_t cmul(cplx_t a, cplx_t b);
    /*verilator no_inline_task*/
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction
  function automatic cplx_t cinv(cplx_t a);
    /*verilator no_inline_task*/
    real d;
    d = a.re * a.re + a.im * a.im;
    return cx(a.re / d, -a.im / d);
  endfunction
  function automatic cplx_t cdiv(cplx_t a, cplx_t b);
    /*verilator no_inline_task*/
    return cmul(a, cinv(b));
  endfunction
  function automatic real cabs(cplx_t a);
    /*verilator no_inline_task*/
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction
  function automatic real cdeg(cplx_t a);
    /*verilator no_inline_task*/
    return $atan2(a.im, a.re) * 180.0 / PI;
  endfunction

  // Z(s) = v3/i_cp, the transimpedance from the pump to vtune, hold open
  function automatic cplx_t transimpedance(filter_t p, real f);
    /*verilator no_inline_task*/
    cplx_t s, y3, yvar, zg, zr1c1, y2, z2, v3_over_v2;
    s = cx(0.0, 2.0 * PI * f);
    zg = cinv(cadd(cmul(s, cx(p.cc, 0)), cx(1.0 / p.rg, 0)));          // gate to ground: cc || rg
    yvar = cinv(cadd(cinv(cmul(s, cx(p.cv, 0))), zg));                 // varactor in series with it
    y3 = cadd(cmul(s, cx(p.c3 - p.cv, 0)), yvar);                      // vtune to ground
    zr1c1 = cadd(cx(p.r1, 0), cinv(cmul(s, cx(p.c1, 0))));
    y2 = cadd(cadd(cmul(s, cx(p.c2, 0)), cinv(zr1c1)), cinv(cadd(cx(p.r3, 0), cinv(y3))));
    z2 = cinv(y2);
    v3_over_v2 = cdiv(cinv(y3), cadd(cx(p.r3, 0), cinv(y3)));
    return cmul(z2, v3_over_v2);
  endfunction

  // Hgate(s) = veff/v3 = (1 + s rg cc)/(1 + s rg (cc + cv))
  function automatic cplx_t gate(filter_t p, real f);
    /*verilator no_inline_task*/
    real w;
    w = 2.0 * PI * f;
    return cdiv(cx(1.0, w * p.rg * p.cc), cx(1.0, w * p.rg * (p.cc + p.cv)));
  endfunction

  // G(s) = Icp Z(s) Kvco Hgate(s) / (N s) exp(-s td): Icp in A, |Kvco| in Hz/V (the pump's wiring
  // carries the sign), td the sampling delay (half a reference period) and the reset pulse
  function automatic cplx_t open_loop(filter_t p, real icp, real kvco, real td, real f);
    /*verilator no_inline_task*/
    cplx_t g, s;
    real w;
    w = 2.0 * PI * f;
    s = cx(0.0, w);
    g = cmul(cmul(transimpedance(p, f), gate(p, f)), cx(icp * kvco / N, 0.0));
    g = cdiv(g, s);
    return cmul(g, cx($cos(w * td), -$sin(w * td)));
  endfunction

  // unity-gain frequency of G, by bisection on a logarithmic scale between 10 kHz and 1 GHz
  function automatic real crossover(filter_t p, real icp, real kvco, real td);
    /*verilator no_inline_task*/
    real lo, hi, mid;
    lo = 1e4;
    hi = 1e9;
    for (int i = 0; i < 80; i++) begin
      mid = $sqrt(lo * hi);
      if (cabs(open_loop(p, icp, kvco, td, mid)) > 1.0) lo = mid;
      else hi = mid;
    end
    return $sqrt(lo * hi);
  endfunction

  function automatic real phase_margin(filter_t p, real icp, real kvco, real td);
    /*verilator no_inline_task*/
    real fc, ph;
    fc = crossover(p, icp, kvco, td);
    ph = cdeg(open_loop(p, icp, kvco, td, fc));
    while (ph > 0.0) ph -= 360.0;            // the loop's phase lies below -90 deg
    return 180.0 + ph;
  endfunction

  // closed loop from the reference's phase to the divided clock's: H = G/(1 + G); its -3 dB
  // frequency: the first frequency, upward from the crossover's tenth, where |H| falls below 1/sqrt(2)
  function automatic real closed_loop(filter_t p, real icp, real kvco, real td, real f);
    /*verilator no_inline_task*/
    cplx_t g;
    g = open_loop(p, icp, kvco, td, f);
    return cabs(cdiv(g, cadd(cx(1.0, 0.0), g)));
  endfunction

  function automatic real closed_loop_3db(filter_t p, real icp, real kvco, real td);
    /*verilator no_inline_task*/
    real f, lo, hi, mid;
    f = crossover(p, icp, kvco, td) / 10.0;
    while (closed_loop(p, icp, kvco, td, f) >= $sqrt(0.5) && f < 1e9) f = f * 1.01;
    lo = f / 1.01;
    hi = f;
    for (int i = 0; i < 60; i++) begin
      mid = $sqrt(lo * hi);
      if (closed_loop(p, icp, kvco, td, mid) >= $sqrt(0.5)) lo = mid;
      else hi = mid;
    end
    return $sqrt(lo * hi);
  endfunction

endpackage
