* osc_core_gain: small-signal excess gain at finger code 15 in bands 0, 4, 8, 12, 15 (vtune 0.9 V)
* At the DC operating point of code 15 a differential AC current drives the tank (coil, 40 fF a node for tank_buf,
* peak_det). G15 is Re(Y) at the resonance (Im(Y) = 0) with the fingers on; G0 is Re(Y) at that frequency with
* every finger off (the tank's own loss: coil, bank, varactor, bias). Excess gain = (G0 - G15)/G0, the ratio of
* the fingers' negative conductance to the loss, at the frequency where the oscillator starts.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
.param fcode=15 bcode=8
vdd vdd 0 {vdd}
vosc vosc 0 1.40
vt vtune 0 0.9
vb0 b0 0 {vdd*(bcode-2*floor(bcode/2))}
vb1 b1 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
vb2 b2 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
vb3 b3 0 {vdd*floor(bcode/8)}
vf0 f0 0 {vdd*(fcode-2*floor(fcode/2))}
vf1 f1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 {vdd*floor(fcode/8)}
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xl tp tn 0 coil
cbp tp 0 40f
cbn tn 0 40f
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpd vosc 0 tp tn vpk vth vbn peak_det
* 0.5 A into tp and out of tn: a differential port current of 0.5 A
ip 0 tp dc 0 ac 0.5
in tn 0 dc 0 ac 0.5
.control
set num_threads=1
let amin = 100
foreach bc 0 4 8 12 15
  alterparam bcode=$bc
  alterparam fcode=15
  reset
  op
  let iq = abs(vosc#branch)*1000
  let vcm = v(tp)+0
  set iqv = $&iq
  set vcmv = $&vcm
  ac lin 2001 1.5e9 6e9
  let y = 0.5/(v(tp)-v(tn))
  let bi = imag(y)
  meas ac fr when bi=0
  let gt = real(y)
  meas ac g15 find gt at=fr
  set frv = $&fr
  set g15v = $&g15
  alterparam fcode=0
  reset
  ac lin 2001 1.5e9 6e9
  let y = 0.5/(v(tp)-v(tn))
  let gl = real(y)
  meas ac g0 find gl at=$frv
  let alpha = 1 - $g15v/g0
  let fg = $frv/1e9
  let g0m = g0*1000
  echo "band $bc: excess_gain = $&alpha, f_start_ghz = $&fg, g_loss_ms = $&g0m, idd_rest_ma = $iqv, vcm_rest_v = $vcmv"
  if alpha < amin
    let amin = alpha
  end
end
echo "excess_gain_min = $&amin"
.endc
.end
