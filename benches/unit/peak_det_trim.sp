* peak_det_trim: amplitude, vpk - vth and current from vosc against finger code, each code from rest; the trimmed code
* Oscillator at band 8, vtune 0.9 V, on the coil, loaded as in the loop (40 fF a node for tank_buf) and by peak_det.
* Each code starts from its DC operating point with a 100 uA, 50 ps kick into tp and runs 100 ns; vpk - vth is
* sampled 8 times (84-98 ns, 2 ns apart). The trim rule (pinclock: architecture, section Logic) is applied to the
* table: the lowest code that clears in 8 of 8 samples, plus one step (15 stays 15; none clearing: fail_amp).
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
* vbn_osc: ideal 20 uA into one diode-connected unit device
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xl tp tn 0 coil
cbp tp 0 40f
cbn tn 0 40f
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpd vosc 0 tp tn vpk vth vbn peak_det
ik 0 tp dc 0 pulse(0 100u 0.1n 10p 10p 50p 1)
.control
set num_threads=1
set lowest = 16
let code = 15
while code >= 1
  alterparam fcode=$&code
  reset
  tran 5p 100n 0 5p
  let vd = v(tp)-v(tn)
  let dd = v(vpk)-v(vth)
  meas tran amp max vd from=90n
  meas tran idd avg i(vosc) from=90n
  meas tran vpkv avg v(vpk) from=90n
  meas tran vthv avg v(vth) from=90n
  let nclr = 0
  let k = 0
  while k < 8
    let ts = 84n + k*2n
    meas tran ds find dd at=$&ts
    if ds > 0
      let nclr = nclr + 1
    end
    let k = k + 1
  end
  let ddv = vpkv - vthv
  let imv = -idd*1000
  let ampv = amp/2
  echo "code $&code: amp_diff_v = $&amp, amp_pk_v = $&ampv, vpk_minus_vth_v = $&ddv, vpk_v = $&vpkv, vth_v = $&vthv, idd_ma = $&imv, clears = $&nclr"
  if nclr = 8
    set lowest = $&code
  end
  let code = code - 1
end
* 15 cannot step up; none clearing is fail_amp (printed as 16)
let lo = $lowest
if lo > 15
  let trim = 16
else
  if lo = 15
    let trim = 15
  else
    let trim = lo + 1
  end
end
echo "lowest_clearing_code = $&lo"
echo "trim_code = $&trim"
.endc
.end
