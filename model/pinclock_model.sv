// pinclock_model: the analog deck (blocks/pinclock_analog.spice) as the loop's equations, pin for
// pin, so that the logic's RTL runs against it unchanged (pinclock: block interfaces, section
// Logic and model; pinclock: architecture, sections Model and Changes after the first cut).
//
// What it computes, one part a block:
//   ldo ×2      pgood and the rail up t_pgood after en rises (and not before t_ref_ready after
//               power-up, the references' own start); en = 0: rail and pgood down at once
//   ref_rx ×2   ref_dig = ref_pin delayed by t_rx_dig, always on; the detector's reference is the
//               pin itself (its receiver's delay is common to the phase error), silent until vclk is up
//   pfd         tristate: a reference edge sets up, a divided edge sets dn, both high reset both
//               t_reset later; hold = 1 holds it in reset; wide is written t_wide after the later
//               edge: 1 when the phase error passes wide_up (divided clock late) or wide_dn (early)
//   cp          i_cp = icp_src dn - icp_snk up + i_leak (up sinks: the oscillator's gain is
//               negative, R5); the source gives nothing above v_pump_hi at its output, the sink
//               below v_pump_lo; i_leak flows at all times. At each reset the pump's output gets
//               the charge by which the transistors' cycle differs from these ideal pulses:
//               dq(e) = qcp(e) - q_ideal(e), qcp measured against the phase error e (the detector
//               and pump's switching, their static offset and their gain the loop sees), past the
//               measured range the end's dq. The loop locks where qcp(e) + T i_leak = 0
//   lpf         x(t + h) = expm(A h) x(t) between events, the exact solution for a constant
//               pump current (pinclock_loop_pkg::system); hold = 1 closes the switches to vmid
//   osc_core    phase in tank cycles: dphi/dt = f(band, fing, veff), veff = vtune - vg through
//               the varactor's gate network; f interpolated in the measured table; runs while
//               vosc is up and fing != 0, its phase starting at 0 when it starts
//   dividers    div8 toggles at every 4 tank cycles, the divided clock rises at every 32
//               (both only while vclk is up)
//   peak_det    margin = vpk - vth: from rest it stays at amp_zero for amp_start(code), then
//               settles to amp(code) with amp_tau; with the oscillator off it settles to amp_zero
//   comparator  amp_ok = margin > 0, vt_lo = vtune < vlo, vt_hi = vtune > vhi, sampled at each
//               rising ref_dig, out t_cmp later
//
// The table (+table=FILE), one key a line, '#' starts a comment; every key is required:
//   corner NAME                     the corner it was measured at
//   icp_src A, icp_snk A            the pump's source and sink currents at vtune's lock point
//   v_pump_lo v_pump_hi (V)         the pump's output where its sink, its source, is down to half
//   i_leak A                        the current into the pump's output with both sides off
//   r1 c1 c2 r3 c3 (ohm, F)         the filter; c2 and c3 are the nodes' whole capacitances
//   rg cc cv (ohm, F)               the varactor's gate network
//   g_c1 g_in g_vt (S)              hold switches to the buffered vmid (0: no switch at that node)
//   vmid vlo vhi (V)                the ladder's levels
//   t_reset t_wide wide_up wide_dn  the detector's reset pulse, wide's delay and thresholds (s)
//   t_rx_dig t_cmp (s)              ref_dig's receiver delay, the comparators' clock-to-out
//   t_ref_ready t_pgood_osc t_pgood_clk (s)   the regulators' start
//   amp_zero amp_tau (V, s)         vpk - vth at zero amplitude; the detector's settling
//   qcp E Q                         the detector and pump's charge (C) into the filter in one
//                                   reference cycle, steady, at phase error E (s, the divided
//                                   clock late); at least 3 rows, E rising
//   amp CODE MARGIN START           vpk - vth (V) at each finger code 1-15, from rest, and the
//                                   time (s) from the start until it leaves amp_zero
//   vgrid V0 V1 ...                 the vtune points of the frequency rows (V, rising)
//   freq BAND CODE F0 F1 ...        frequency (Hz) at each vgrid point; at least one row a band.
//                                   A code between two rows of a band is interpolated linearly in
//                                   the code; outside them the nearest row is used.
`timescale 1ps / 1fs

module pinclock_model (
    input  logic       ref_pin,
    input  logic       en_osc,
    input  logic       en_clk,
    input  logic [3:0] band,
    input  logic [3:0] fing,
    input  logic       hold,
    output logic       pgood_osc,
    output logic       pgood_clk,
    output logic       amp_ok,
    output logic       vt_lo,
    output logic       vt_hi,
    output logic       wide,
    output logic       div8,
    output logic       ref_dig,
    output real        vtune,
    output real        phase_error,
    output real        f_osc
);
  import pinclock_loop_pkg::*;

  localparam real TICK_PS = 25.0;          // the model's tick: 1/50 of div8's half period
  localparam real TICK = TICK_PS * 1e-12;
  localparam int MAXV = 32;
  localparam int MAXQ = 32;
  localparam real T_REF = 10e-9;           // the reference period

  // ---- the corner's measured table ----
  string corner;
  filter_t flt;
  real icp_src, icp_snk, v_pump_lo, v_pump_hi, i_leak, vlo, vhi;
  real t_reset, t_wide, wide_up, wide_dn, t_rx_dig, t_cmp;
  real t_ref_ready, t_pgood_osc, t_pgood_clk, amp_zero, amp_tau;
  real amp_margin[16], amp_start[16];
  int nv;
  real vgrid[MAXV];
  real freq[16][16][MAXV];
  int nq;
  real qcp_e[MAXQ], qcp_q[MAXQ];
  bit has_freq[16][16];
  bit loaded = 0;

  // ---- state ----
  vec_t x;                                 // v1 (c1top), v2 (pump output), v3 (vtune), vg, 1
  real phi;                                // tank cycles since the oscillator started
  real t_last;                             // s: the time x and phi stand at
  int k8, k32;                             // div8 toggles and divided edges since the start
  bit up, dn;                              // the detector's outputs
  real t_up, t_dn, t_both;                 // the edge that set each, and the later of the two
  bit vosc_up, vclk_up, osc_on;
  bit div8_level;
  real margin;                             // vpk - vth
  real t_amp_release;                      // from rest: margin leaves amp_zero at this time
  bit wide_pending;
  bit wide_next;
  real wide_time;
  int gen_osc, gen_clk;                    // counts en's rises, so a late pgood of an old rise is dropped
  mat_t step_tick[5];                      // expm(A TICK) for up/dn = 00, 01, 10, 11 and hold
  int assertion_failures = 0;              // read by the benches
  // A bench may set divider_dead (hierarchically) to stop the dividers, the specification's
  // bring-up case of a dead divided clock; nothing in the model sets it.
  bit divider_dead = 0;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // ---- the table ----
  function automatic void split(string line, ref string toks[$]);
    string tok;
    toks.delete();
    tok = "";
    for (int i = 0; i < line.len(); i++) begin
      byte c;
      c = line.getc(i);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (tok.len() > 0) toks.push_back(tok);
        tok = "";
      end else tok = {tok, string'(c)};
    end
    if (tok.len() > 0) toks.push_back(tok);
  endfunction

  real scalar[string];

  function automatic real need(string key, string file);
    if (!scalar.exists(key)) $fatal(1, "pinclock_model: %s has no '%s'", file, key);
    return scalar[key];
  endfunction

  task automatic load_table();
    string file, line;
    string toks[$];
    int fd, code;
    bit amp_seen[16];
    if (!$value$plusargs("table=%s", file)) $fatal(1, "pinclock_model: no +table=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "pinclock_model: cannot open %s", file);
    nv = 0;
    nq = 0;
    for (int b = 0; b < 16; b++) for (int c = 0; c < 16; c++) has_freq[b][c] = 0;
    for (int c = 0; c < 16; c++) amp_seen[c] = 0;
    while ($fgets(line, fd) > 0) begin
      split(line, toks);
      if (toks.size() == 0) continue;
      if (toks[0] == "corner") corner = toks[1];
      else if (toks[0] == "amp") begin
        if (toks.size() != 4) $fatal(1, "pinclock_model: %s: bad line '%s'", file, line);
        code = toks[1].atoi();
        amp_margin[code] = toks[2].atoreal();
        amp_start[code] = toks[3].atoreal();
        amp_seen[code] = 1;
      end else if (toks[0] == "qcp") begin
        if (toks.size() != 3 || nq >= MAXQ) $fatal(1, "pinclock_model: %s: bad line '%s'", file, line);
        qcp_e[nq] = toks[1].atoreal();
        qcp_q[nq] = toks[2].atoreal();
        if (nq > 0 && qcp_e[nq] <= qcp_e[nq-1]) $fatal(1, "pinclock_model: %s: qcp rows must rise in E", file);
        nq++;
      end else if (toks[0] == "vgrid") begin
        nv = toks.size() - 1;
        if (nv < 2 || nv > MAXV) $fatal(1, "pinclock_model: %s: vgrid has %0d points", file, nv);
        for (int i = 0; i < nv; i++) vgrid[i] = toks[i+1].atoreal();
      end else if (toks[0] == "freq") begin
        int b;
        b = toks[1].atoi();
        code = toks[2].atoi();
        if (nv == 0 || toks.size() != nv + 3 || b < 0 || b > 15 || code < 1 || code > 15)
          $fatal(1, "pinclock_model: %s: bad line '%s' (vgrid first, then %0d values)", file, line, nv);
        for (int i = 0; i < nv; i++) freq[b][code][i] = toks[i+3].atoreal();
        has_freq[b][code] = 1;
      end else begin
        if (toks.size() != 2) $fatal(1, "pinclock_model: %s: bad line '%s'", file, line);
        scalar[toks[0]] = toks[1].atoreal();
      end
    end
    $fclose(fd);
    icp_src = need("icp_src", file);
    icp_snk = need("icp_snk", file);
    v_pump_lo = need("v_pump_lo", file);
    v_pump_hi = need("v_pump_hi", file);
    i_leak = need("i_leak", file);
    flt.r1 = need("r1", file);
    flt.c1 = need("c1", file);
    flt.c2 = need("c2", file);
    flt.r3 = need("r3", file);
    flt.c3 = need("c3", file);
    flt.rg = need("rg", file);
    flt.cc = need("cc", file);
    flt.cv = need("cv", file);
    flt.g_c1 = need("g_c1", file);
    flt.g_in = need("g_in", file);
    flt.g_vt = need("g_vt", file);
    flt.vmid = need("vmid", file);
    vlo = need("vlo", file);
    vhi = need("vhi", file);
    t_reset = need("t_reset", file);
    t_wide = need("t_wide", file);
    wide_up = need("wide_up", file);
    wide_dn = need("wide_dn", file);
    t_rx_dig = need("t_rx_dig", file);
    t_cmp = need("t_cmp", file);
    t_ref_ready = need("t_ref_ready", file);
    t_pgood_osc = need("t_pgood_osc", file);
    t_pgood_clk = need("t_pgood_clk", file);
    amp_zero = need("amp_zero", file);
    amp_tau = need("amp_tau", file);
    for (int c = 1; c < 16; c++) if (!amp_seen[c]) $fatal(1, "pinclock_model: %s has no amp row for code %0d", file, c);
    for (int b = 0; b < 16; b++) begin
      bit any;
      any = 0;
      for (int c = 1; c < 16; c++) any |= has_freq[b][c];
      if (!any) $fatal(1, "pinclock_model: %s has no freq row for band %0d", file, b);
    end
    if (flt.cv >= flt.c3) $fatal(1, "pinclock_model: %s: cv must be part of c3", file);
    if (nq < 3) $fatal(1, "pinclock_model: %s has %0d qcp rows, at least 3 needed", file, nq);
    step_tick[0] = expm(system(flt, i_leak, 0), TICK);
    step_tick[1] = expm(system(flt, icp_src + i_leak, 0), TICK);       // dn alone: the pump sources
    step_tick[2] = expm(system(flt, -icp_snk + i_leak, 0), TICK);      // up alone: the pump sinks
    step_tick[3] = expm(system(flt, icp_src - icp_snk + i_leak, 0), TICK);
    step_tick[4] = expm(system(flt, i_leak, 1), TICK);
    loaded = 1;
  endtask

  // ---- the oscillator's frequency from the table ----
  function automatic real row_at(int b, int c, real v);
    int i;
    i = 0;
    while (i < nv - 2 && v > vgrid[i+1]) i++;    // the segment, extended linearly past either end
    return freq[b][c][i] + (freq[b][c][i+1] - freq[b][c][i]) * (v - vgrid[i]) / (vgrid[i+1] - vgrid[i]);
  endfunction

  function automatic real f_table(int b, int c, real v);
    int lo, hi;
    lo = c;
    hi = c;
    while (lo >= 1 && !has_freq[b][lo]) lo--;
    while (hi <= 15 && !has_freq[b][hi]) hi++;
    if (lo < 1) return row_at(b, hi, v);
    if (hi > 15 || lo == hi) return row_at(b, lo, v);
    return row_at(b, lo, v) + (row_at(b, hi, v) - row_at(b, lo, v)) * (c - lo) / (hi - lo);
  endfunction

  function automatic real veff();
    return x[2] - x[3];
  endfunction

  function automatic real f_now();
    return osc_on ? f_table(int'(band), int'(fing), veff()) : 0.0;
  endfunction

  // ---- the pump's charge in a cycle ----
  // the ideal pulses' charge at phase error e (s): both sides on for t_reset, the later edge's
  // side on for |e| more
  function automatic real q_ideal(real e);
    return icp_src * (t_reset + (e < 0.0 ? -e : 0.0)) - icp_snk * (t_reset + (e > 0.0 ? e : 0.0));
  endfunction

  // the measured charge, linear between rows; past either end the end's charge and the ideal
  // pulses' further charge
  function automatic real q_cycle(real e);
    int i;
    if (e <= qcp_e[0]) return qcp_q[0] + q_ideal(e) - q_ideal(qcp_e[0]);
    if (e >= qcp_e[nq-1]) return qcp_q[nq-1] + q_ideal(e) - q_ideal(qcp_e[nq-1]);
    i = 0;
    while (e > qcp_e[i+1]) i++;
    return qcp_q[i] + (qcp_q[i+1] - qcp_q[i]) * (e - qcp_e[i]) / (qcp_e[i+1] - qcp_e[i]);
  endfunction

  // the phase error in lock: the net charge of a cycle, leak included, is zero (bisection; the
  // charge falls as e grows)
  function automatic real e_lock();
    real lo, hi, mid;
    lo = qcp_e[0] - 2e-9;
    hi = qcp_e[nq-1] + 2e-9;
    for (int k = 0; k < 60; k++) begin
      mid = (lo + hi) / 2.0;
      if (q_cycle(mid) + T_REF * i_leak > 0.0) lo = mid;
      else hi = mid;
    end
    return (lo + hi) / 2.0;
  endfunction

  // the pump's gain as the loop sees it in lock: the charge's slope over e_lock +- 20 ps (A)
  function automatic real icp_loop();
    real e0;
    e0 = e_lock();
    return (q_cycle(e0 - 20e-12) - q_cycle(e0 + 20e-12)) / 40e-12;
  endfunction

  // ---- the loop between events ----
  function automatic real pump_current();
    return (dn && x[1] < v_pump_hi ? icp_src : 0.0) - (up && x[1] > v_pump_lo ? icp_snk : 0.0) + i_leak;
  endfunction

  function automatic void step(real h);
    mat_t m;
    real fa, fb, target;
    if (h <= 0.0) return;
    if (h > TICK * (1 - 1e-9) && h < TICK * (1 + 1e-9))
      m = step_tick[hold ? 4 : (up && x[1] > v_pump_lo ? 2 : 0) + (dn && x[1] < v_pump_hi ? 1 : 0)];
    else m = expm(system(flt, pump_current(), hold), h);
    fa = f_now();
    x = mat_vec(m, x);
    fb = f_now();
    phi += h * (fa + fb) / 2.0;
    target = osc_on ? amp_margin[fing] : amp_zero;
    if (!osc_on || t_last + h >= t_amp_release) margin = target + (margin - target) * $exp(-h / amp_tau);
    t_last += h;
  endfunction

  // the detector
  function automatic void both_set(real t);
    real err;
    t_both = t;
    err = t_dn - t_up;                       // divided edge minus reference edge
    phase_error = err;
    wide_next = (err > 0.0) ? (err > wide_up) : (-err > wide_dn);
    wide_time = t + t_wide;
    wide_pending = 1;
  endfunction

  function automatic void pfd_ref(real t);
    if (hold || !vclk_up || up) return;
    up = 1;
    t_up = t;
    if (dn) both_set(t);
  endfunction

  function automatic void pfd_div(real t);
    if (hold || !vclk_up || dn) return;
    dn = 1;
    t_dn = t;
    if (up) both_set(t);
  endfunction

  // advance everything to time t, handling the events inside in order
  function automatic void advance_to(real t);
    real te, f0, t8, t32;
    int ev;
    while (t_last < t - 1e-18) begin
      te = t;
      ev = 0;
      if (up && dn && t_both + t_reset < te) begin
        te = t_both + t_reset;
        ev = 1;
      end
      if (osc_on && !divider_dead) begin
        f0 = f_now();
        t8 = t_last + (4.0 * (k8 + 1) - phi) / f0;
        t32 = t_last + (32.0 * (k32 + 1) - phi) / f0;
        if (t8 < t_last) t8 = t_last;
        if (t32 < t_last) t32 = t_last;
        if (t8 <= te) begin
          te = t8;
          ev = 2;
        end
        if (t32 < te) begin
          te = t32;
          ev = 3;
        end
      end
      step(te - t_last);
      t_last = te;                           // exactly, whatever the sum of steps
      case (ev)
        1: begin
          // the transistors' cycle against the ideal pulses, into the pump's output node
          if (x[1] > v_pump_lo && x[1] < v_pump_hi)
            x[1] += (q_cycle(phase_error) - q_ideal(phase_error)) / flt.c2;
          up = 0;
          dn = 0;
        end
        2: begin
          k8++;
          if (phi < 4.0 * k8) phi = 4.0 * k8;
          div8_level = ~div8_level;
        end
        3: begin
          k32++;
          if (phi < 32.0 * k32) phi = 32.0 * k32;
          if (vclk_up) pfd_div(te);
        end
        default: ;
      endcase
    end
  endfunction

  // the oscillator starts or stops (vosc, fing); from rest its phase starts at 0
  function automatic void update_osc();
    bit on;
    on = vosc_up && (fing != 0);
    if (on && !osc_on) begin
      phi = 0.0;
      k8 = 0;
      k32 = 0;
      div8_level = 0;
      t_amp_release = t_last + amp_start[fing];
    end
    osc_on = on;
  endfunction

  // outputs after an advance; wide is driven at its own time
  task automatic drive();
    real dt;
    vtune = x[2];
    f_osc = f_now();
    div8 = div8_level && vclk_up && osc_on && !divider_dead;
    if (wide_pending) begin
      wide_pending = 0;
      dt = wide_time - now_s();
      if (dt <= 0.0) wide = wide_next;
      else wide <= #(dt * 1e12) wide_next;
    end
  endtask

  // ---- assertions inside the model ----
  task automatic check();
    for (int i = 0; i < 4; i++)
      assert (x[i] == x[i] && x[i] < 1e3 && x[i] > -1e3)
      else begin
        assertion_failures++;
        $display("model assertion: state %0d is %g at %0.3f ns", i, x[i], now_s() * 1e9);
      end
    assert (phi == phi && margin == margin)
    else begin
      assertion_failures++;
      $display("model assertion: phase or amplitude is NaN at %0.3f ns", now_s() * 1e9);
    end
    assert (!(up && dn) || now_s() - t_both <= t_reset + 2 * TICK)
    else begin
      assertion_failures++;
      $display("model assertion: up and dn both high past the reset pulse at %0.3f ns", now_s() * 1e9);
    end
  endtask

  // ---- processes ----
  initial begin
    load_table();
    for (int i = 0; i < 4; i++) x[i] = 0.0;
    x[4] = 1.0;
    phi = 0.0;
    t_last = 0.0;
    up = 0;
    dn = 0;
    vosc_up = 0;
    vclk_up = 0;
    osc_on = 0;
    margin = amp_zero;
    pgood_osc = 0;
    pgood_clk = 0;
    amp_ok = 0;
    vt_lo = 0;
    vt_hi = 0;
    wide = 0;
    div8 = 0;
    ref_dig = 0;
    phase_error = 0.0;
    gen_osc = 0;
    gen_clk = 0;
    drive();
  end

  // One engine process advances the state and applies every change, so that the advance is
  // written (and compiled) once: a tick every TICK_PS, the inputs, ref_dig, and the regulators'
  // delayed starts (vosc_req, vclk_req, set by their own processes below).
  logic tick = 0;
  bit vosc_req = 0, vclk_req = 0;
  logic ref_last = 0, ref_dig_last = 0, en_osc_last = 0, en_clk_last = 0;
  bit vosc_req_last = 0, vclk_req_last = 0, start_req = 0;
  real start_vt0, start_t_ref;

  always #(TICK_PS) tick = ~tick;

  always @(tick or ref_pin or ref_dig or band or fing or hold or en_osc or en_clk or vosc_req or vclk_req
           or start_req) begin
    if (loaded) begin
      advance_to(now_s());
      if (start_req) begin
        start_req = 0;
        set_locked(start_vt0, start_t_ref);
      end
      // regulators
      if (!en_osc && en_osc_last) begin
        vosc_up = 0;
        pgood_osc = 0;
      end
      if (vosc_req && !vosc_req_last && en_osc) begin
        vosc_up = 1;
        pgood_osc = 1;
      end
      if (!en_clk && en_clk_last) begin
        vclk_up = 0;
        pgood_clk = 0;
        up = 0;
        dn = 0;
      end
      if (vclk_req && !vclk_req_last && en_clk) begin
        vclk_up = 1;
        pgood_clk = 1;
      end
      // hold holds the detector in reset; the oscillator starts or stops with vosc and fing
      if (hold) begin
        up = 0;
        dn = 0;
      end
      update_osc();
      // the detector's reference edge
      if (ref_pin && !ref_last) pfd_ref(now_s());
      // the comparators, clocked by ref_dig
      if (ref_dig && !ref_dig_last) begin
        amp_ok <= #(t_cmp * 1e12) (margin > 0.0);
        vt_lo <= #(t_cmp * 1e12) (x[2] < vlo);
        vt_hi <= #(t_cmp * 1e12) (x[2] > vhi);
      end
      check();
      drive();
      ref_last = ref_pin;
      ref_dig_last = ref_dig;
      en_osc_last = en_osc;
      en_clk_last = en_clk;
      vosc_req_last = vosc_req;
      vclk_req_last = vclk_req;
    end
  end

  // the receiver on vdd, always on
  always @(ref_pin) ref_dig <= #(t_rx_dig * 1e12) ref_pin;

  // regulators: the rail and pgood t_pgood after en rises, and not before t_ref_ready from
  // power-up; a later rise of en restarts the wait
  always @(posedge en_osc) begin
    int g;
    real wait_s;
    gen_osc++;
    g = gen_osc;
    vosc_req = 0;
    wait_s = t_pgood_osc;
    if (now_s() + wait_s < t_ref_ready) wait_s = t_ref_ready - now_s();
    fork
      begin
        #(wait_s * 1e12);
        if (en_osc && gen_osc == g) vosc_req = 1;
      end
    join_none
  end
  always @(negedge en_osc) vosc_req = 0;

  always @(posedge en_clk) begin
    int g;
    real wait_s;
    gen_clk++;
    g = gen_clk;
    vclk_req = 0;
    wait_s = t_pgood_clk;
    if (now_s() + wait_s < t_ref_ready) wait_s = t_ref_ready - now_s();
    fork
      begin
        #(wait_s * 1e12);
        if (en_clk && gen_clk == g) vclk_req = 1;
      end
    join_none
  end
  always @(negedge en_clk) vclk_req = 0;

  // ---- for the benches: the open-loop gain at the present codes and vtune (design review R1) ----
  // Kvco is the local slope of the table's interpolant at the locked veff (over +-1 mV): the
  // small-signal gain that the model's loop runs with.
  function automatic real kvco_here();
    real v;
    v = veff();
    return (f_table(int'(band), int'(fing), v + 1e-3) - f_table(int'(band), int'(fing), v - 1e-3)) / 2e-3;
  endfunction


  function automatic real td_loop();
    return 5e-9 + t_reset;                   // half a reference period, and the reset pulse
  endfunction

  // |G/(1 + G)| at f, at the present codes and vtune
  function automatic real closed_loop_here(real f);
    real kv;
    kv = kvco_here();
    return closed_loop(flt, icp_loop(), kv < 0 ? -kv : kv, td_loop(), f);
  endfunction

  // the closed loop's -3 dB frequency that G(s) gives at the present codes and vtune
  function automatic real closed_loop_3db_here();
    real kv;
    kv = kvco_here();
    return closed_loop_3db(flt, icp_loop(), kv < 0 ? -kv : kv, td_loop());
  endfunction

  // the loop's figures at the present codes and vtune: G(s) = Icp Z(s) Kvco Hgate(s)/(N s) exp(-s td)
  task automatic report_loop();
    real kv, icp, td;
    kv = kvco_here();
    icp = icp_loop();
    td = td_loop();
    if (kv < 0) kv = -kv;                    // the pump's wiring carries the sign (design review R5)
    $display("loop_bw_mhz = %0.4f", crossover(flt, icp, kv, td) / 1e6);
    $display("phase_margin_deg = %0.3f", phase_margin(flt, icp, kv, td));
    $display("closed_loop_3db_mhz = %0.4f", closed_loop_3db(flt, icp, kv, td) / 1e6);
    $display("kvco_mhz_v = %0.3f", -kv / 1e6);
    $display("icp_ua = %0.2f", icp * 1e6);
    $display("e_lock_ps = %0.2f", e_lock() * 1e12);
    $display("vtune_lock_v = %0.4f", x[2]);
    $display("td_ns = %0.4f", td * 1e9);
  endtask

  // a start in lock for the step benches: both rails up, the filter at vt0 everywhere (the gate
  // at its bias), the oscillator running with its divided edge e_lock after the next reference
  // edge, at t_ref_next (s): in lock as the detector sees it; the engine applies it at once
  task automatic start_locked(real vt0, real t_ref_next);
    start_vt0 = vt0;
    start_t_ref = t_ref_next;
    start_req = 1;
  endtask

  function automatic void set_locked(real vt0, real t_ref_next);
    vosc_up = 1;
    vclk_up = 1;
    pgood_osc = 1;
    pgood_clk = 1;
    for (int i = 0; i < 3; i++) x[i] = vt0;
    x[3] = 0.0;
    up = 0;
    dn = 0;
    osc_on = 0;
    update_osc();
    margin = amp_margin[fing];
    // the phase at which the 32nd tank cycle falls e_lock after t_ref_next
    phi = 32.0 - (t_ref_next + e_lock() - now_s()) * f_now();
    if (phi < 0) $fatal(1, "pinclock_model: start_locked needs t_ref_next within a divided period");
    k32 = 0;
    k8 = int'($floor(phi / 4.0));
    div8_level = k8 % 2;
  endfunction

endmodule
