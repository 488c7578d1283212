* osc_core_vdd: the frequency's sensitivity to vdd alone, vosc held
* Band 9, finger code 8 at vtune 0.9 V (the calibrated codes at tt), on the coil with 40 fF a node for tank_buf and
* the real peak_det; vosc ideal 1.40 V. Every bit at 1 follows its vdd, as the logic's outputs do.
* Two equal oscillators in one run, so that both take the same time steps: a on a steady vdd, b on vdd stepped up
* 10 mV at 30 ns (50 ps ramp). The frequency of b less that of a, over 10 mV, in four windows after the step: the
* fast part (2-12 ns after), two middle windows and the settled part (100-140 ns after), which a bias through
* 46 kohm reaches in three time constants.
* The bank's plates on their switch side over the last 35 ns of a and of a third oscillator c (band 6, the
* complement of 9, at finger code 15, the largest swing): a unit out must keep its switch off (gate at 0, both
* sides above it) and a unit in must forward-bias no junction (both sides near 0).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
.param bcode=9 fcode=8 bcodec=6 fcodec=15 dv=0
vosc vosc 0 1.40
vt vtune 0 0.9
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- oscillator a ----
vdda vdda 0 {vdd}
bb0a b0a 0 v = {(bcode-2*floor(bcode/2))*v(vdda)}
bb1a b1a 0 v = {(floor(bcode/2)-2*floor(bcode/4))*v(vdda)}
bb2a b2a 0 v = {(floor(bcode/4)-2*floor(bcode/8))*v(vdda)}
bb3a b3a 0 v = {floor(bcode/8)*v(vdda)}
bf0a f0a 0 v = {(fcode-2*floor(fcode/2))*v(vdda)}
bf1a f1a 0 v = {(floor(fcode/2)-2*floor(fcode/4))*v(vdda)}
bf2a f2a 0 v = {(floor(fcode/4)-2*floor(fcode/8))*v(vdda)}
bf3a f3a 0 v = {floor(fcode/8)*v(vdda)}
xla tpa tna 0 coil
cbpa tpa 0 40f
cbna tna 0 40f
xoa tpa tna vosc 0 vtune b0a b1a b2a b3a f0a f1a f2a f3a osc_core
xpda vosc 0 tpa tna vpka vtha vbn peak_det
ika 0 tpa dc 0 pulse(0 300u 0.1n 10p 10p 50p 1)
* ---- oscillator b ----
vddb vddb 0 pwl(0 {vdd} 30n {vdd} 30.05n {vdd+dv})
bb0b b0b 0 v = {(bcode-2*floor(bcode/2))*v(vddb)}
bb1b b1b 0 v = {(floor(bcode/2)-2*floor(bcode/4))*v(vddb)}
bb2b b2b 0 v = {(floor(bcode/4)-2*floor(bcode/8))*v(vddb)}
bb3b b3b 0 v = {floor(bcode/8)*v(vddb)}
bf0b f0b 0 v = {(fcode-2*floor(fcode/2))*v(vddb)}
bf1b f1b 0 v = {(floor(fcode/2)-2*floor(fcode/4))*v(vddb)}
bf2b f2b 0 v = {(floor(fcode/4)-2*floor(fcode/8))*v(vddb)}
bf3b f3b 0 v = {floor(fcode/8)*v(vddb)}
xlb tpb tnb 0 coil
cbpb tpb 0 40f
cbnb tnb 0 40f
xob tpb tnb vosc 0 vtune b0b b1b b2b b3b f0b f1b f2b f3b osc_core
xpdb vosc 0 tpb tnb vpkb vthb vbn peak_det
ikb 0 tpb dc 0 pulse(0 300u 0.1n 10p 10p 50p 1)
* ---- oscillator c: the complementary band code at full gain, for the bank's plates ----
vddc vddc 0 {vdd}
bb0c b0c 0 v = {(bcodec-2*floor(bcodec/2))*v(vddc)}
bb1c b1c 0 v = {(floor(bcodec/2)-2*floor(bcodec/4))*v(vddc)}
bb2c b2c 0 v = {(floor(bcodec/4)-2*floor(bcodec/8))*v(vddc)}
bb3c b3c 0 v = {floor(bcodec/8)*v(vddc)}
bf0c f0c 0 v = {(fcodec-2*floor(fcodec/2))*v(vddc)}
bf1c f1c 0 v = {(floor(fcodec/2)-2*floor(fcodec/4))*v(vddc)}
bf2c f2c 0 v = {(floor(fcodec/4)-2*floor(fcodec/8))*v(vddc)}
bf3c f3c 0 v = {floor(fcodec/8)*v(vddc)}
xlc tpc tnc 0 coil
cbpc tpc 0 40f
cbnc tnc 0 40f
xoc tpc tnc vosc 0 vtune b0c b1c b2c b3c f0c f1c f2c f3c osc_core
xpdc vosc 0 tpc tnc vpkc vthc vbn peak_det
ikc 0 tpc dc 0 pulse(0 300u 0.1n 10p 10p 50p 1)
.option method=trap
.control
set num_threads=1
let dv = 0.01
alterparam dv = $&dv
reset
tran 5.5p 175n 0 5.5p
let va = v(tpa)-v(tna)
let vb = v(tpb)-v(tnb)
meas tran f1 when va=0 rise=1 from=20n
meas tran f2 when va=0 rise=31 from=20n
let fr = 30/(f2-f1)/1e9
echo "f_ghz = $&fr"
let kmax = 0
* fast: from 2 ns after the step, 30 periods
meas tran a1 when va=0 rise=1 from=32n
meas tran a2 when va=0 rise=31 from=32n
meas tran b1 when vb=0 rise=1 from=32n
meas tran b2 when vb=0 rise=31 from=32n
let k = (30/(b2-b1) - 30/(a2-a1))/dv/1e6
echo "dfdvdd_fast_mhz_v = $&k"
if abs(k) > kmax
  let kmax = abs(k)
