* comparator unit bench: decisions at +-5 and +-10 mV around common modes 0.3, 0.9 and 1.5 V, delay, settling, power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/comparator.spice
* run by hand at tt's 1.80 V; signoff sets each corner's vdd after this line
.param vdd=1.8

vdd vdd 0 {vdd}
* ref_dig: 100 MHz, 0/vdd, 50 ps edges, rising at 5 ns + k*10 ns
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* differential input, held 80 ns a step (eight rising edges): +5, -5, +10, -10, +5, -10 mV, each step
* reversing the decision, then -100 mV and +5 mV (recovery from a large overdrive); it changes 0.5 ns
* after a rising edge
vid id 0 pwl(0 5m 80.5n 5m 80.6n -5m 160.5n -5m 160.6n 10m 240.5n 10m 240.6n -10m
+ 320.5n -10m 320.6n 5m 400.5n 5m 400.6n -10m 480.5n -10m 480.6n -100m 560.5n -100m 560.6n 5m 640n 5m)
.param cm1=0.3 cm2=0.9 cm3=1.5
* three comparators, one per common mode; inp = cm + vid/2, inn = cm - vid/2
vcm1 c1 0 {cm1}
vcm2 c2 0 {cm2}
vcm3 c3 0 {cm3}
ep1 p1 c1 id 0 0.5
en1 n1 c1 id 0 -0.5
ep2 p2 c2 id 0 0.5
en2 n2 c2 id 0 -0.5
ep3 p3 c3 id 0 0.5
en3 n3 c3 id 0 -0.5
* the comparator at 0.9 V has its own supply, for its power
vdd2 vdd2 0 {vdd}
* ports: vdd vss inp inn clk out
x1 vdd 0 p1 n1 clk o1 comparator
x2 vdd2 0 p2 n2 clk o2 comparator
x3 vdd 0 p3 n3 clk o3 comparator
* the logic's input as load
co1 o1 0 5f
co2 o2 0 5f
co3 o3 0 5f

.control
set num_threads=1
option method=trap
* 5 ps steps: 20 an edge of the clock, 2000 a cycle
tran 5p 640n 0 5p
* expected decision over each 80 ns step, read 1 ns before the next change (after the 8th edge)
let want = vector(8)
let want[0] = 1
let want[1] = 0
let want[2] = 1
let want[3] = 0
let want[4] = 1
let want[5] = 0
let want[6] = 0
let want[7] = 1
let errors = 0
let k = 0
repeat 8
  let tread = 79.5n + 80n*k
  meas tran r1 find v(o1) at=$&tread
  meas tran r2 find v(o2) at=$&tread
  meas tran r3 find v(o3) at=$&tread
  let errors = errors + abs((r1 gt 0.9) - want[k]) + abs((r2 gt 0.9) - want[k]) + abs((r3 gt 0.9) - want[k])
  let k = k + 1
end
* decision errors out of 24 (8 steps, 3 common modes)
let dec_errors = errors
* rising clock edges from an input step until out shows the new decision, worst over the steps and
* common modes (the flip-flop samples the preamplifier, which must first leave the last decision)
let edges = 0
let k = 1
repeat 5
  let tstep = 80.55n + 80n*(k-1)
  meas tran s1 when v(o1)=0.9 cross=1 from=$&tstep
  meas tran s2 when v(o2)=0.9 cross=1 from=$&tstep
  meas tran s3 when v(o3)=0.9 cross=1 from=$&tstep
  let edges = max(edges, ceil((max(max(s1, s2), s3) - tstep)/10n))
  let k = k + 1
end
let decide_edges = edges
* the same after -100 mV held 80 ns
meas tran s1 when v(o1)=0.9 cross=1 from=560.55n
meas tran s2 when v(o2)=0.9 cross=1 from=560.55n
meas tran s3 when v(o3)=0.9 cross=1 from=560.55n
let recover_edges = ceil((max(max(s1, s2), s3) - 560.55n)/10n)
* delay from the clock's rising edge (50 %, at 5.025 ns + k*10 ns) to out (50 %), both directions, at 0.9 V
meas tran t_fall when v(o2)=0.9 fall=1
meas tran t_rise when v(o2)=0.9 rise=2
let delay_fall_ps = (t_fall - 5.025n - 10n*floor((t_fall-5.025n)/10n))*1e12
let delay_rise_ps = (t_rise - 5.025n - 10n*floor((t_rise-5.025n)/10n))*1e12
* power of one comparator, clocked, averaged over the run
meas tran idd2 avg i(vdd2) from=10n to=640n
let power_mw = -idd2*v(vdd2)[0]*1e3
print dec_errors decide_edges recover_edges delay_rise_ps delay_fall_ps power_mw
.endc
.end
