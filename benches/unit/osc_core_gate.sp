* osc_core_gate: the varactor gate network seen from vtune (design review of the first cut, F12)
* Small signal at the operating point (band 8, finger code 9, vtune 0.9 V, the tank at rest on its coil): the
* voltage that sets each varactor part's capacitance is vtune - v(gate), and the gate network makes its transfer
* from vtune H(f) = 1 - v(gate)/v(vtune) a pole-zero pair: 1 at low frequency, 1 - Cv/(Cc + Cv) above the pole.
* Printed for parts A and B: H's high-frequency level (mean over 100-300 MHz), the frequency where |H| is halfway
* (geometric) between 1 and that level (the pair's centre, just above its pole), and |H| and its phase at the
* loop's 2 MHz crossover. At rest the varactor's capacitance is the small-signal one at the gate's DC bias; the
* running oscillator's mean capacitance differs (the oscillator notes compare them).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.param vdd=1.8 coil_q=10
vdd vdd 0 {vdd}
vosc vosc 0 1.40
vt vtune 0 dc 0.9 ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vf0 f0 0 {vdd}
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 {vdd}
xl tp tn 0 coil
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
.control
set num_threads=1
op
let vdv = v(xo.vd)
let vav = v(xo.va)
echo "bias_vd_v = $&vdv"
echo "bias_va_v = $&vav"
ac dec 50 1e5 1e9
let ha = 1 - v(xo.gap)
let hb = 1 - v(xo.gbp)
let ga = abs(ha)
let gb = abs(hb)
let pa = 180/pi*cph(ha)
let pb = 180/pi*cph(hb)
meas ac hfa avg ga from=1e8 to=3e8
meas ac hfb avg gb from=1e8 to=3e8
meas ac g2a find ga at=2e6
meas ac g2b find gb at=2e6
meas ac p2a find pa at=2e6
meas ac p2b find pb at=2e6
let mida = sqrt(hfa)
let midb = sqrt(hfb)
meas ac fca when ga=mida cross=1
meas ac fcb when gb=midb cross=1
let fcam = fca/1e6
let fcbm = fcb/1e6
echo "part_a_hf_level = $&hfa"
echo "part_a_centre_mhz = $&fcam"
echo "part_a_gain_2mhz = $&g2a"
echo "part_a_phase_2mhz_deg = $&p2a"
echo "part_b_hf_level = $&hfb"
echo "part_b_centre_mhz = $&fcbm"
echo "part_b_gain_2mhz = $&g2b"
echo "part_b_phase_2mhz_deg = $&p2b"
let fcmin = fcam
if fcbm < fcam
  let fcmin = fcbm
end
echo "gate_centre_min_mhz = $&fcmin"
.endc
.end
