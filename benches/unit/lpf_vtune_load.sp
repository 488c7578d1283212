* lpf derivation input: the vtune node's own capacitance, the oscillator running (design review R1)
* The oscillator on an ideal 1.40 V at the band and finger code given below; vtune held at vt by
* 1 Mohm; 20 ns of a 5 uA current moves it, and C = 100 fC over the step of its mean.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.param vt=1.1 band=10 fing=10
Vosc vosc 0 1.40
xcoil tp tn 0 coil
xosc tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
Vf0 f0 0 {vdd*(fing - 2*floor(fing/2))}
Vf1 f1 0 {vdd*(floor(fing/2) - 2*floor(fing/4))}
Vf2 f2 0 {vdd*(floor(fing/4) - 2*floor(fing/8))}
Vf3 f3 0 {vdd*floor(fing/8)}
Vset set 0 {vt}
Rset set vtune 1meg
Ipulse 0 vtune pulse(0 5u 40n 10p 10p 20n 1)
Ikick 0 tp pulse(0 100u 0.2n 10p 10p 50p 1)
.option method=trap klu
.tran 6p 80n 0 6p
.meas tran vbefore avg v(vtune) from=30n to=40n
.meas tran vafter avg v(vtune) from=65n to=75n
.meas tran ampl pp v(tp) from=30n to=40n
.meas tran c_vtune_pf param='100e-15/(vafter - vbefore)*1e12'
.end
