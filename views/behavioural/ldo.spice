* ldo stand-in: an ideal regulator with a real bias device
* ports: vdd vss vout vbn en pgood
* vout = vout_v while en is high, through 0.1 ohm; pgood when vout is within 5% of vout_v.
* vbn is the gate of one unit NMOS mirror device (nfet_01v8 w=2 l=1) fed 20 uA, so that transistor
* cells fed from this stand-in get the bias the real regulator gives them.
.subckt ldo vdd vss vout vbn en pgood vout_v=1.40
Bset set vss V = {vout_v*0.5*(1 + tanh((v(en,vss) - 0.9)/0.05))}
Rset set vout 0.1
Bpg pgood vss V = {v(vdd,vss)*(abs(v(vout,vss) - vout_v) < 0.05*vout_v)}
Ibn vdd vbn 20u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends ldo
