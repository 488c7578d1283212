* ldo unit bench, transient: start-up from en, 1 -> 10 mA load step in 1 ns, power-up with en high, shut-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
* v0 = 1: supply steady, reference settled (the case of the sequencer); v0 = 0: power-up in 1 us
.param v0=1 e0=0 e1=1 rl=140 t0=0.2u istep=0
vdd vdd 0 pwl(0 {v0*vdd} 1u {vdd})
* en starts at e0*vdd and moves to e1*vdd at t0 with a 100 ps edge
ven en 0 pwl(0 {e0*vdd} {t0} {e0*vdd} {t0+100p} {e1*vdd} {t0+1u} {e1*vdd})
xdut vdd 0 vout vbn en pgood ldo
rload vout 0 {rl}
* load step: 9 mA on top of 1 mA (1.4 kohm) in 1 ns at 1 us, released in 1 ns at 3 us
iload vout 0 pwl(0 0 1u 0 1.001u {istep} 3u {istep} 3.001u 0)
.control
set num_threads=1
option itl4=50
* 1: start-up from en at full load (140 ohm)
alterparam rl=140
reset
tran 0.5n 2.5u
meas tran t95 when v(vout)=1.33 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
meas tran vfin find v(vout) at=2.5u
meas tran vpk max v(vout) from=0.2u to=2.5u
meas tran start_vout_at_pgood_10ma_v find v(vout) when v(pgood)=0.7 rise=1
let start_vout95_10ma_us = (t95 - 0.2u)*1e6
let start_pgood_10ma_us = (tpg - 0.2u)*1e6
let start_overshoot_10ma_mv = 1000*(vpk - vfin)
print start_vout95_10ma_us start_pgood_10ma_us start_overshoot_10ma_mv start_vout_at_pgood_10ma_v
* 2: start-up from en at light load (1.4 kohm, 1 mA)
alterparam rl=1400
reset
tran 0.5n 2.5u
meas tran t95 when v(vout)=1.33 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
meas tran vfin find v(vout) at=2.5u
meas tran vpk max v(vout) from=0.2u to=2.5u
let start_vout95_1ma_us = (t95 - 0.2u)*1e6
let start_pgood_1ma_us = (tpg - 0.2u)*1e6
let start_overshoot_1ma_mv = 1000*(vpk - vfin)
print start_vout95_1ma_us start_pgood_1ma_us start_overshoot_1ma_mv
* 3: load step from the operating point: 1 -> 10 mA in 1 ns at 1 us, back at 3 us
alterparam e0=1
alterparam istep=9m
reset
tran 0.2n 5u
meas tran v1 find v(vout) at=0.99u
meas tran vmin min v(vout) from=1u to=3u
meas tran v2 find v(vout) at=2.99u
meas tran vmax2 max v(vout) from=1.2u to=3u
meas tran vmax max v(vout) from=3u to=5u
meas tran v3 find v(vout) at=4.99u
let step_droop_mv = 1000*(v1 - vmin)
let step_ring_mv = 1000*(vmax2 - v2)
let step_release_mv = 1000*(vmax - v3)
let step_dc_mv = 1000*(v1 - v2)
meas tran step_pgood_min_v min v(pgood) from=1u to=5u
* settling: last time vout is 2 mV away from its value at the end of the step
let err = abs(v(vout) - v2)
meas tran tset when err=2m fall=last from=1u to=3u
let step_settle_2mv_ns = (tset - 1u)*1e9
print step_droop_mv step_ring_mv step_settle_2mv_ns step_dc_mv step_release_mv step_pgood_min_v
* 4: power-up with en high from the start, full load: pgood after vdd passes 1.6 V
alterparam v0=0
alterparam istep=0
alterparam rl=140
reset
tran 1n 6u
meas tran tvdd when v(vdd)=1.6 rise=1
meas tran tpg when v(pgood)=0.7 rise=1
meas tran powerup_vout_3us_v find v(vout) at=3u
meas tran powerup_vout_6us_v find v(vout) at=6u
let powerup_pgood_us = (tpg - tvdd)*1e6
print powerup_pgood_us powerup_vout_3us_v powerup_vout_6us_v
* 5: shut-down: en falls at 0.2 us from the operating point, 1.4 kohm load
alterparam v0=1
alterparam e0=1
alterparam e1=0
alterparam rl=1400
reset
tran 1n 5u
meas tran tpgoff when v(pgood)=0.7 fall=1
meas tran toff when v(vout)=0.1 fall=1
meas tran vo5 find v(vout) at=5u
let shutdown_pgood_us = (tpgoff - 0.2u)*1e6
let shutdown_vout_100mv_us = (toff - 0.2u)*1e6
let shutdown_vout_5us_mv = 1000*vo5
print shutdown_pgood_us shutdown_vout_100mv_us shutdown_vout_5us_mv
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
