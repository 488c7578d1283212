* comparator unit bench: input capacitance seen by vtune in the window comparators, and balanced
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/comparator.spice
* run by hand at tt's 1.80 V; signoff sets each corner's vdd after this line
.param vdd=1.8

vdd vdd 0 {vdd}
vclk clk 0 0
* vt_lo: inp = vlo = 0.3 V, inn = vtune
vlo lo 0 0.30
vt1 t1 0 dc 0.9 ac 1
x1 vdd 0 lo t1 clk o1 comparator
* vt_hi: inp = vtune, inn = vhi = 1.5 V
vhi hi 0 1.50
vt2 t2 0 dc 0.9 ac 1
x2 vdd 0 t2 hi clk o2 comparator
* balanced at 0.9 V (the worst case: both pairs on, one input moving)
vb3 b3 0 0.9
vt3 t3 0 dc 0.9 ac 1
x3 vdd 0 t3 b3 clk o3 comparator

.control
set num_threads=1
* C = Im(Y)/omega at 10 MHz, vtune at 0.4, 0.9 and 1.4 V
ac lin 1 10e6 10e6
let c_vtlo_0p9_ff = -imag(i(vt1))/(2*pi*10e6)*1e15
let c_vthi_0p9_ff = -imag(i(vt2))/(2*pi*10e6)*1e15
let c_bal_0p9_ff = -imag(i(vt3))/(2*pi*10e6)*1e15
alter vt1 dc = 0.4
alter vt2 dc = 0.4
ac lin 1 10e6 10e6
let c_vtlo_0p4_ff = -imag(i(vt1))/(2*pi*10e6)*1e15
let c_vthi_0p4_ff = -imag(i(vt2))/(2*pi*10e6)*1e15
alter vt1 dc = 1.4
alter vt2 dc = 1.4
ac lin 1 10e6 10e6
let c_vtlo_1p4_ff = -imag(i(vt1))/(2*pi*10e6)*1e15
let c_vthi_1p4_ff = -imag(i(vt2))/(2*pi*10e6)*1e15
* gather in this plot; the pair on vtune in lock (vtune = 0.9 V) and the largest over 0.4..1.4 V
let c_vtlo_0p9_ff = ac1.c_vtlo_0p9_ff
let c_vthi_0p9_ff = ac1.c_vthi_0p9_ff
let c_bal_0p9_ff = ac1.c_bal_0p9_ff
let c_vtlo_0p4_ff = ac2.c_vtlo_0p4_ff
let c_vthi_0p4_ff = ac2.c_vthi_0p4_ff
let c_window_0p9_ff = c_vtlo_0p9_ff + c_vthi_0p9_ff
let c_window_max_ff = max(max(c_vtlo_0p4_ff + c_vthi_0p4_ff, c_window_0p9_ff), c_vtlo_1p4_ff + c_vthi_1p4_ff)
print c_vtlo_0p4_ff c_vtlo_0p9_ff c_vtlo_1p4_ff c_vthi_0p4_ff c_vthi_0p9_ff c_vthi_1p4_ff c_bal_0p9_ff
print c_window_0p9_ff c_window_max_ff
.endc
.end
