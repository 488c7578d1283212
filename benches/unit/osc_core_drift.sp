* osc_core_drift: frequency drift at fixed codes between -40 and 125 C, and the tuning half-ranges at each end
* The codes are this corner's calibrated ones (trimmed finger code from benches/unit/peak_det_trim.sp, band nearest
* 3.2 GHz from benches/unit/osc_core_tune.sp; the corner is recognised by vdd and coil_q). Each point starts from
* rest (100 uA, 50 ps kick into tp) and runs 30 ns; f from 10 periods after 25 ns. Only the temperature changes
* between runs (option temp); process, vdd and coil_q stay the corner's.
* Second review, case 1: calibrated at one end and kept, the loop must move f by the drift plus 16.5 MHz
* (band-search residual 12.5 and hold error 4) from vtune 0.9 V, toward 0.4 V or toward 1.4 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
.param fcode=15 bcode=8 vtn=0.9
vdd vdd 0 {vdd}
vq q 0 {coil_q}
vosc vosc 0 1.40
vt vtune 0 {vtn}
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
ik 0 tp dc 0 pulse(0 100u 0.1n 10p 10p 50p 1)
.control
set num_threads=1
* every vector used across analyses is made before the first one, in the const plot
let trim = 0
let band = 0
let qv = 0
let vv = 0
let fr = vector(10)
let i = 0
op
let qv = v(q)
let vv = v(vdd)
* calibrated codes: tt, ss_hot (coil_q 8.5), ss_cold (1.71 V, 11.5), ff_cold (1.89 V, 11.5); the band is
* tt's (8) at every corner until the tuning bench has run there: replace it with the band nearest 3.2 GHz
let trim = 9
let band = 8
if qv < 9
  let trim = 13
  let band = 8
end
if qv > 11
  if vv < 1.8
    let trim = 7
    let band = 8
  else
    let trim = 7
    let band = 8
  end
end
echo "finger_code = $&trim"
echo "band_code = $&band"
foreach tc -40 125
  foreach vv 0.4 0.85 0.9 0.95 1.4
    alterparam fcode=$&trim
    alterparam bcode=$&band
    alterparam vtn=$vv
    reset
    option temp=$tc
    tran 5p 30n 0 5p
    let vd = v(tp)-v(tn)
    meas tran t1 when vd=0 rise=1 from=25n
    meas tran t2 when vd=0 rise=11 from=25n
    let f = 10/(t2-t1)/1e9
    meas tran amp max vd from=25n
    * a point that did not start (or a failed measure) reads 0 GHz
    if amp < 0.2
      let f = 0
    end
    let fr[i] = f
    echo "temp $tc vtune $vv: f_ghz = $&f"
    let i = i + 1
  end
end
let drift = (fr[7] - fr[2])*1000
let up_c = (fr[0] - fr[2])*1000
let dn_c = (fr[2] - fr[4])*1000
let up_h = (fr[5] - fr[7])*1000
let dn_h = (fr[7] - fr[9])*1000
let k_c = (fr[3] - fr[1])*1000/0.1
let k_h = (fr[8] - fr[6])*1000/0.1
let need = abs(drift) + 16.5
* calibrated cold, run hot: f falls by |drift| when drift < 0, so the loop needs the hot curve's upward half
* (toward 0.4 V); calibrated hot, run cold: the cold curve's downward half (toward 1.4 V); and the reverse if drift > 0
if drift < 0
  let m1 = up_h - need
  let m2 = dn_c - need
else
  let m1 = dn_h - need
  let m2 = up_c - need
end
let margin = m1
if m2 < m1
  let margin = m2
end
echo "drift_mhz = $&drift"
echo "half_up_cold_mhz = $&up_c"
echo "half_down_cold_mhz = $&dn_c"
echo "half_up_hot_mhz = $&up_h"
echo "half_down_hot_mhz = $&dn_h"
echo "kvco_09_cold_mhz_v = $&k_c"
echo "kvco_09_hot_mhz_v = $&k_h"
echo "half_range_needed_mhz = $&need"
echo "half_range_margin_mhz = $&margin"
.endc
.end
