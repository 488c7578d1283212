* coil: the tank inductor as a pi model (see pinclock: architecture, section 3)
* ports: a b vss
* The only cell of ideal elements: the coil lies outside the drawn core. Its Q at 3.2 GHz is the
* corner parameter coil_q (pinclock: specification, section Definitions), which sets the series loss.
.subckt coil a b vss
* L = 1.5 nH: with about 1.65 pF across the tank it resonates at 3.2 GHz
L1 a m 1.5n
* series R = omega*L/Q at 3.2 GHz: 30.2 ohm / coil_q (3.0 ohm at Q = 10)
R1 m b {2*3.14159265*3.2e9*1.5e-9/coil_q}
* 25 fF to vss at each end: the coil's capacitance to the substrate, split in two
C1 a vss 25f
C2 b vss 25f
.ends coil
