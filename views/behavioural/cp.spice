* cp stand-in: ideal steered currents with a soft compliance at the rails
* ports: vdd vss up upb dn dnb out vbn vref
* Icp = icp while up (sourced) or dn (sunk) is above vdd/2; the current fades within 0.1 V
* of either rail, as a cascoded source would. 1.42 pF stands for the pump's own output capacitance
* at icp = 1160 uA (benches/unit/cp_cap.sp); the stand-in serves operating points only.
.subckt cp vdd vss up upb dn dnb out vbn vref icp=200u
Bout vss out I = {icp*(0.5*(1 + tanh((v(up,vss) - v(vdd,vss)/2)/0.05))*tanh(max(v(vdd,out) - 0.1, 0)/0.05)
+ - 0.5*(1 + tanh((v(dn,vss) - v(vdd,vss)/2)/0.05))*tanh(max(v(out,vss) - 0.1, 0)/0.05))}
Cout out vss 1.42p
.ends cp
