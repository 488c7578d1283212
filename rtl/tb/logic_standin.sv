// logic_standin: a scripted stand-in of the analog deck, pin for pin like pinclock_model
// (pinclock: block interfaces, section Logic and model), for the logic's own cases. It is a test
// stimulus, not the loop model: the loop is not solved; once hold is released, vtune moves toward
// the value that gives 3.2 GHz with a fixed time constant, and the phase error is what the case
// sets, plus 10 ns/V of vtune's distance from its locked value while it settles. Its table is parametric (set by plusargs, or by the bench through its variables):
//   f(band, fing, vtune) = fb(band) * (1 + shift * (15 - fing)) + kvco * (vtune - 0.9 V)
//   1/fb(band)^2 linear in band, from f_lo (band 0) to f_hi (band 15), times scale
// The oscillator starts from rest only at a code >= a_start, keeps running once started at any
// code >= a_start - 2, and amp_ok is 1 while running at a code >= a_amp (a_amp <= a_start), so a
// trim that skips the start from rest finds a code that cannot start. At the code a_chat, amp_ok
// is 1 with probability p_chat at each sample (seeded), from chat_at_us on.
`timescale 1ps/1fs
module logic_standin (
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
  output real        vtune,         // V
  output real        phase_error,   // s
  output real        f_osc          // Hz
);
  // ---- the case's parameters (plusargs; the bench may also set them) ----
  real f_lo = 2.93e9, f_hi = 3.47e9, scale = 1.0;
  real shift = 0.0036;         // per finger code below 15 (68 MHz over 6 codes at 3.13 GHz, tt)
  real kvco = -191e6;          // Hz/V: vtune up = frequency down (191 MHz/V: the architecture, section 8)
  real tau = 0.4e-6;           // s: the stand-in loop's settling time constant
  real phase_ns = 0.0;         // locked phase error
  real slip_ppm = 0.0;         // frequency error once slip_at_us has passed
  real slip_at_us = 1e9;
  real dead_at_us = 1e9;       // div8 stops
  real rail_at_us = 1e9;       // vtune forced to a rail
  int  rail_hi = 1;
  real pgood_us = 0.8;         // en to pgood
  int  pgood_never = 0;
  int  a_start = 8, a_amp = 7;
  int  a_chat = -1;
  real p_chat = 0.5;
  real chat_at_us = 0.0;       // the chatter starts then
  real weaken_at_us = 1e9;     // amplitude falls: a_amp and a_start rise by weaken_codes
  int  weaken_codes = 1;
  int  rx_silent = 0;          // the detector's receiver (on vclk) silent until pgood_clk
  int  seed = 1;
  bit  active = 1'b1;          // 0: the oscillator never starts (the bench runs the model instead)
  localparam real VMID = 0.9, VRAIL_LO = 0.2, VRAIL_HI = 1.6;

  initial begin
    void'($value$plusargs("f_lo=%f", f_lo));
    void'($value$plusargs("f_hi=%f", f_hi));
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("shift=%f", shift));
    void'($value$plusargs("kvco=%f", kvco));
    void'($value$plusargs("phase_ns=%f", phase_ns));
    void'($value$plusargs("slip_ppm=%f", slip_ppm));
    void'($value$plusargs("slip_at_us=%f", slip_at_us));
    void'($value$plusargs("dead_at_us=%f", dead_at_us));
    void'($value$plusargs("rail_at_us=%f", rail_at_us));
    void'($value$plusargs("rail_hi=%d", rail_hi));
    void'($value$plusargs("pgood_us=%f", pgood_us));
    void'($value$plusargs("pgood_never=%d", pgood_never));
    void'($value$plusargs("a_start=%d", a_start));
    void'($value$plusargs("a_amp=%d", a_amp));
    void'($value$plusargs("a_chat=%d", a_chat));
    void'($value$plusargs("p_chat=%f", p_chat));
    void'($value$plusargs("chat_at_us=%f", chat_at_us));
    void'($value$plusargs("weaken_at_us=%f", weaken_at_us));
    void'($value$plusargs("weaken_codes=%d", weaken_codes));
    void'($value$plusargs("rx_silent=%d", rx_silent));
    void'($value$plusargs("seed=%d", seed));
  end

  function automatic real fb(input int b);
    real ilo, ihi;
    ilo = 1.0 / (f_lo * f_lo);
    ihi = 1.0 / (f_hi * f_hi);
    return scale / $sqrt(ilo + (ihi - ilo) * b / 15.0);
  endfunction

  function automatic real f_at(input int b, input int c, input real v);
    return fb(b) * (1.0 + shift * (15 - c)) + kvco * (v - VMID);
  endfunction

  function automatic real us_now();
    return $realtime * 1e-6;   // ps to us
  endfunction

  // ---- regulators ----
  initial begin pgood_osc = 1'b0; pgood_clk = 1'b0; end
  always @(en_osc) begin
    if (!en_osc) pgood_osc = 1'b0;
    else if (!pgood_never) begin
      #(pgood_us * 1e6);
      if (en_osc) pgood_osc = 1'b1;
    end
  end
  always @(en_clk) begin
    if (!en_clk) pgood_clk = 1'b0;
    else if (!pgood_never) begin
      #(pgood_us * 1e6 + 40e3);
      if (en_clk) pgood_clk = 1'b1;
    end
  end

  // ---- oscillator: starts from rest, keeps running, dies ----
  logic running = 1'b0;
  function automatic int a_start_now();
    return a_start + ((us_now() >= weaken_at_us) ? weaken_codes : 0);
  endfunction
  function automatic int a_amp_now();
    return a_amp + ((us_now() >= weaken_at_us) ? weaken_codes : 0);
  endfunction
  always begin : oscillator
    #1000;   // 1 ns steps
    if (!active || !(en_osc && pgood_osc) || fing == 4'd0) running = 1'b0;
    else if (!running && fing >= a_start_now()) running = 1'b1;
    else if (running && fing < a_start_now() - 2) running = 1'b0;
  end

  // ---- the loop stand-in: vtune, frequency, phase ----
  real  v_lock, t_last_ref, pe;
  logic settled = 1'b0;
  initial begin vtune = VMID; t_last_ref = 0.0; pe = 0.0; f_osc = 0.0; phase_error = 0.0; end

  always begin : loop
    #10000;   // every 10 ns
    v_lock = VMID + (3.2e9 - f_at(band, fing, VMID)) / kvco;
    if (hold) begin
      vtune = VMID;
      settled = 1'b0;
    end else if (us_now() >= rail_at_us) begin
      vtune = rail_hi ? VRAIL_HI : VRAIL_LO;
      settled = 1'b0;
    end else if ($realtime - t_last_ref > 15000.0 || (rx_silent && !pgood_clk)) begin
      // no reference at the detector: only divided edges, vtune runs to a rail
      vtune = vtune + ((kvco < 0) ? 0.01 : -0.01);
      settled = 1'b0;
    end else begin
      vtune = v_lock + (vtune - v_lock) * $exp(-10e-9 / tau);
      settled = (vtune - v_lock < 1e-3) && (vtune - v_lock > -1e-3);
      if (settled) vtune = v_lock;   // within 1 mV: locked
    end
    if (vtune > VRAIL_HI) vtune = VRAIL_HI;
    if (vtune < VRAIL_LO) vtune = VRAIL_LO;
    if (!running) f_osc = 0.0;
    else if (!hold && settled && vtune == v_lock)
      f_osc = 3.2e9 * (1.0 + ((us_now() >= slip_at_us) ? slip_ppm * 1e-6 : 0.0));
    else
      f_osc = f_at(band, fing, vtune);
  end

  // ---- divide-by-8 tap ----
  initial div8 = 1'b0;
  always begin : divider
    if (running && f_osc > 1e8 && us_now() < dead_at_us) #(4.0e12 / f_osc) div8 = ~div8;
    else #1000;
  end

  // ---- reference receiver on vdd, comparators and detector, at each reference edge ----
  initial begin ref_dig = 1'b0; amp_ok = 1'b0; vt_lo = 1'b0; vt_hi = 1'b0; wide = 1'b0; end
  always @(ref_pin) ref_dig <= #90 ref_pin;

  int unsigned rng;
  initial rng = seed;
  function automatic bit chance(input real p);
    rng = rng * 1664525 + 1013904223;
    return (rng >> 8) < p * 16777216.0;
  endfunction

  always @(posedge ref_dig) begin : detector
    bit a;
    t_last_ref = $realtime;
    a = running && fing >= a_amp_now();
    if (running && int'(fing) == a_chat && us_now() >= chat_at_us) a = chance(p_chat);
    amp_ok <= #200 a;
    vt_lo  <= #200 vtune < 0.3;
    vt_hi  <= #200 vtune > 1.5;
    // detector: wide rewritten 0.35 ns after the later input edge; kept with a dead divided clock
    if (hold) begin
      pe = 0.0;
      wide <= #350 1'b0;
    end else if (running && us_now() < dead_at_us) begin
      // while settling, the phase error follows vtune's distance from its locked value
      // (10 ns/V: 0.1 V, about 19 MHz off, reads 1 ns)
      if (!settled || vtune != v_lock) pe = phase_ns + 10.0 * (vtune - v_lock);
      else if (us_now() >= slip_at_us) begin
        pe = pe + 10.0 * slip_ppm * 1e-6;
        if (pe > 5.0) pe = pe - 10.0;
      end else pe = phase_ns;
      wide <= #(350 + ((pe > 0) ? pe * 1000 : 0)) ((pe > 1.0) || (pe < -1.0));
    end
    phase_error = pe * 1e-9;
  end
endmodule
