* peak_det stand-in: an ideal rectifier onto a held node, threshold a fixed fraction of vosc
* ports: vosc vss tp tn vpk vth vbn (vbn: the bias unit, which the architecture feeds to the detector)
* vpk = 0.4 V plus the larger tank swing above the common mode (vosc/2), held on 1 pF with a
* 100 ns decay; vth = 0.4 V plus 0.15 vosc (a 0.21 V threshold at vosc = 1.40 V).
.subckt peak_det vosc vss tp tn vpk vth vbn
Bch vss vpk I = {1m*max(0, max(v(tp,vss), v(tn,vss)) - v(vosc,vss)/2 - (v(vpk,vss) - 0.4))}
Cpk vpk vss 1p
Rpk vpk vss 100k
Bth vth vss V = {0.4 + 0.15*v(vosc,vss)}
.ends peak_det
