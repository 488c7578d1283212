* unit bench: idle (design review of the drawn core, D4)
* The whole analog part (pinclock_analog: the oscillator core's extraction, both regulators, the
* filter, the pump, the comparators, the receivers and the clock path) from vdd = 0: vdd ramps to
* its level in 1 us and stays there to 5 us, with the pins as the logic holds them in idle:
* en_osc = en_clk = 0, hold = 1, band 8, finger 15, each 0/vdd following vdd. The reference runs,
* 0/vdd through 50 ohm, as the logic needs it to take a start.
* Junctions read, their forward bias over the whole run (p side less n side):
*   core, p+ in the well on vosc: the pair's and the finger switches' diffusions (tp, tn, sp0-sp3),
*     the bits' inverters (fb0-fb3, fv0-fv3, bg0-bg3, bv0-bv3), the varactor's (vtune) and its bias
*     diode's (vd)
*   core, n+ in the p-well on vss: tp, tn, sn0-sn3, the bits' inverters (fb, fv, bg, bv 0-3), the band
*     switches' x0-x3 and y0-y3,
*     the follower's va and its drain on vosc; the well on vosc against the substrate
*   ldo_osc's pgood stage, the other p+ in a well on vosc: pgood_osc
*   lpf, p+ in wells on vdd: holdb, ba, vmb, c1top, in, vtune, enb; n+ on vss: holdb, nb, ns, bt,
*     ba, vmb, c1top, in, vtune, enb
*   (the resistors are poly on field oxide and the capacitors MIM: no junction)
* Figures:
*   p_vosc_max_v           largest forward bias of a p+ diffusion in a well on vosc
*   n_core_max_v           largest forward bias of an n+ diffusion of the core, its well on vosc included
*   p_vdd_max_v            largest forward bias of the filter's p+ in its wells on vdd
*   n_lpf_max_v            largest forward bias of the filter's n+
*   forward_bias_max_v     the largest of the four (the junction that gives it is echoed by name)
*   vosc_idle_v, vtune_idle_v, c1_idle_v   the levels over the last 1 us
*   idle_current_ua        mean current from vdd over the last 1 us (100 reference cycles)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/ldo.spice
.include ../../blocks/ref_rx.spice
.include ../../blocks/pfd.spice
.include ../../blocks/lvlshift.spice
.include ../../blocks/cp.spice
.include ../../blocks/lpf.spice
.include ../../blocks/tank_buf.spice
.include ../../blocks/div_cml2.spice
.include ../../blocks/cml2cmos.spice
.include ../../blocks/div_tspc2.spice
.include ../../blocks/clk_driver.spice
.include ../../blocks/peak_det.spice
.include ../../blocks/comparator.spice
.include ../../blocks/pinclock_analog.spice
.param vdd=1.8
Vdd vdd 0 pwl(0 0 1u {vdd})
* ---- the logic's pins in idle ----
Ven_osc en_osc 0 0
Ven_clk en_clk 0 0
Bhold hold 0 V = {v(vdd)}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Bb3 b3 0 V = {v(vdd)}
Bf0 f0 0 V = {v(vdd)}
Bf1 f1 0 V = {v(vdd)}
Bf2 f2 0 V = {v(vdd)}
Bf3 f3 0 V = {v(vdd)}
* ---- reference: 100 MHz, 100 ps edges, 0/vdd through 50 ohm ----
Vsq sq 0 pulse(0 1 0 100p 100p 4.9n 10n)
Brefs refs 0 V = {v(vdd)*v(sq)}
Rref refs ref 50
xdut vdd 0 ref clk_out en_osc en_clk pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold amp_ok vt_lo vt_hi
+ wide_out div8_out ref_dig pinclock_analog
* the ADC's clock input
Cadc clk_out 0 200f
.option method=trap
.control
set num_threads=1
tran 0.2n 5u 0 5n
let vo = v(xdut.vosc)
* p+ in a well on vosc
let p_vosc_max_v = vecmax(v(pgood_osc) - vo)
set p_vosc_at = pgood_osc
foreach node tp tn vtune
  let fwd = vecmax(v(xdut.$node) - vo)
  if fwd > p_vosc_max_v
    let p_vosc_max_v = fwd
    set p_vosc_at = $node
  end