end
* mid1: from 12 ns after the step, 90 periods
meas tran a1 when va=0 rise=1 from=42n
meas tran a2 when va=0 rise=91 from=42n
meas tran b1 when vb=0 rise=1 from=42n
meas tran b2 when vb=0 rise=91 from=42n
let k = (90/(b2-b1) - 90/(a2-a1))/dv/1e6
echo "dfdvdd_mid1_mhz_v = $&k"
if abs(k) > kmax
  let kmax = abs(k)
end
* mid2: from 42 ns after the step, 150 periods
meas tran a1 when va=0 rise=1 from=72n
meas tran a2 when va=0 rise=151 from=72n
meas tran b1 when vb=0 rise=1 from=72n
meas tran b2 when vb=0 rise=151 from=72n
let k = (150/(b2-b1) - 150/(a2-a1))/dv/1e6
echo "dfdvdd_mid2_mhz_v = $&k"
if abs(k) > kmax
  let kmax = abs(k)
end
* settled: from 100 ns after the step, 120 periods
meas tran a1 when va=0 rise=1 from=130n
meas tran a2 when va=0 rise=121 from=130n
meas tran b1 when vb=0 rise=1 from=130n
meas tran b2 when vb=0 rise=121 from=130n
let k = (120/(b2-b1) - 120/(a2-a1))/dv/1e6
echo "dfdvdd_settled_mhz_v = $&k"
if abs(k) > kmax
  let kmax = abs(k)
end
* the bank's plates: units out (bit 1) and in (bit 0); a: bits 0, 3 out; c: bits 1, 2 out
let offvgs = -1
let offmin = 10
let onmin = 10
meas tran sx min v(xoa.x0) from=140n to=175n
meas tran sy min v(xoa.y0) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
meas tran gm max v(xoa.bg0) from=140n to=175n
if gm - sm > offvgs
  let offvgs = gm - sm
end
if sm < offmin
  let offmin = sm
end
meas tran sx min v(xoa.x1) from=140n to=175n
meas tran sy min v(xoa.y1) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
if sm < onmin
  let onmin = sm
end
meas tran sx min v(xoa.x2) from=140n to=175n
meas tran sy min v(xoa.y2) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
if sm < onmin
  let onmin = sm
end
meas tran sx min v(xoa.x3) from=140n to=175n
meas tran sy min v(xoa.y3) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
meas tran gm max v(xoa.bg3) from=140n to=175n
if gm - sm > offvgs
  let offvgs = gm - sm
end
if sm < offmin
  let offmin = sm
end
meas tran sx min v(xoc.x0) from=140n to=175n
meas tran sy min v(xoc.y0) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
if sm < onmin
  let onmin = sm
end
meas tran sx min v(xoc.x1) from=140n to=175n
meas tran sy min v(xoc.y1) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
meas tran gm max v(xoc.bg1) from=140n to=175n
if gm - sm > offvgs
  let offvgs = gm - sm
end
if sm < offmin
  let offmin = sm
end
meas tran sx min v(xoc.x2) from=140n to=175n
meas tran sy min v(xoc.y2) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
meas tran gm max v(xoc.bg2) from=140n to=175n
if gm - sm > offvgs
  let offvgs = gm - sm
end
if sm < offmin
  let offmin = sm
end
meas tran sx min v(xoc.x3) from=140n to=175n
meas tran sy min v(xoc.y3) from=140n to=175n
let sm = sx
if sy < sx
  let sm = sy
end
if sm < onmin
  let onmin = sm
end
meas tran cmax max v(tpc) from=140n to=175n
meas tran cmin min v(tpc) from=140n to=175n
let cpp = cmax - cmin
echo "tank_c_node_pp_v = $&cpp"
echo "bank_off_vgs_max_v = $&offvgs"
echo "bank_off_side_min_v = $&offmin"
echo "bank_on_side_min_v = $&onmin"
echo "dfdvdd_abs_max_mhz_v = $&kmax"
.endc
.end
