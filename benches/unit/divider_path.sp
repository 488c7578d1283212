* divider path, tank to detector: tank_buf, div_cml2, cml2cmos and four div_tspc2 on an ideal tank
* The tank is an ideal differential sine at 0.70 V common mode, 0.5 V peak a side; vclk 1.40 V;
* vbn from 20 uA into one unit device. Prints the divided period over 4 cycles, which is
* 10.000 ns at 3.2 GHz when the chain divides by 32, and the ratio it gives.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/tank_buf.spice
.include ../../blocks/div_cml2.spice
.include ../../blocks/cml2cmos.spice
.include ../../blocks/div_tspc2.spice
.include ../../blocks/clk_driver.spice
.param ftank=3.2e9 amp=0.5
Vclk vclk 0 1.40
Vdd vdd 0 {vdd}
Ib 0 vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vtp tp 0 sin(0.70 {amp} {ftank} 0 0 0)
Vtn tn 0 sin(0.70 {amp} {ftank} 0 0 180)
xtb vclk 0 tp tn bp bn vbn tank_buf
xdcml vclk 0 bp bn dcp dcn vbn div_cml2
xc2c vclk 0 dcp dcn d2 cml2cmos
xt1 vclk 0 d2 d4 div_tspc2
xt2 vclk 0 d4 d8 div_tspc2
xt3 vclk 0 d8 d16 div_tspc2
xt4 vclk 0 d16 div div_tspc2
cw_d8 d8 0 2f
cw_div div 0 2f
* the output path's converter and driver load tank_buf as in the whole deck
xc2o vclk 0 bp bn cko cml2cmos u=24
xdrv vclk vdd 0 cko clk_out clk_driver
Cadc clk_out 0 200f
.option method=trap
.tran 6p 80n 0 6p
* four periods, from the 3rd to the 7th rising edge: at ss_cold the first divided edge comes at about
* 11.5 ns, so an 8th edge falls past the run's 80 ns
.meas tran ta when v(div)=0.7 rise=3
.meas tran tb when v(div)=0.7 rise=7
.meas tran period_ns param='(tb - ta)/4*1e9'
.meas tran ratio param='(tb - ta)/4*ftank'
.end
