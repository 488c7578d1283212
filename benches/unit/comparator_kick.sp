* comparator unit bench: ripple the comparator leaves on inputs of 7 kohm in parallel with 0.15 pF (vtune's node)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/comparator.spice
* run by hand at tt's 1.80 V; signoff sets each corner's vdd after this line
.param vdd=1.8

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
.param vd=5m
.param cm1=0.3 cm2=0.9 cm3=1.5

* each input: an ideal source behind 7 kohm, 0.15 pF to ground at the pin (second review, case 3)
.subckt rcin s pin
r1 s pin 7k
c1 pin 0 0.15p
.ends rcin

* static decisions, +5 mV, at each common mode: the clock's ripple on the inputs
vsp1 sp1 0 {cm1+vd/2}
vsn1 sn1 0 {cm1-vd/2}
vsp2 sp2 0 {cm2+vd/2}
vsn2 sn2 0 {cm2-vd/2}
vsp3 sp3 0 {cm3+vd/2}
vsn3 sn3 0 {cm3-vd/2}
xrp1 sp1 p1 rcin
xrn1 sn1 n1 rcin
xrp2 sp2 p2 rcin
xrn2 sn2 n2 rcin
xrp3 sp3 p3 rcin
xrn3 sn3 n3 rcin
* ports: vdd vss inp inn clk out
x1 vdd 0 p1 n1 clk o1 comparator
x2 vdd 0 p2 n2 clk o2 comparator
x3 vdd 0 p3 n3 clk o3 comparator

* a decision that flips every 40 ns (+-10 mV at 0.9 V): its kick, against the same RC network without a comparator
vtp tp 0 pulse({cm2+vd} {cm2-vd} 40.3n 100p 100p 39.9n 80n)
vtn tn 0 pulse({cm2-vd} {cm2+vd} 40.3n 100p 100p 39.9n 80n)
xrtp tp p4 rcin
xrtn tn n4 rcin
xrrp tp p4r rcin
xrrn tn n4r rcin
x4 vdd 0 p4 n4 clk o4 comparator

.control
set num_threads=1
option method=trap
* 2 ps steps: 25 an edge of the clock
tran 2p 200n 0 2p
* ripple peak to peak on each pin over the last 100 ns (ten clock cycles), in uV
let e1p = v(p1)-v(sp1)
let e1n = v(n1)-v(sn1)
let e2p = v(p2)-v(sp2)
let e2n = v(n2)-v(sn2)
let e3p = v(p3)-v(sp3)
let e3n = v(n3)-v(sn3)
meas tran r1p pp e1p from=100n to=200n
meas tran r1n pp e1n from=100n to=200n
meas tran r2p pp e2p from=100n to=200n
meas tran r2n pp e2n from=100n to=200n
meas tran r3p pp e3p from=100n to=200n
meas tran r3n pp e3n from=100n to=200n
let ripple_0p3_uv = max(r1p, r1n)*1e6
let ripple_0p9_uv = max(r2p, r2n)*1e6
let ripple_1p5_uv = max(r3p, r3n)*1e6
let ripple_max_uv = max(max(ripple_0p3_uv, ripple_0p9_uv), ripple_1p5_uv)
* kick of a flipping decision: largest departure from the bare RC response, in mV
let k4p = v(p4)-v(p4r)
let k4n = v(n4)-v(n4r)
meas tran k4pmax max k4p from=30n to=200n
meas tran k4pmin min k4p from=30n to=200n
meas tran k4nmax max k4n from=30n to=200n
meas tran k4nmin min k4n from=30n to=200n
let kick_flip_mv = max(max(abs(k4pmax), abs(k4pmin)), max(abs(k4nmax), abs(k4nmin)))*1e3
print ripple_0p3_uv ripple_0p9_uv ripple_1p5_uv ripple_max_uv kick_flip_mv
* the 100 MHz component on the 0.9 V pins (the reference spur's frequency): correlation over ten periods, in uV
let cw = cos(2*pi*1e8*time)
let sw = sin(2*pi*1e8*time)
let e2pc = e2p*cw
let e2ps = e2p*sw
let e2nc = e2n*cw
let e2ns = e2n*sw
meas tran ipc integ e2pc from=100n to=200n
meas tran ips integ e2ps from=100n to=200n
meas tran inc integ e2nc from=100n to=200n
meas tran ins integ e2ns from=100n to=200n
let tone_100mhz_uv = max(sqrt(ipc^2+ips^2), sqrt(inc^2+ins^2))*2/100n*1e6
print tone_100mhz_uv
.endc
.end
