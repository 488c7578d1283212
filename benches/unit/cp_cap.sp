* cp unit bench: the output's own capacitance with both off (it counts in the filter's C2)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/cp.spice
* run by hand at tt's 1.80 V; signoff sets each corner's vdd after this line
.param vdd=1.8
* the pump current the top level sets from the loop derivation (the cell's default is 200 uA)
.param icp=804u

ib 0 vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vref vref 0 1.40
vdd vdd 0 {vdd}
* both off: up = dn = 0, upb = dnb = vdd
vo o 0 dc 0.9 ac 1
xcp vdd 0 0 vdd 0 vdd o vbn vref cp icp={icp}

.control
set num_threads=1
* C = Im(Y)/omega at 10 MHz (near the loop's poles); the conductance is printed beside it
ac lin 1 10e6 10e6
let c_out_0p9_ff = -imag(i(vo))/(2*pi*10e6)*1e15
let g_out_0p9_us = -real(i(vo))*1e6
alter vo dc = 0.4
ac lin 1 10e6 10e6
let c_out_0p4_ff = -imag(i(vo))/(2*pi*10e6)*1e15
alter vo dc = 1.4
ac lin 1 10e6 10e6
let c_out_1p4_ff = -imag(i(vo))/(2*pi*10e6)*1e15
* gather the three points in this plot
let c_out_0p9_ff = ac1.c_out_0p9_ff
let c_out_0p4_ff = ac2.c_out_0p4_ff
let g_out_0p9_us = ac1.g_out_0p9_us
let c_out_max_ff = max(max(c_out_0p9_ff, c_out_0p4_ff), c_out_1p4_ff)
print c_out_0p4_ff c_out_0p9_ff c_out_1p4_ff c_out_max_ff g_out_0p9_us
.endc
.end
