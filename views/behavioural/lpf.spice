* lpf stand-in: the third-order filter in ideal elements, hold as switches to an ideal buffer of
* vmid (C1, in and vtune, as the transistor cell) that runs while pgood_osc is high, vtune pulled
* to vss while en_osc is low, an ideal ladder
* ports: in vtune vss vdd hold vmid vlo vhi en_osc pgood_osc
* The values are those of blocks/lpf.spice (see the derivation there); c2 is its MIM, the pump's own
* capacitance being in the pump's stand-in. C3 is the varactors' own
* capacitance, which the oscillator's stand-in puts on vtune, as in the transistor filter.
.subckt lpf in vtune vss vdd hold vmid vlo vhi en_osc pgood_osc r1=1.539k c1=254.3p c2=10.13p r3=0.736k
R1 in c1top {r1}
C1 c1top vss {c1}
C2 in vss {c2}
R3 in vtune {r3}
.model lpf_sw sw(vt=0.9 vh=0.05 ron=200 roff=1e12)
Shc1 c1top vmb hold vss lpf_sw
Shin in vmb hold vss lpf_sw
Shvt vtune vmb hold vss lpf_sw
* the buffer while pgood_osc is high; otherwise vmb rests on vmid through 200 kohm
Bbuf vbuf vss V = {v(vmid,vss)}
Sbuf vbuf vmb pgood_osc vss lpf_sw
Rmb vmb vmid 200k
* idle: vtune to vss while en_osc is low
.model lpf_idle sw(vt=-0.9 vh=0.05 ron=3k roff=1e12)
Spd vtune vss vss en_osc lpf_idle
Bmid vmid vss V = {v(vdd,vss)/2}
Blo vlo vss V = {v(vdd,vss)/6}
Bhi vhi vss V = {v(vdd,vss)*5/6}
.ends lpf
