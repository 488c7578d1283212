* ldo unit bench, ac: supply rejection at 1, 3, 10, 50 MHz and its worst over 1-50, 1-10 and 20-50 MHz;
* loop crossover and phase margin at 0.5, 4, 10 mA; with the oscillator's load, the rejection at 1, 2, 5, 10,
* 20, 50 MHz and its worst over 1-5 and 5-50 MHz, and the loop's crossover and margin
* Loop gain from two copies at the same operating point: T = Zout(ea held) / Zout(closed loop) - 1, where
* in the second copy a 1 F capacitor from ea to vdd holds the amplifier output (it moves no dc).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
vdd vdd 0 dc {vdd} ac 0
ven en 0 dc {vdd}
xdut vdd 0 vout vbn en pgood ldo
xol vdd 0 vout2 vbn2 en pgood2 ldo
iload vout 0 dc 10m ac 1
iload2 vout2 0 dc 10m ac 1
cfrz xol.ea vdd 1
* oscillator's load: the core's mean current at tt and its change with vosc (model bench, two-block runs)
.param iosc=4.4m gosc=8.5m
vosel osel 0 dc 0
bosc vout 0 I = {v(osel)*(iosc + gosc*(v(vout) - 1.4))}
bosc2 vout2 0 I = {v(osel)*(iosc + gosc*(v(vout2) - 1.4))}
.control
set num_threads=1
* load 0.5m
alter iload dc=0.5m
alter iload2 dc=0.5m
alter iload ac=1
alter iload2 ac=1
alter vdd ac=0
ac dec 40 10k 1g
let t = v(vout2)/v(vout) - 1
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac ph_u find tp at=fu
let loop_fu_0p5ma_mhz = fu/1e6
let loop_pm_0p5ma_deg = 180 + ph_u
print loop_fu_0p5ma_mhz loop_pm_0p5ma_deg
alter iload ac=0
alter iload2 ac=0
alter vdd ac=1
ac dec 40 100k 100meg
let ps = db(v(vout))
meas ac psrr_1mhz_0p5ma_db find ps at=1e6
meas ac psrr_3mhz_0p5ma_db find ps at=3e6
meas ac psrr_10mhz_0p5ma_db find ps at=10e6
meas ac psrr_50mhz_0p5ma_db find ps at=50e6
meas ac pw_0p5ma max ps from=1e6 to=50e6
meas ac psrr_worst_1to10_0p5ma_db max ps from=1e6 to=10e6
meas ac pw2050_0p5ma max ps from=20e6 to=50e6
* the grid's last point below 50 MHz is 47.3 MHz: the 50 MHz value joins the worst
let psrr_worst_20to50_0p5ma_db = (pw2050_0p5ma + psrr_50mhz_0p5ma_db + abs(pw2050_0p5ma - psrr_50mhz_0p5ma_db))/2
let psrr_worst_0p5ma_db = (pw_0p5ma + psrr_50mhz_0p5ma_db + abs(pw_0p5ma - psrr_50mhz_0p5ma_db))/2
print psrr_worst_20to50_0p5ma_db psrr_worst_0p5ma_db
* load 4m
alter iload dc=4m
alter iload2 dc=4m
alter iload ac=1
alter iload2 ac=1
alter vdd ac=0
ac dec 40 10k 1g
let t = v(vout2)/v(vout) - 1
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac ph_u find tp at=fu
let loop_fu_4ma_mhz = fu/1e6
let loop_pm_4ma_deg = 180 + ph_u
print loop_fu_4ma_mhz loop_pm_4ma_deg
alter iload ac=0
alter iload2 ac=0
alter vdd ac=1
ac dec 40 100k 100meg
let ps = db(v(vout))
meas ac psrr_1mhz_4ma_db find ps at=1e6
meas ac psrr_3mhz_4ma_db find ps at=3e6
meas ac psrr_10mhz_4ma_db find ps at=10e6
meas ac psrr_50mhz_4ma_db find ps at=50e6
meas ac pw_4ma max ps from=1e6 to=50e6
meas ac psrr_worst_1to10_4ma_db max ps from=1e6 to=10e6
meas ac pw2050_4ma max ps from=20e6 to=50e6
* the grid's last point below 50 MHz is 47.3 MHz: the 50 MHz value joins the worst
let psrr_worst_20to50_4ma_db = (pw2050_4ma + psrr_50mhz_4ma_db + abs(pw2050_4ma - psrr_50mhz_4ma_db))/2
let psrr_worst_4ma_db = (pw_4ma + psrr_50mhz_4ma_db + abs(pw_4ma - psrr_50mhz_4ma_db))/2
print psrr_worst_20to50_4ma_db psrr_worst_4ma_db
* load 10m
alter iload dc=10m
alter iload2 dc=10m
alter iload ac=1
alter iload2 ac=1
alter vdd ac=0
ac dec 40 10k 1g
let t = v(vout2)/v(vout) - 1
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac ph_u find tp at=fu
let loop_fu_10ma_mhz = fu/1e6
let loop_pm_10ma_deg = 180 + ph_u
print loop_fu_10ma_mhz loop_pm_10ma_deg
alter iload ac=0
alter iload2 ac=0
alter vdd ac=1
ac dec 40 100k 100meg
let ps = db(v(vout))
meas ac psrr_1mhz_10ma_db find ps at=1e6
meas ac psrr_3mhz_10ma_db find ps at=3e6
meas ac psrr_10mhz_10ma_db find ps at=10e6
meas ac psrr_50mhz_10ma_db find ps at=50e6
meas ac pw_10ma max ps from=1e6 to=50e6
meas ac psrr_worst_1to10_10ma_db max ps from=1e6 to=10e6
meas ac pw2050_10ma max ps from=20e6 to=50e6
* the grid's last point below 50 MHz is 47.3 MHz: the 50 MHz value joins the worst
let psrr_worst_20to50_10ma_db = (pw2050_10ma + psrr_50mhz_10ma_db + abs(pw2050_10ma - psrr_50mhz_10ma_db))/2
let psrr_worst_10ma_db = (pw_10ma + psrr_50mhz_10ma_db + abs(pw_10ma - psrr_50mhz_10ma_db))/2
print psrr_worst_20to50_10ma_db psrr_worst_10ma_db
* oscillator's load
alter iload dc=0
alter iload2 dc=0
alter vosel dc=1
alter iload ac=1
alter iload2 ac=1
alter vdd ac=0
ac dec 40 10k 1g
let t = v(vout2)/v(vout) - 1
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac ph_u find tp at=fu
let loop_fu_osc_mhz = fu/1e6
let loop_pm_osc_deg = 180 + ph_u
print loop_fu_osc_mhz loop_pm_osc_deg
alter iload ac=0
alter iload2 ac=0
alter vdd ac=1
ac dec 40 100k 100meg
let ps = db(v(vout))
meas ac psrr_1mhz_osc_db find ps at=1e6
meas ac psrr_2mhz_osc_db find ps at=2e6
meas ac psrr_5mhz_osc_db find ps at=5e6
meas ac psrr_10mhz_osc_db find ps at=10e6
meas ac psrr_20mhz_osc_db find ps at=20e6
meas ac psrr_50mhz_osc_db find ps at=50e6
meas ac pw15_osc max ps from=1e6 to=5e6
meas ac pw550_osc max ps from=5e6 to=50e6
* the grid's points nearest 5 and 50 MHz are 4.87 and 47.3 MHz: the band's ends join the worst
let pw15e = (psrr_1mhz_osc_db + psrr_5mhz_osc_db + abs(psrr_1mhz_osc_db - psrr_5mhz_osc_db))/2
let psrr_worst_1to5_osc_db = (pw15_osc + pw15e + abs(pw15_osc - pw15e))/2
let pw550e = (psrr_5mhz_osc_db + psrr_50mhz_osc_db + abs(psrr_5mhz_osc_db - psrr_50mhz_osc_db))/2
let psrr_worst_5to50_osc_db = (pw550_osc + pw550e + abs(pw550_osc - pw550e))/2
print psrr_worst_1to5_osc_db psrr_worst_5to50_osc_db
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
