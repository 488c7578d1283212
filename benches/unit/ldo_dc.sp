* ldo unit bench, dc: vout against vdd and load, headroom at 1.695 V, quiescent current, vbn unit current, off state, pgood threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
vdd vdd 0 dc {vdd}
* en is a logic high from the logic on the same rail
ven en 0 dc {vdd}
xdut vdd 0 vout vbn en pgood ldo
iload vout 0 dc 4m
* a client's unit mirror device (nfet_01v8 w=2 l=1, source on vss), drain held at 0.9 V
vdu du 0 dc 0.9
xunit du vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
set num_threads=1
option itl2=200
* operating point at the corner's vdd, 4 mA
op
let vout_nom_v = v(vout)
let iq_ua = (-i(vdd) - 4m)*1e6
let ivbn_ua = -i(vdu)*1e6
let pgood_on_v = v(pgood)
print vout_nom_v iq_ua ivbn_ua pgood_on_v
set vdd_nom = "$&v(vdd)"
set vout_nom = "$&v(vout)"
* vout over vdd 1.695..1.95 V and load 0.5..10 mA
dc iload 0.5m 10m 0.5m vdd 1.695 1.95 0.015
let vo = v(vout)
let vout_min_v = vecmin(vo)
let vout_max_v = vecmax(vo)
let vout_err_pct = 100*vecmax(abs(vo/1.4 - 1))
print vout_min_v vout_max_v vout_err_pct
* line (4 mA) and load (corner vdd) regulation; headroom at 1.695 V, 10 mA
dc vdd 1.6 1.955 0.005
meas dc vo_lo find v(vout) at=1.695
meas dc vo_hi find v(vout) at=1.95
meas dc vout_1v6_v find v(vout) at=1.6
let line_mv_per_v = 1000*(vo_hi - vo_lo)/0.255
print line_mv_per_v vout_1v6_v
dc iload 0.5m 10m 0.5m
meas dc vo_l find v(vout) at=0.5m
meas dc vo_h find v(vout) at=10m
let load_mv = 1000*(vo_l - vo_h)
print load_mv
alter iload dc=10m
alter vdd dc=1.695
op
let headroom_v = 1.695 - v(vout)
let pass_vds_v = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[vds]
let pass_vdsat_v = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[vdsat]
let vout_1v695_10ma_v = v(vout)
let ea_1v695_10ma_v = v(xdut.ea)
print headroom_v vout_1v695_10ma_v pass_vds_v pass_vdsat_v ea_1v695_10ma_v
* regulation at the trough: slope of vout against vdd around 1.695 V at 10 mA
dc vdd 1.685 1.71 0.005
meas dc va find v(vout) at=1.685
meas dc vb find v(vout) at=1.705
let line_1v695_mv_per_v = 1000*(vb - va)/0.02
print line_1v695_mv_per_v
* pgood threshold: vdd lowered at 4 mA until the regulator drops out
alter iload dc=4m
dc vdd 1.8 1.2 -0.002
let half = v(vdd)/2
meas dc vout_th find v(vout) when v(pgood)=half fall=1
let pgood_th_pct = 100*(1 - vout_th/$vout_nom)
print pgood_th_pct
* off state: en = 0, no load
alter vdd dc=$vdd_nom
alter iload dc=0
alter ven dc=0
op
let vout_off_mv = 1000*v(vout)
let pgood_off_v = v(pgood)
let ioff_ua = -i(vdd)*1e6
let pass_off_ua = 1e6*@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
print vout_off_mv pgood_off_v ioff_ua pass_off_ua
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
