* pinclock pushing bench: the oscillator's pushing by path (modes pushing and pushing_tail of benches/pll.py)
* The extracted osc_core on the coil with vosc split into one ideal source a path: benches/pllbench/pushing.py
* generates osc_core_paths (PATHS) from the extraction, each device's vosc terminal moved to its path's port;
* the wiring capacitors to vosc stay on vosc. Each run starts from rest at the trimmed codes with a kick;
* the AC runs at the operating point give the excess gain.
.include @HEADER@
.include @NETLIST@
.include @PATHS@

.param vosc_v=1.40
.param dpair=0 dswitch=0 dinverter=0 dbias=0 dwell=0 dband=0 dtank=0 dwire=0 dgate=0 vbias=0
Vdd vdd 0 {vdd}
* core's supply and one source a path
Vosc vosc 0 {vosc_v + dwire}
Vpair vosc_pair 0 {vosc_v + dpair}
Vswitch vosc_switch 0 {vosc_v + dswitch}
Vinverter vosc_inverter 0 {vosc_v + dinverter}
Vbias vosc_bias 0 {vosc_v + dbias}
Vwell vosc_well 0 {vosc_v + dwell}
Vband vosc_band 0 {vosc_v + dband}
Vtank vosc_tank 0 {vosc_v + dtank}
* the finger switches' on-state gate in mode pushing_tail: vbias under vosc
Vgate vosc_gate 0 {vosc_v + dgate - vbias}
xcoil tp tn 0 coil
xosc tp tn vosc vosc_pair vosc_switch vosc_inverter vosc_bias vosc_well vosc_band vosc_tank vosc_gate 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core_paths
Vtune vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vf0 f0 0 {vdd}
Vf1 f1 0 {vdd}
Vf2 f2 0 {vdd}
Vf3 f3 0 {vdd}
Bvd vd 0 V = {v(tp) - v(tn)}
Ikick 0 tp pulse(0 300u 0.2n 10p 10p 50p 1)
* a differential port of 0.5 A for the excess gain's AC runs
Iap 0 tp dc 0 ac 0.5
Ian tn 0 dc 0 ac 0.5
.option method=trap klu
.save v(vd) v(xosc.vd) v(xosc.va) v(xosc.gap) v(xosc.gbp) i(vswitch)

.end
