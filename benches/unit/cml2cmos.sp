* cml2cmos unit bench: duty cycle at 1.6 GHz (after div_cml2) and 3.2 GHz (after tank_buf), current, delay
* The tank drives tank_buf; tank_buf drives div_cml2 and the output path's converter (xc2), which
* drives clk_driver (its first inverter is 10 um of gate; 200 fF at clk_out); div_cml2 drives the
* divider path's converter (xc1), which drives the first div_tspc2's clock (6 um of gate).
* divpath figures are xc1 at fin/2, outpath figures xc2 at fin; k = 5 adds 5 fF to each output
* (wiring). Each converter has its own vclk source for its current. Duty is the high time over
* the period at vclk/2, averaged over 4 periods after 24 ns (the input coupling settles with a
* 6 ns time constant). Delay is from the differential input crossing to out at vclk/2, rising and
* falling edges averaged.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/tank_buf.spice
.include ../../blocks/div_cml2.spice
.include ../../blocks/cml2cmos.spice
.include ../../blocks/div_tspc2.spice
.include ../../blocks/clk_driver.spice

.param amp=0.3 fin=3.2e9 vck=1.40 cw=1a
* the 1.8 V rail (power is counted from it, through ldo_clk), one vclk source a cell, and one
* (vckt) shared by the two load cells; cw is extra wiring on each converter output
vvdd vdd 0 {vdd}
vckb vckb 0 {vck}
vckd vckd 0 {vck}
vck1 vck1 0 {vck}
vck2 vck2 0 {vck}
* bias: an ideal 20 uA into one diode-connected unit device; the tank: an ideal differential sine
ibn vdd vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vtp tp 0 sin(0.7 {amp} {fin})
vtn tn 0 sin(0.7 {-amp} {fin})
xbuf vckb 0 tp tn bp bn vbn tank_buf
xdiv vckd 0 bp bn dp dn vbn div_cml2
xc1 vck1 0 dp dn o1 cml2cmos
xt1 vckt 0 o1 q1 div_tspc2
c1 o1 0 {cw}
xc2 vck2 0 bp bn o2 cml2cmos u=24
xdrv vckt vdd 0 o2 cko clk_driver
ckl cko 0 200f
c2 o2 0 {cw}
vckt vckt 0 {vck}
.option method=trap

.control
set num_threads=1
* k = 1: 0.3 V peak, 3.2 GHz, vclk 1.40 V; 2, 3: vclk 1.36 and 1.44 V; 4: 0.6 V peak;
* 5: 5 fF of wiring on each output; 6, 7: tank at 2.6 and 4.0 GHz
foreach k 1 2 3 4 5 6 7
  set a = 0.3
  set f = 3.2e9
  set v = 1.40
  set c = 1a
  set tag = "base"
  if $k = 2
    set v = 1.36
    set tag = "vclk136"
  end
  if $k = 3
    set v = 1.44
    set tag = "vclk144"
  end
  if $k = 4
    set a = 0.6
    set tag = "tank0p6"
  end
  if $k = 5
    set c = 5f
    set tag = "wire5f"
  end
  if $k = 6
    set f = 2.6e9
    set tag = "tank2g6"
  end
  if $k = 7
    set f = 4.0e9
    set tag = "tank4g0"
  end
  alterparam amp = $a
  alterparam fin = $f
  alterparam vck = $v
  alterparam cw = $c
  reset
  tran 2p 30n 0 4p
  let vh = $v/2
  let vi1 = v(dp)-v(dn)
  let vi2 = v(bp)-v(bn)
  let t2f = 1/$f
  let t1f = 2/$f
  * --- divider path, xc1, fin/2 ---
  meas tran ar1 when v(o1)=vh rise=1 td=24n
  meas tran ar3 when v(o1)=vh rise=3 td=24n
  meas tran ar5 when v(o1)=vh rise=5 td=24n
  meas tran af1 when v(o1)=vh fall=1 td=ar1
  meas tran af3 when v(o1)=vh fall=1 td=ar3
  let duty1 = ((af1-ar1)+(af3-ar3))/2/((ar5-ar1)/4)*100
  meas tran ia avg i(vck1) from=24n to=30n
  meas tran ir when vi1=0 rise=1 td=24n
  meas tran ifl when vi1=0 fall=1 td=24n
  meas tran orr when v(o1)=vh rise=1 td=ir
  meas tran off when v(o1)=vh fall=1 td=ifl
  let dly1 = ((orr-ir)+(off-ifl))/2*1e12
  * --- output path, xc2, fin ---
  meas tran br1 when v(o2)=vh rise=1 td=24n
  meas tran br3 when v(o2)=vh rise=3 td=24n
  meas tran br5 when v(o2)=vh rise=5 td=24n
  meas tran bf1 when v(o2)=vh fall=1 td=br1
  meas tran bf3 when v(o2)=vh fall=1 td=br3
  let duty2 = ((bf1-br1)+(bf3-br3))/2/((br5-br1)/4)*100
  meas tran ib avg i(vck2) from=24n to=30n
  meas tran jr when vi2=0 rise=1 td=24n
  meas tran jfl when vi2=0 fall=1 td=24n
  meas tran prr when v(o2)=vh rise=1 td=jr
  meas tran pff when v(o2)=vh fall=1 td=jfl
  let dly2 = ((prr-jr)+(pff-jfl))/2*1e12
  meas tran vddv avg v(vdd) from=24n to=30n
  let f1g = 4/(ar5-ar1)/1e9
  let f2g = 4/(br5-br1)/1e9
  echo "duty_divpath_pct_$tag = $&duty1"
  echo "duty_outpath_pct_$tag = $&duty2"
  echo "fout_divpath_ghz_$tag = $&f1g"
  echo "fout_outpath_ghz_$tag = $&f2g"
  if $k = 1
    let i1 = -ia*1e3
    let i2 = -ib*1e3
    let p1 = i1*vddv
    let p2 = i2*vddv
    echo "i_divpath_ma = $&i1"
    echo "i_outpath_ma = $&i2"
    echo "p_divpath_mw = $&p1"
    echo "p_outpath_mw = $&p2"
  end
  if $k < 4
    echo "delay_divpath_ps_$tag = $&dly1"
    echo "delay_outpath_ps_$tag = $&dly2"
  end
  if $k = 2
    set a136 = "$&dly1"
    set b136 = "$&dly2"
  end
  if $k = 3
    set a144 = "$&dly1"
    set b144 = "$&dly2"
  end
end
let s1 = ($a144 - $a136)/0.08
let s2 = ($b144 - $b136)/0.08
echo "dly_sens_divpath_ps_v = $&s1"
echo "dly_sens_outpath_ps_v = $&s2"
.endc
.end
