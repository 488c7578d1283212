* pinclock_analog: the whole analog loop, wired as in pinclock: architecture, section Loop
* ports: vdd vss ref clk_out en_osc en_clk pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold
*        amp_ok vt_lo vt_hi wide_out div8_out ref_dig
* Not a listed cell: the level above the leaf cells, which decks include. The logic drives the
* band (b), finger (f), hold and enable ports, and reads pgood, amp_ok, vt_lo, vt_hi, wide_out,
* div8_out and ref_dig; every one of them is 0/vdd. Levels and bias are those of "pinclock: block
* interfaces".
.subckt pinclock_analog vdd vss ref clk_out en_osc en_clk pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold
+ amp_ok vt_lo vt_hi wide_out div8_out ref_dig

* ---- supplies: one regulator for the oscillator, one for every edge of the clock path ----
xldo_osc vdd vss vosc vbn_osc en_osc pgood_osc ldo
xldo_clk vdd vss vclk vbn_clk en_clk pgood_clk ldo

* ---- oscillator, its coil, its amplitude detector ----
xcoil tp tn vss coil
xosc tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpk vosc vss tp tn vpk vth vbn_osc peak_det
xamp vdd vss vpk vth ref_dig amp_ok comparator

* ---- clock path on vclk: tank buffer, CML divide-by-2, four TSPC divide-by-2 (N = 32) ----
xtb vclk vss tp tn bp bn vbn_clk tank_buf
xdcml vclk vss bp bn dcp dcn vbn_clk div_cml2
xc2c_div vclk vss dcp dcn d2 cml2cmos
xt1 vclk vss d2 d4 div_tspc2
xt2 vclk vss d4 d8 div_tspc2
xt3 vclk vss d8 d16 div_tspc2
xt4 vclk vss d16 div div_tspc2
* wire past what a cell's own output capacitor holds (20 um to the next stage): d8 runs 20 um on to the
* divide-by-8 tap's shifter, div 40 um to the detector (0.1 fF/um; "pinclock: CMOS clock-path notes",
* section Wire loads)
cw_d8 d8 vss 2f
cw_div div vss 2f

* ---- output path: the tank buffer's second load, to the ADC's clock input ----
* the output path's converter at 3.2 GHz: 24 gain-stage units against the divider path's 16 (blocks/cml2cmos.spice)
xc2c_out vclk vss bp bn cko cml2cmos u=24
xdrv vclk vdd vss cko clk_out clk_driver

* ---- reference: one receiver on vclk for the detector; one on vdd, always on, for the logic and
*      the comparators, so that nothing that turns the regulators on waits for vclk
*      (second review of the plan, case 2); lo, the wire from out: 200 um from ref_dig to the logic ----
xrx vclk vss ref refc ref_rx
xrx_dig vdd vss ref ref_dig ref_rx lo=200

* ---- detector on vclk, its outputs shifted to the pump on vdd (design review R6) ----
xpfd vclk vss refc div up upb dn dnb wide hold pfd
* The oscillator's gain is negative (the varactor's capacitance rises with vtune): a late divided
* clock (up) must lower vtune, so up drives the pump's sink and dn its source (design review R5).
* the shifters' last stages sized for the pump's switch gates at icp = 2000 uA (u = 80): 0.31 pF on
* cp_dn and cp_dnb (its down switches), 1.44 pF on cp_up and cp_upb (its up switches); k3 and k4
* are those sized at u = 56 times 80/56, so the edges at the switch gates keep their speed
* (blocks/lvlshift.spice)
xls_up vclk vdd vss up cp_dn lvlshift k3=3 k4=13
xls_upb vclk vdd vss upb cp_dnb lvlshift k3=3 k4=13
xls_dn vclk vdd vss dn cp_up lvlshift k3=9 k4=51
xls_dnb vclk vdd vss dnb cp_upb lvlshift k3=9 k4=51
xls_d8 vclk vdd vss d8 div8_out lvlshift
xls_wide vclk vdd vss wide wide_out lvlshift

* ---- pump and filter; the pump's current reference is vclk, the regulators' reference times a
*      fixed ratio. icp = 2000 uA: with the drawn core and the cells' wire loads the detector and
*      pump deliver only 0.55-0.69 of their DC current per second of phase error in lock at 1400 uA
*      (0.49-0.69 at 2000 uA; their charge in a cycle against the phase error, the model's qcp
*      rows) and the core's gain there is 186-221 MHz/V, so at 1400 uA the loop crossed at
*      1.05-1.50 MHz; with 2000 uA and blocks/lpf.spice's R1 and C2 it crosses at 1.50-2.39 MHz
*      (pinclock: design failures, the loop, item 21) ----
xcp vdd vss cp_up cp_upb cp_dn cp_dnb cpout vbn_clk vclk cp icp=2000u
xlpf cpout vtune vss vdd hold vmid vlo vhi en_osc pgood_osc lpf

* ---- vtune window (design review R4) ----
xvt_lo vdd vss vlo vtune ref_dig vt_lo comparator
xvt_hi vdd vss vtune vhi ref_dig vt_hi comparator
.ends pinclock_analog
