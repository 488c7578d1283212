* ldo unit bench, noise: output noise density from 0.3 to 10 MHz at 4 and 10 mA, and at 1 MHz with the
* oscillator's load, by source (default solver)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ldo.spice
vdd vdd 0 dc {vdd} ac 1
ven en 0 dc {vdd}
xdut vdd 0 vout vbn en pgood ldo
iload vout 0 dc 4m
* oscillator's load: the core's mean current at tt and its change with vosc (model bench, two-block runs)
.param iosc=4.4m gosc=8.5m
vosel osel 0 dc 0
bosc vout 0 I = {v(osel)*(iosc + gosc*(v(vout) - 1.4))}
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
* oscillator's load (ldo_osc)
alter iload dc=0
alter vosel dc=1
op
let vout_osc_v = v(vout)
print vout_osc_v
noise v(vout) vdd lin 1 1meg 1meg 1
setplot noise5
let noise_1m_osc_nv = onoise_spectrum*1e9
print noise_1m_osc_nv
* by source at 1 MHz: input pair, mirror, divider, lag resistor, bias (reference, filter, tail, follower sink), follower and pass,
* feed-forward resistors
let src_pair_nv = 1e9*sqrt(onoise.m.xdut.xmea.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xmeb.msky130_fd_pr__nfet_01v8_lvt^2)
let src_mirror_nv = 1e9*sqrt(onoise.m.xdut.xmed.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xmeo.msky130_fd_pr__pfet_01v8_lvt^2)
let div2 = onoise_r.xdut.xr1.rbody^2 + onoise_r.xdut.xr1.rhead^2 + onoise_r.xdut.xr2.rbody^2 + onoise_r.xdut.xr2.rhead^2
let src_divider_nv = 1e9*sqrt(div2 + onoise_r.xdut.xr3.rbody^2 + onoise_r.xdut.xr3.rhead^2)
let src_lag_nv = 1e9*sqrt(onoise_r.xdut.xrz.rbody^2 + onoise_r.xdut.xrz.rhead^2)
let ref2 = onoise.m.xdut.xmn1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmn2.msky130_fd_pr__nfet_01v8^2
let ref2 = ref2 + onoise.m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt^2
let ref2 = ref2 + onoise_r.xdut.xrb.rbody^2 + onoise_r.xdut.xrb.rhead^2 + onoise_r.xdut.xrf.rbody^2 + onoise_r.xdut.xrf.rhead^2
let ref2 = ref2 + onoise.m.xdut.xmet.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmfs.msky130_fd_pr__nfet_01v8^2
let src_bias_nv = 1e9*sqrt(ref2)
let src_pass_nv = 1e9*sqrt(onoise.m.xdut.xmf.msky130_fd_pr__nfet_03v3_nvt^2 + onoise.m.xdut.xmp.msky130_fd_pr__pfet_01v8^2)
let ff2 = onoise_r.xdut.xrck.rbody^2 + onoise_r.xdut.xrck.rhead^2
let src_ff_nv = 1e9*sqrt(ff2 + onoise_r.xdut.xrm.rbody^2 + onoise_r.xdut.xrm.rhead^2)
print src_pair_nv src_mirror_nv src_divider_nv src_lag_nv src_bias_nv src_pass_nv src_ff_nv
shell python3 $ROOT/benches/unit/ldo_cpu.py
.endc
.end