end
foreach node sp0 sp1 sp2 sp3 fb0 fb1 fb2 fb3 fv0 fv1 fv2 fv3 bg0 bg1 bg2 bg3 bv0 bv1 bv2 bv3 vd
  let fwd = vecmax(v(xdut.xosc.$node) - vo)
  if fwd > p_vosc_max_v
    let p_vosc_max_v = fwd
    set p_vosc_at = $node
  end
end
* n+ of the core, and its well
let n_core_max_v = vecmax(-vo)
set n_core_at = vosc
foreach node tp tn
  let fwd = vecmax(-v(xdut.$node))
  if fwd > n_core_max_v
    let n_core_max_v = fwd
    set n_core_at = $node
  end
end
foreach node sn0 sn1 sn2 sn3 fb0 fb1 fb2 fb3 fv0 fv1 fv2 fv3 bg0 bg1 bg2 bg3 bv0 bv1 bv2 bv3 x0 x1 x2 x3 y0 y1 y2 y3 va
  let fwd = vecmax(-v(xdut.xosc.$node))
  if fwd > n_core_max_v
    let n_core_max_v = fwd
    set n_core_at = $node
  end
end
* the filter's p+ in wells on vdd
let p_vdd_max_v = vecmax(v(xdut.vtune) - v(vdd))
let fwd = vecmax(v(xdut.cpout) - v(vdd))
if fwd > p_vdd_max_v
  let p_vdd_max_v = fwd
end
foreach node holdb ba vmb c1top enb
  let fwd = vecmax(v(xdut.xlpf.$node) - v(vdd))
  if fwd > p_vdd_max_v
    let p_vdd_max_v = fwd
  end
end
* the filter's n+
let n_lpf_max_v = vecmax(-v(xdut.vtune))
let fwd = vecmax(-v(xdut.cpout))
if fwd > n_lpf_max_v
  let n_lpf_max_v = fwd
end
foreach node holdb nb ns bt ba vmb c1top enb
  let fwd = vecmax(-v(xdut.xlpf.$node))
  if fwd > n_lpf_max_v
    let n_lpf_max_v = fwd
  end
end
let forward_bias_max_v = p_vosc_max_v
if n_core_max_v > forward_bias_max_v
  let forward_bias_max_v = n_core_max_v
end
if p_vdd_max_v > forward_bias_max_v
  let forward_bias_max_v = p_vdd_max_v
end
if n_lpf_max_v > forward_bias_max_v
  let forward_bias_max_v = n_lpf_max_v
end
meas tran vosc_idle_v avg v(xdut.vosc) from=4u to=5u
meas tran vtune_idle_v avg v(xdut.vtune) from=4u to=5u
meas tran c1_idle_v avg v(xdut.xlpf.c1top) from=4u to=5u
meas tran i_vdd avg i(vdd) from=4u to=5u
let idle_current_ua = -i_vdd*1e6
echo "p+ in a well on vosc, worst at $p_vosc_at; n+ of the core, worst at $n_core_at"
echo "p_vosc_max_v = $&p_vosc_max_v"
echo "n_core_max_v = $&n_core_max_v"
echo "p_vdd_max_v = $&p_vdd_max_v"
echo "n_lpf_max_v = $&n_lpf_max_v"
echo "forward_bias_max_v = $&forward_bias_max_v"
echo "vosc_idle_v = $&vosc_idle_v"
echo "vtune_idle_v = $&vtune_idle_v"
echo "c1_idle_v = $&c1_idle_v"
echo "idle_current_ua = $&idle_current_ua"
.endc
.end
