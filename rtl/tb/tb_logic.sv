// tb_logic: the self-checking logic bench (pinclock: architecture, section Logic; the cases are in
// tests/cases/logic_cases.txt and the logic's notes). pinclock_logic runs against the analog
// deck's stand-in (logic_standin) or, with PINCLOCK_MODEL defined, the real-number model; it is
// driven only through its serial port, as the C bring-up drives it, and watched at its pins.
// One case a run: +case=NAME names it, +scenario= picks the sequence of writes, and the expect_*
// plusargs say what must hold. It prints "case NAME: pass" or one "case NAME: FAIL: why" line for
// each check that failed, then "figures NAME: ..." with what it saw.
`timescale 1ps/1fs
module tb_logic;
  import pinclock_pkg::*;

  // ---- reference, reset, serial master ----
  logic ref_pin = 1'b0, ref_on = 1'b1, rst_n = 1'b1;   // reset asserted by an edge at 1 ns
  logic sclk = 1'b0, csn = 1'b1, sdi = 1'b0;
  always #5000 ref_pin = ref_on ? !ref_pin : 1'b0;

  wire       sdo, en_osc, en_clk, hold, lock;
  wire [3:0] band, fing;
  wire       pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig;
  real       vtune, phase_error, f_osc;

  // the divided tap as the logic sees it: +div8_dead_at_us stops it there (a dead level shifter)
  logic div8_alive = 1'b1;
  wire  div8_in = div8 & div8_alive;

  pinclock_logic dut (
    .clk(ref_dig), .rst_n, .div8(div8_in), .pgood_osc, .pgood_clk, .amp_ok, .vt_lo, .vt_hi, .wide,
    .sclk, .csn, .sdi, .sdo, .en_osc, .en_clk, .band, .fing, .hold, .lock);

  // the analog deck: the stand-in, and with PINCLOCK_MODEL the model too; +model picks which
  // one the logic sees (the other gets the same inputs and stays idle)
  bit use_model = 1'b0;
  wire       s_pgood_osc, s_pgood_clk, s_amp_ok, s_vt_lo, s_vt_hi, s_wide, s_div8, s_ref_dig;
  real       s_vtune, s_phase_error, s_f_osc;
  logic_standin u_sti (
    .ref_pin, .en_osc, .en_clk, .band, .fing, .hold, .pgood_osc(s_pgood_osc), .pgood_clk(s_pgood_clk),
    .amp_ok(s_amp_ok), .vt_lo(s_vt_lo), .vt_hi(s_vt_hi), .wide(s_wide), .div8(s_div8),
    .ref_dig(s_ref_dig), .vtune(s_vtune), .phase_error(s_phase_error), .f_osc(s_f_osc));
`ifdef PINCLOCK_MODEL
  wire       m_pgood_osc, m_pgood_clk, m_amp_ok, m_vt_lo, m_vt_hi, m_wide, m_div8, m_ref_dig;
  real       m_vtune, m_phase_error, m_f_osc;
  pinclock_model u_model (
    .ref_pin, .en_osc, .en_clk, .band, .fing, .hold, .pgood_osc(m_pgood_osc), .pgood_clk(m_pgood_clk),
    .amp_ok(m_amp_ok), .vt_lo(m_vt_lo), .vt_hi(m_vt_hi), .wide(m_wide), .div8(m_div8),
    .ref_dig(m_ref_dig), .vtune(m_vtune), .phase_error(m_phase_error), .f_osc(m_f_osc));
  // the model's own checks that need the logic's flags
  pinclock_checks u_checks (
    .clk(ref_dig), .lock, .hold, .band, .fing, .codes_free(dut.u_regs.manual || !use_model), .vtune,
    .phase_error, .vlo(u_model.vlo), .vhi(u_model.vhi));
  assign {pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig} = use_model ?
         {m_pgood_osc, m_pgood_clk, m_amp_ok, m_vt_lo, m_vt_hi, m_wide, m_div8, m_ref_dig} :
         {s_pgood_osc, s_pgood_clk, s_amp_ok, s_vt_lo, s_vt_hi, s_wide, s_div8, s_ref_dig};
  always_comb begin
    vtune       = use_model ? m_vtune : s_vtune;
    phase_error = use_model ? m_phase_error : s_phase_error;
    f_osc       = use_model ? m_f_osc : s_f_osc;
  end
