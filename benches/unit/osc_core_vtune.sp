* osc_core_vtune: vtune's own capacitance and the gain's fast and settled parts, the oscillator running
* Band 8, finger code 9, on the coil with 40 fF a node for tank_buf and the real peak_det; vosc ideal 1.40 V.
* Two runs from rest at vtune = v - 10 mV, one with a +20 mV step at 25 ns (100 ps ramp): the difference of the
* charge the vtune source gives from before the step to 25 ns after it, over 20 mV, is vtune's own capacitance at
* v (the varactors' channels to their gates and the tank, their diffusions to the well); the start-up's own
* charge cancels. The charge at each end is the mean of its running integral over 5 ns (its ripple at twice the
* tank's frequency averages out).
* The frequency over 8 periods right after the step (from 25.5 ns) and 27 ns later (from 52 ns), each less the
* same in the run without the step (so that the start-up's own creep cancels), gives the gain's fast part (what
* the varactors see through the gate network at once, averaged over 2.5 ns) and its settled value.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
.param v0=0.9 dv=0.02
vdd vdd 0 {vdd}
vosc vosc 0 1.40
vt vtune 0 pwl(0 {v0-0.01} 25n {v0-0.01} 25.1n {v0-0.01+dv} 60n {v0-0.01+dv})
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vf0 f0 0 {vdd}
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 {vdd}
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl tp tn 0 coil
cbp tp 0 40f
cbn tn 0 40f
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpd vosc 0 tp tn vpk vth vbn peak_det
ik 0 tp dc 0 pulse(0 300u 0.1n 10p 10p 50p 1)
.option method=trap
.control
set num_threads=1
let cmin = 1e9
let cmax = 0
let kfr = 1e9
foreach vv 0.4 0.6 0.8 1.0 1.2 1.4
  alterparam v0=$vv
  alterparam dv=0
  reset
  tran 5.5p 56n 0 5.5p
  let qc = integ(-vt#branch)
  meas tran qb0 avg qc from=20n to=25n
  meas tran qb1 avg qc from=50n to=55n
  let qb = qb1 - qb0
  let vd = v(tp)-v(tn)
  meas tran u3 when vd=0 rise=1 from=25.5n
  meas tran u4 when vd=0 rise=9 from=25.5n
  meas tran u5 when vd=0 rise=1 from=52n
  meas tran u6 when vd=0 rise=9 from=52n
  let ff0 = 8/(u4-u3)
  let fs0 = 8/(u6-u5)
  * a vector made after an analysis goes with its plot: keep the run's figures as variables
  set qbs = $&qb
  set ff0s = $&ff0
  set fs0s = $&fs0
  alterparam dv=0.02
  reset
  tran 5.5p 56n 0 5.5p
  let vd = v(tp)-v(tn)
  let qc = integ(-vt#branch)
  meas tran qa0 avg qc from=20n to=25n
  meas tran qa1 avg qc from=50n to=55n
  let qa = qa1 - qa0
  meas tran t3 when vd=0 rise=1 from=25.5n
  meas tran t4 when vd=0 rise=9 from=25.5n
  meas tran t5 when vd=0 rise=1 from=52n
  meas tran t6 when vd=0 rise=9 from=52n
  let cv = (qa - $qbs)/0.02*1e15
  let kfast = -(8/(t4-t3) - $ff0s)/0.02/1e6
  let kdc = -(8/(t6-t5) - $fs0s)/0.02/1e6
  let fr = kfast/kdc
  echo "vtune $vv: c_vtune_ff = $&cv, kvco_fast_mhz_v = $&kfast, kvco_settled_mhz_v = $&kdc, fast_fraction = $&fr"
  if cv < cmin
    let cmin = cv
  end
  if cv > cmax
    let cmax = cv
  end
  if fr < kfr
    let kfr = fr
  end
end
echo "c_vtune_min_ff = $&cmin"
echo "c_vtune_max_ff = $&cmax"
echo "fast_fraction_min = $&kfr"
.endc
.end
