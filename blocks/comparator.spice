* comparator: rail-to-rail clocked comparator (draft 2: native + lvt NMOS pairs, folded)
* ports: vdd vss inp inn clk out
.subckt comparator vdd vss inp inn clk out
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=186.0
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
xmbn vc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
xmbd vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=1
xrc vb vc vss sky130_fd_pr__res_high_po w=0.35 l=35.2
xma1 f1 inp ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2
xma2 f2 inn ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2
xmat ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xmn1 f1 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2
xmn2 f2 inn tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xmt1 f1 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=6 mult=6
xmt2 f2 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=6 mult=6
xmc1 g1 vc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=3 mult=3
xmc2 g2 vc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=3 mult=3
xmbc1 g1 vb k1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=8 mult=8
xmbc2 g2 vb k2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=8 mult=8
xmb1 k1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6
xmb2 k2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6
xmt1p s1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt2p x clk s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt3n x g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt4p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt5n y x s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt6n s2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt7p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt8n qb clk s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt9n s3 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends comparator