`else
  assign {pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig} =
         {s_pgood_osc, s_pgood_clk, s_amp_ok, s_vt_lo, s_vt_hi, s_wide, s_div8, s_ref_dig};
  always_comb begin
    vtune       = s_vtune;
    phase_error = s_phase_error;
    f_osc       = s_f_osc;
  end
`endif

  // ---- the case ----
  string case_name = "unnamed", scenario = "cold", stop_at = "lock";
  int    errors = 0;
  int    expect_lock = 1, expect_fing = -1, expect_band = -1, expect_fing_end = -1;
  int    expect_status = 0, status_mask = 8'hFC;   // every flag but lock and lol, unless asked
  int    expect_lol = -1, expect_lock_end = -1, expect_busy_write = -1;
  int    expect_recal = -1;
  real   vtune_window = -1.0;     // with lock: vtune within this of vmid (F3: 0.1 V)
  int    ctrl_extra = 0, calcfg = 0, place = -1, place_mid = -1;
  real   lock_us_max = 20.0, hold_us = 0.0, max_us = 80.0, reset_at_us = 3.0;
  real   refloss_at_us = 5.0, refloss_us = 5.0;
  real   start_at_us = 0.0;       // the start write waits this long after reset (the regulators' references)
  real   div8_dead_at_us = 1e9;
  real   phase_ns = 0.0;          // with the model: the phase offset asked of it, checked while locked
  // with the model, conditions set through its table: +m_power_up=1 keeps its references' start
  // (t_ref_ready) after power-up, which the other cases set to 0; +m_scale (all frequencies, times this, at
  // +m_scale_at_us), +m_amp=all_fail|only_15, +m_chat_code with +m_chat_p (that code's margin
  // takes a random sign at each reference edge, from +m_chat_at_us)
  real   m_scale = 1.0, m_scale_at_us = 1e9, m_chat_p = 0.5, m_chat_at_us = 0.0;
  int    m_chat_code = -1, seed = 1;
  string m_amp = "";

  task automatic fail(input string why);
    errors++;
    $display("case %s: FAIL: %s", case_name, why);
  endtask

  // ---- serial frames: mode 0, 10 MHz ----
  task automatic frame(input bit rd, input logic [6:0] a, input logic [7:0] d, output logic [7:0] q);
    logic [15:0] f;
    f = {rd, a, d};
    q = 8'h00;
    csn = 1'b0;
    #50ns;
    for (int i = 15; i >= 0; i--) begin
      sdi = f[i];
      #50ns sclk = 1'b1;
      if (i < 8) q[i] = sdo;
      #50ns sclk = 1'b0;
    end
    #50ns csn = 1'b1;
    sdi = 1'b0;
    #100ns;
  endtask
  task automatic wr(input logic [6:0] a, input logic [7:0] d);
    logic [7:0] q;
    frame(1'b0, a, d, q);
  endtask
  task automatic rd(input logic [6:0] a, output logic [7:0] q);
    frame(1'b1, a, 8'h00, q);
  endtask

  // ---- watching the pins ----
  realtime t_start = 0, t_lock = -1, t_cal = -1;
  int      lock_falls = 0, fing_down_locked = 0, code_moves_locked = 0, recals = 0;
  logic [3:0] fing_last = 4'd15, band_last = 4'd8;
  always @(posedge lock) if (t_lock < 0) t_lock = $realtime;
  always @(negedge lock) lock_falls++;
  always @(negedge hold) if (t_cal < 0) t_cal = $realtime;
  always @(posedge hold) if (t_cal >= 0) recals++;   // hold back on: a calibration again
  always @(fing) begin
    if (lock && fing < fing_last) fing_down_locked++;
    fing_last = fing;
  end
  always @(band) begin
    if (!hold && (dut.u_regs.manual == 1'b0)) code_moves_locked++;
    band_last = band;
  end
  function automatic real us(input realtime t);
    return t * 1e-6;
  endfunction

  // ---- helpers ----
  task automatic reset_pulse();
    rst_n = 1'b0;
    #100ns;
    rst_n = 1'b1;
    #200ns;
  endtask
  task automatic start(input logic [7:0] ctrl);
    wr(A_CTRL, ctrl | 8'h03);   // start, pll_en
    t_start = $realtime;
    t_lock = -1; t_cal = -1;
  endtask
  // poll STATUS2 every microsecond until busy drops (or, with cal, the calibration is done)
  task automatic wait_not_busy(input real limit_us, output bit ok, input bit cal = 1'b0);
    logic [7:0] s2;
    ok = 1'b0;
    while (us($realtime - t_start) < limit_us) begin
      #1us;
      rd(A_STATUS2, s2);
      if (!s2[S2_BUSY] || (cal && s2[S2_CAL_DONE])) begin ok = 1'b1; break; end
    end
  endtask

  // the stand-in's frequency at vmid; the R2 check (chosen band within half a band step)
  function automatic real f_vmid(input int b, input int c);
`ifdef PINCLOCK_MODEL
    if (use_model) return u_model.f_table(b, c, 0.9);
`endif
    return u_sti.f_at(b, c, 0.9);
  endfunction
  task automatic check_band_r2(input int b, input int c);
    real err, step;
    err = f_vmid(b, c) - 3.2e9;
    if (err > 0) step = (b > 0) ? f_vmid(b, c) - f_vmid(b - 1, c) : 1e12;
    else         step = (b < 15) ? f_vmid(b + 1, c) - f_vmid(b, c) : 1e12;
    if ((err < 0 ? -err : err) > 0.5 * step * (1.0 + 1e-6))
      fail($sformatf("band %0d at code %0d is %0.1f MHz from 3.2 GHz, more than half its step of %0.1f MHz",
                     b, c, err * 1e-6, step * 1e-6));
  endtask
  // the stand-in's table placed so that 3.2 GHz falls at a band centre or between two bands, at
  // the code the trim will set (a_start + 1)
  task automatic place_table();
    int c;
    real f;
`ifdef PINCLOCK_MODEL
    if (use_model) begin
      // the code the trim will set: one above the lowest code whose margin clears
      c = 16;
      for (int k = 15; k >= 1; k--) if (u_model.amp_margin[k] > 0.0) c = k;
      c = (c >= 15) ? 15 : c + 1;
      if (place >= 0) f = u_model.f_table(place, c, 0.9);
      else            f = 0.5 * (u_model.f_table(place_mid, c, 0.9) + u_model.f_table(place_mid + 1, c, 0.9));
      scale_model(3.2e9 / f);
      return;
    end
`endif
    c = u_sti.a_start + 1;
    if (c > 15) c = 15;
    u_sti.scale = 1.0;
    if (place >= 0) f = u_sti.f_at(place, c, 0.9);
    else            f = 0.5 * (u_sti.f_at(place_mid, c, 0.9) + u_sti.f_at(place_mid + 1, c, 0.9));
    u_sti.scale = 3.2e9 / f;
  endtask

`ifdef PINCLOCK_MODEL
  // every frequency of the model's table times s
  task automatic scale_model(input real s);
    for (int b = 0; b < 16; b++)
      for (int c = 1; c < 16; c++)
        if (u_model.has_freq[b][c]) for (int i = 0; i < u_model.nv; i++) u_model.freq[b][c][i] *= s;
  endtask
  initial begin
    void'($value$plusargs("m_scale=%f", m_scale));
    void'($value$plusargs("m_scale_at_us=%f", m_scale_at_us));
    #(m_scale_at_us * 1us + 2ns);   // after the model has read its table
    if (use_model) scale_model(m_scale);
  end
  initial begin
    int unsigned r;
    void'($value$plusargs("m_chat_code=%d", m_chat_code));
    void'($value$plusargs("m_chat_p=%f", m_chat_p));
    void'($value$plusargs("m_chat_at_us=%f", m_chat_at_us));
    void'($value$plusargs("seed=%d", seed));
    r = seed;
    #2ns;
    if (use_model && m_chat_code >= 1) begin
      real m;
      #(m_chat_at_us * 1us);
      m = (u_model.amp_margin[m_chat_code] < 0) ? -u_model.amp_margin[m_chat_code] : u_model.amp_margin[m_chat_code];
      if (m < 5e-3) m = 5e-3;
      forever @(posedge ref_dig) begin
        r = r * 1664525 + 1013904223;
        u_model.amp_margin[m_chat_code] = ((r >> 8) < m_chat_p * 16777216.0) ? m : -m;
      end
    end
  end
`endif

  // ---- the scenarios ----
  logic [7:0] status, status2, band_r, fing_r, q;
  bit ok;

  task automatic finish_checks();
    rd(A_STATUS, status);
    rd(A_STATUS2, status2);
    rd(A_BAND, band_r);
    rd(A_FING, fing_r);
    if (band_r[3:0] !== band || fing_r[3:0] !== fing) fail("BAND or FING reads other than the pins");
    if ((status & status_mask) != (expect_status & status_mask))
      fail($sformatf("STATUS is 0x%02h, expected 0x%02h under mask 0x%02h", status, expect_status, status_mask));
    if (expect_lock_end >= 0 && lock !== expect_lock_end[0]) fail($sformatf("lock is %b at the end", lock));
    if (expect_lol >= 0 && status[S_LOL] !== expect_lol[0]) fail($sformatf("lol is %b at the end", status[S_LOL]));
    if (expect_busy_write >= 0 && status2[S2_BUSY_WRITE] !== expect_busy_write[0])
      fail($sformatf("busy_write is %b", status2[S2_BUSY_WRITE]));
    if (expect_fing_end >= 0 && fing != expect_fing_end) fail($sformatf("finger code %0d at the end, expected %0d", fing, expect_fing_end));
    if (fing_down_locked != 0) fail("the finger code stepped down while locked");
    if (expect_recal >= 0 && (recals > 0) != expect_recal[0]) fail($sformatf("%0d calibrations after the first", recals));
  endtask

  task automatic cold();
    start(8'(ctrl_extra));
    if (stop_at == "cal") begin
      // the band search's own check: watch hold at the pin, read nothing more
      while (hold === 1'b1 && us($realtime - t_start) < max_us) #100ns;
      if (hold !== 1'b0) fail("the calibration did not end within the time limit");
      if (expect_band >= 0 && band != expect_band) fail($sformatf("band %0d, expected %0d", band, expect_band));
      if (expect_band == -2) check_band_r2(band, fing);
      if (expect_fing >= 0 && fing != expect_fing) fail($sformatf("finger code %0d, expected %0d", fing, expect_fing));
      return;
    end
    wait_not_busy(max_us, ok);
    if (!ok) begin fail("still busy at the time limit"); return; end
    rd(A_STATUS, status);
    if (stop_at != "cal") begin
      if (expect_lock && !status[S_LOCK]) fail("not locked when the sequence ended");
      if (!expect_lock && status[S_LOCK]) fail("locked, where it should not");
      if (expect_lock && t_lock >= 0 && us(t_lock - t_start) > lock_us_max)
        fail($sformatf("lock took %0.2f us, more than %0.1f", us(t_lock - t_start), lock_us_max));
    end
    if (expect_fing >= 0 && fing != expect_fing) fail($sformatf("finger code %0d, expected %0d", fing, expect_fing));
    if (expect_band >= 0 && band != expect_band) fail($sformatf("band %0d, expected %0d", band, expect_band));
    if (expect_band == -2) check_band_r2(band, fing);
    if (vtune_window > 0 && lock && (vtune - 0.9 > vtune_window || 0.9 - vtune > vtune_window))
      fail($sformatf("vtune %0.3f V at lock, more than %0.2f V from vmid", vtune, vtune_window));
    if (hold_us > 0) #(hold_us * 1us);
  endtask

  initial begin
    void'($value$plusargs("case=%s", case_name));
    use_model = $test$plusargs("model");
`ifndef PINCLOCK_MODEL
    if (use_model) fail("+model asked, but the bench was built without the model");
`endif
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("until=%s", stop_at));
    void'($value$plusargs("expect_lock=%d", expect_lock));
    void'($value$plusargs("expect_fing=%d", expect_fing));
    void'($value$plusargs("expect_band=%d", expect_band));
    void'($value$plusargs("expect_fing_end=%d", expect_fing_end));
    void'($value$plusargs("expect_status=%h", expect_status));
    void'($value$plusargs("status_mask=%h", status_mask));
    void'($value$plusargs("expect_lol=%d", expect_lol));
    void'($value$plusargs("expect_lock_end=%d", expect_lock_end));
    void'($value$plusargs("expect_busy_write=%d", expect_busy_write));
    void'($value$plusargs("ctrl=%h", ctrl_extra));
    void'($value$plusargs("expect_recal=%d", expect_recal));
    void'($value$plusargs("vtune_window=%f", vtune_window));
    void'($value$plusargs("calcfg=%h", calcfg));
    void'($value$plusargs("place=%d", place));
    void'($value$plusargs("place_mid=%d", place_mid));
    void'($value$plusargs("lock_us_max=%f", lock_us_max));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("max_us=%f", max_us));
    void'($value$plusargs("reset_at_us=%f", reset_at_us));
    void'($value$plusargs("refloss_at_us=%f", refloss_at_us));
    void'($value$plusargs("refloss_us=%f", refloss_us));
    void'($value$plusargs("start_at_us=%f", start_at_us));
    void'($value$plusargs("div8_dead_at_us=%f", div8_dead_at_us));
    void'($value$plusargs("phase_ns=%f", phase_ns));
    void'($value$plusargs("m_amp=%s", m_amp));
    fork
      begin #(div8_dead_at_us * 1us) div8_alive = 1'b0; end
    join_none
    #1ns;
    u_sti.active = !use_model;
`ifdef PINCLOCK_MODEL
    if (!use_model) u_model.loaded = 1'b0;   // the model idles
    // the regulators' references ready at once (the fast start, design review F15), unless the
    // case runs the power-up itself (+m_power_up=1)
    if (!$test$plusargs("m_power_up=1")) u_model.t_ref_ready = 0.0;
    if (m_amp == "all_fail") for (int k = 1; k < 16; k++) u_model.amp_margin[k] = -0.05;
    else if (m_amp == "only_15") for (int k = 1; k < 15; k++) u_model.amp_margin[k] = -0.05;
`endif
    if (place >= 0 || place_mid >= 0) place_table();
    reset_pulse();
    if (calcfg != 0) wr(A_CALCFG, 8'(calcfg));
    if (start_at_us > 0) #(start_at_us * 1us);
    if (scenario == "cold") cold();
    else if (scenario == "regs") begin
        rd(A_ID, q);      if (q != ID_VALUE) fail($sformatf("ID reads 0x%02h", q));
        rd(A_STATUS2, q); if (q != 8'h00) fail($sformatf("STATUS2 reads 0x%02h in idle", q));
        wr(A_CALCFG, 8'hFF);
        rd(A_CALCFG, q);  if (q != 8'h3F) fail($sformatf("CALCFG reads 0x%02h after 0xff", q));
        wr(A_CALCFG, 8'h00);
        wr(A_CTRL, 8'h1E);  // every control but start: pll_en alone starts nothing
        rd(A_CTRL, q);    if (q != 8'h1E) fail($sformatf("CTRL reads 0x%02h after 0x1e", q));
        rd(A_STATUS2, q); if (q[S2_BUSY]) fail("busy without start");
        wr(A_CTRL, 8'h00);
        rd(A_FING, q);    if (q != 8'd15) fail($sformatf("FING reads %0d in idle", q));
        if (!(hold === 1'b1 && en_osc === 1'b0 && fing === 4'd15)) fail("idle pins are not hold, off, finger 15");
      end
    else if (scenario == "manual") begin
        wr(A_BAND, 8'(expect_band));
        wr(A_FING, 8'(expect_fing));
        start(8'h04);
        wait_not_busy(max_us, ok);
        if (!ok) fail("still busy at the time limit");
        if (band != expect_band || fing != expect_fing) fail($sformatf("manual codes %0d, %0d at the pins", band, fing));
        if (expect_lock && !lock) fail("not locked at manual codes");
      end
    else if (scenario == "busy_write") begin
        // writes during the band search are ignored, and flagged
        start(8'(ctrl_extra));
        #2us;
        wr(A_BAND, 8'h00);
        wr(A_FING, 8'h01);
        wr(A_CALCFG, 8'h3F);
        wr(A_CTRL, 8'h00);   // pll_en = 0: would stop it
        rd(A_STATUS2, q);
        if (!q[S2_BUSY_WRITE]) fail("busy_write not set after writes while busy");
        if (!q[S2_BUSY]) fail("a write while busy stopped the sequence");
        wait_not_busy(max_us, ok);
        if (!ok) fail("still busy at the time limit");
        rd(A_CALCFG, q);  if (q != 8'h00) fail("CALCFG took a write while busy");
        if (expect_fing >= 0 && fing != expect_fing) fail($sformatf("finger code %0d, expected %0d", fing, expect_fing));
        if (expect_band == -2) check_band_r2(band, fing);
        wr(A_STATUS2, 8'h02);   // write 1 to clear
        rd(A_STATUS2, q); if (q[S2_BUSY_WRITE]) fail("busy_write does not clear");
        if (expect_lock && !lock) fail("not locked after the ignored writes");
      end
    else if (scenario == "reset_mid") begin
        start(8'(ctrl_extra));
        #(reset_at_us * 1us);
        rst_n = 1'b0;
        #1ns;
        if (!(en_osc === 1'b0 && en_clk === 1'b0 && fing === 4'd15 && hold === 1'b1 && lock === 1'b0 && sdo === 1'b0))
          fail("reset does not give idle at once: regulators off, finger 15, hold");
        #100ns rst_n = 1'b1;
        #1us;
        if (!(en_osc === 1'b0 && fing === 4'd15 && hold === 1'b1)) fail("not idle after reset");
        rd(A_STATUS2, q); if (q[7:4] != ST_IDLE || q[S2_BUSY]) fail($sformatf("STATUS2 0x%02h after reset", q));
        rd(A_STATUS, q);  if (q != 8'h00) fail($sformatf("STATUS 0x%02h after reset", q));
        cold();           // and the next start runs the whole sequence
      end
    else if (scenario == "refloss") begin
        cold();
        if (!lock) fail("not locked before the reference is lost");
        #(refloss_at_us * 1us);
        ref_on = 1'b0;
        #(refloss_us * 1us);
        ref_on = 1'b1;
        t_start = $realtime;
        #(max_us * 1us);
      end
    else fail({"no scenario ", scenario});
    if (stop_at != "cal") finish_checks();
`ifdef PINCLOCK_MODEL
    if (use_model) begin
    if (u_model.assertion_failures + u_checks.failures != 0)
      fail($sformatf("%0d model assertions failed", u_model.assertion_failures + u_checks.failures));
    $display("model_assertions %s: %0d", case_name, u_model.assertion_failures + u_checks.failures);
    if (phase_ns != 0.0 && lock && (phase_error * 1e9 - phase_ns > 0.1 || phase_error * 1e9 - phase_ns < -0.1))
      fail($sformatf("the model holds %0.3f ns, not the %0.3f ns the case asks for", phase_error * 1e9, phase_ns));
    end
`endif
    $display("figures %s: band=%0d fing=%0d lock=%0d status=0x%02h status2=0x%02h lock_us=%0.3f cal_us=%0.3f vtune=%0.4f lock_falls=%0d recals=%0d",
             case_name, band, fing, lock, status, status2,
             t_lock >= 0 ? us(t_lock - t_start) : -1.0, t_cal >= 0 ? us(t_cal - t_start) : -1.0, vtune, lock_falls, recals);
    if (errors == 0) $display("case %s: pass", case_name);
    $finish;
  end

  // +trace: each step of the sequencer, each code at the pins
  initial if ($test$plusargs("trace")) begin
    forever begin
      @(dut.u_seq.st or band or fing or hold or lock or dut.u_seq.ld_lol);
      #1;
      $display("%10.3f us  step %0d  band %0d  fing %0d  hold %b  lock %b  vtune %0.4f  f %0.4f GHz",
               $realtime * 1e-6, dut.u_seq.st, band, fing, hold, lock, vtune, f_osc * 1e-9);
    end
  end

  // a time limit for the whole run
  initial begin
    real limit;
    limit = 400.0;
    void'($value$plusargs("run_limit_us=%f", limit));
    #(limit * 1us);
    fail("the run's time limit passed");
    $finish;
  end
endmodule
