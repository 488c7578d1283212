* unit bench: coil impedance and Q at 3.2 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.param coil_q=10
xl a b 0 coil
vb b 0 dc 0
ia 0 a dc 0 ac 1
.ac lin 1 3.2e9 3.2e9
.control
run
let z = v(a)
let q = imag(z)/real(z)
print q
.endc
.end
