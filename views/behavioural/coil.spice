* coil stand-in: series L and R only, without the shunt capacitance of the pi model
* ports: a b vss
* The coil is ideal elements in its own view too; this stand-in drops the 25 fF ends, which the
* behavioural oscillator does not need (its frequency is tabulated, not resonated).
.subckt coil a b vss
L1 a m 1.5n
R1 m b {2*3.14159265*3.2e9*1.5e-9/coil_q}
.ends coil
