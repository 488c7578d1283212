* ldo unit bench, cold start: vdd ramps from 0 V, en rises 0.1 us after vdd passes 1.6 V (the sequencer)
* Ramps of 1 us and 10 us, each at 10 mA (140 ohm, ldo_clk) and 1 mA (1.4 kohm, ldo_osc before the
* oscillator runs). Times from vdd = 1.6 V (below the supply's lowest 1.71 V, where a power-on reset
* lets the sequencer go) and from en: pgood (0.7 V, half its 1.40 V high level), and vout within 1% of
* its settled value, which an op with vdd up and en high gives at each load; overshoot above that value.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
* tr: vdd ramp time; t16: vdd passes 1.6 V; ten: en rises, in 1 ns; ss = 1: supply up from t = 0 (op)
.param tr=1u ss=0 rl=140
.param t16={tr*1.6/vdd} ten={t16+0.1u}
vdd vdd 0 pwl(0 {ss*vdd} {tr} {vdd})
* en is a logic high on the same rail
ben en 0 v = {v(vdd)*(ss + (1 - ss)*min(max((time - ten)/1n, 0), 1))}
xdut vdd 0 vout vbn en pgood ldo
rload vout 0 {rl}
.control
set num_threads=1
option itl4=50
* settled vout at each load: supply up, en high
alterparam ss=1
alterparam rl=140
reset
op
let vset_10ma_v = v(vout)
print vset_10ma_v
set vset_10ma = "$&vset_10ma_v"
alterparam rl=1400
reset
op
let vset_1ma_v = v(vout)
print vset_1ma_v
set vset_1ma = "$&vset_1ma_v"
alterparam ss=0

* ramp 1 us, 10 mA
alterparam tr=1u
alterparam rl=140
reset
tran 1n 5u
meas tran t16 when v(vdd)=1.6 rise=1
meas tran ten when v(en)=0.9 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
let err = abs(v(vout)/$vset_10ma - 1)
meas tran tset when err=0.01 fall=last
meas tran vend find v(vout) at=5u
meas tran vmax max v(vout)
let start_r1_10ma_pgood_us = (tpg - t16)*1e6
let start_r1_10ma_pgood_en_us = (tpg - ten)*1e6
let start_r1_10ma_vout1pct_us = (tset - t16)*1e6
let start_r1_10ma_vend_v = vend
let start_r1_10ma_overshoot_mv = 1000*(vmax - $vset_10ma)
print start_r1_10ma_pgood_us start_r1_10ma_pgood_en_us start_r1_10ma_vout1pct_us start_r1_10ma_vend_v
print start_r1_10ma_overshoot_mv
set pg1 = "$&start_r1_10ma_pgood_us"

* ramp 1 us, 1 mA
alterparam tr=1u
alterparam rl=1400
reset
tran 1n 5u
meas tran t16 when v(vdd)=1.6 rise=1
meas tran ten when v(en)=0.9 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
let err = abs(v(vout)/$vset_1ma - 1)
meas tran tset when err=0.01 fall=last
meas tran vend find v(vout) at=5u
meas tran vmax max v(vout)
let start_r1_1ma_pgood_us = (tpg - t16)*1e6
let start_r1_1ma_pgood_en_us = (tpg - ten)*1e6
let start_r1_1ma_vout1pct_us = (tset - t16)*1e6
let start_r1_1ma_vend_v = vend
let start_r1_1ma_overshoot_mv = 1000*(vmax - $vset_1ma)
print start_r1_1ma_pgood_us start_r1_1ma_pgood_en_us start_r1_1ma_vout1pct_us start_r1_1ma_vend_v
print start_r1_1ma_overshoot_mv
set pg2 = "$&start_r1_1ma_pgood_us"

* ramp 10 us, 10 mA
alterparam tr=10u
alterparam rl=140
reset
tran 2n 15u
meas tran t16 when v(vdd)=1.6 rise=1
meas tran ten when v(en)=0.9 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
let err = abs(v(vout)/$vset_10ma - 1)
meas tran tset when err=0.01 fall=last
meas tran vend find v(vout) at=15u
meas tran vmax max v(vout)
let start_r10_10ma_pgood_us = (tpg - t16)*1e6
let start_r10_10ma_pgood_en_us = (tpg - ten)*1e6
let start_r10_10ma_vout1pct_us = (tset - t16)*1e6
let start_r10_10ma_vend_v = vend
let start_r10_10ma_overshoot_mv = 1000*(vmax - $vset_10ma)
print start_r10_10ma_pgood_us start_r10_10ma_pgood_en_us start_r10_10ma_vout1pct_us start_r10_10ma_vend_v
print start_r10_10ma_overshoot_mv
set pg3 = "$&start_r10_10ma_pgood_us"

* ramp 10 us, 1 mA
alterparam tr=10u
alterparam rl=1400
reset
tran 2n 15u
meas tran t16 when v(vdd)=1.6 rise=1
meas tran ten when v(en)=0.9 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
let err = abs(v(vout)/$vset_1ma - 1)
meas tran tset when err=0.01 fall=last
meas tran vend find v(vout) at=15u
meas tran vmax max v(vout)
let start_r10_1ma_pgood_us = (tpg - t16)*1e6
let start_r10_1ma_pgood_en_us = (tpg - ten)*1e6
let start_r10_1ma_vout1pct_us = (tset - t16)*1e6
let start_r10_1ma_vend_v = vend
let start_r10_1ma_overshoot_mv = 1000*(vmax - $vset_1ma)
print start_r10_1ma_pgood_us start_r10_1ma_pgood_en_us start_r10_1ma_vout1pct_us start_r10_1ma_vend_v
print start_r10_1ma_overshoot_mv
set pg4 = "$&start_r10_1ma_pgood_us"

* the row's figure: the slowest of the four starts, from vdd = 1.6 V to pgood
compose pgs values $pg1 $pg2 $pg3 $pg4
let start_pgood_us = vecmax(pgs)
print start_pgood_us
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
