* comparator unit bench: input offset at common modes 0.25..1.55 V (a mismatch sample keeps its devices)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/comparator.spice
* run by hand at tt's 1.80 V; signoff sets each corner's vdd after this line
.param vdd=1.8

vdd vdd 0 {vdd}
* clock held low: the flip-flop's first stage is then transparent, and its node x crosses vdd/2 where the
* decision changes; the offset is the input difference at that point
vclk clk 0 0
.param cm=0.9
vcm c 0 {cm}
vid id 0 0
ep p c id 0 0.5
en n c id 0 -0.5
* ports: vdd vss inp inn clk out
xc vdd 0 p n clk o comparator

.control
set num_threads=1
* one sweep a common mode; the decision point is where x crosses vdd/2
alterparam cm = 0.25
reset
dc vid -0.015 0.015 0.0001
let vh = v(vdd)/2
meas dc vos when v(xc.x)=vh cross=1
let offset_cm0p25_mv = vos*1e3
print offset_cm0p25_mv
alterparam cm = 0.3
reset
dc vid -0.015 0.015 0.0001
let vh = v(vdd)/2
meas dc vos when v(xc.x)=vh cross=1
let offset_cm0p3_mv = vos*1e3
print offset_cm0p3_mv
alterparam cm = 0.9
reset
dc vid -0.015 0.015 0.0001
let vh = v(vdd)/2
meas dc vos when v(xc.x)=vh cross=1
let offset_cm0p9_mv = vos*1e3
print offset_cm0p9_mv
alterparam cm = 1.5
reset
dc vid -0.015 0.015 0.0001
let vh = v(vdd)/2
meas dc vos when v(xc.x)=vh cross=1
let offset_cm1p5_mv = vos*1e3
print offset_cm1p5_mv
alterparam cm = 1.55
reset
dc vid -0.015 0.015 0.0001
let vh = v(vdd)/2
meas dc vos when v(xc.x)=vh cross=1
let offset_cm1p55_mv = vos*1e3
print offset_cm1p55_mv
let offset_max_mv = max(max(max(abs(dc1.offset_cm0p25_mv), abs(dc2.offset_cm0p3_mv)), max(abs(dc3.offset_cm0p9_mv), abs(dc4.offset_cm1p5_mv))), abs(offset_cm1p55_mv))
print offset_max_mv
.endc
.end
