* peak_det_settle: settling of vpk after start from rest and after a step of amplitude; the load on each tank node
* Oscillator at band 8, vtune 0.9 V, on the coil with 40 fF a node for tank_buf. From rest at finger code 15
* (100 uA, 50 ps kick into tp); at 150 ns the code steps to 8. Settling: the last time vpk is more than 5 mV
* from its final value (mean over the last 10 ns of each segment). Load: a second peak_det with tp driven by a
* small AC source at the tank's DC level and tn held there; C and R in parallel at 3.2 GHz.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
vdd vdd 0 {vdd}
vosc vosc 0 1.40
vt vtune 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vf0 f0 0 pulse({vdd} 0 150n 100p 100p 1 2)
vf1 f1 0 pulse({vdd} 0 150n 100p 100p 1 2)
vf2 f2 0 pulse({vdd} 0 150n 100p 100p 1 2)
vf3 f3 0 {vdd}
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xl tp tn 0 coil
cbp tp 0 40f
cbn tn 0 40f
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpd vosc 0 tp tn vpk vth vbn peak_det
ik 0 tp dc 0 pulse(0 100u 0.1n 10p 10p 50p 1)
* load probe
vap ap 0 dc 0.66 ac 1
van an 0 dc 0.66
xpd2 vosc 0 ap an vpk2 vth2 vbn peak_det
.control
set num_threads=1
op
ac lin 1 3.2e9 3.2e9
let y = -i(vap)
let cl = imag(y)/(2*pi*3.2e9)*1e15
let rl = 1/real(y)/1000
echo "load_c_ff = $&cl"
echo "load_r_kohm = $&rl"
tran 5p 300n 0 5p
meas tran v1 avg v(vpk) from=140n to=150n
meas tran v2 avg v(vpk) from=290n to=300n
let lo1 = v1 - 5m
let hi1 = v1 + 5m
meas tran tr1 when v(vpk)=$&lo1 cross=last from=1n to=150n
let ts1 = tr1*1e9
let hi2 = v2 + 5m
meas tran tr2 when v(vpk)=$&hi2 cross=last from=150n to=300n
let ts2 = (tr2-150n)*1e9
meas tran a1 max v(tp) from=140n to=150n
meas tran a2 max v(tp) from=290n to=300n
echo "vpk_code15_v = $&v1"
echo "vpk_code8_v = $&v2"
echo "settle_start_ns = $&ts1"
echo "settle_step_down_ns = $&ts2"
.endc
.end
