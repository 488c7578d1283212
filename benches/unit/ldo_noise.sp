* ldo unit bench, noise: output noise density from 0.3 to 10 MHz at 4 and 10 mA (default solver)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
vdd vdd 0 dc {vdd} ac 1
ven en 0 dc {vdd}
xdut vdd 0 vout vbn en pgood ldo
iload vout 0 dc 4m
.control
set num_threads=1
* 4 mA (ldo_osc)
noise v(vout) vdd dec 20 300k 10meg
setplot noise1
let nv = onoise_spectrum*1e9
let noise_max_4ma_nv = vecmax(nv)
let noise_300k_4ma_nv = nv[0]
let noise_10m_4ma_nv = nv[length(nv)-1]
print noise_max_4ma_nv noise_300k_4ma_nv noise_10m_4ma_nv
setplot noise2
let noise_rms_4ma_uv = onoise_total*1e6
print noise_rms_4ma_uv
* 10 mA (ldo_clk)
alter iload dc=10m
op
let vout_10ma_v = v(vout)
let pass_id_ma = 1000*@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id]
print vout_10ma_v pass_id_ma
noise v(vout) vdd dec 20 300k 10meg
setplot noise3
let nv = onoise_spectrum*1e9
let noise_max_10ma_nv = vecmax(nv)
let noise_300k_10ma_nv = nv[0]
let noise_10m_10ma_nv = nv[length(nv)-1]
print noise_max_10ma_nv noise_300k_10ma_nv noise_10m_10ma_nv
setplot noise4
let noise_rms_10ma_uv = onoise_total*1e6
print noise_rms_10ma_uv
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
