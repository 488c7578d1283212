* div_cml2 unit bench: division from 2.6 to 4.0 GHz driven by tank_buf, self-oscillation, current, delay
* The divider is driven by tank_buf from an ideal tank and loaded as on chip: its outputs by one
* cml2cmos (5 fF, the first div_tspc2's clock); tank_buf also drives the output path's converter.
* div_ratio_* is fin / fout over the last 5 ns (2.000 when dividing); fso_ghz is the divider's own
* frequency with the tank at rest (tank_buf outputs balanced).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/tank_buf.spice
.include ../../blocks/div_cml2.spice
.include ../../blocks/cml2cmos.spice

.param amp=0.3 fin=3.2e9 vck=1.40
vvdd vdd 0 {vdd}
vckb vckb 0 {vck}
vckd vckd 0 {vck}
vckc vckc 0 {vck}
ibn vdd vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vtp tp 0 sin(0.7 {amp} {fin})
vtn tn 0 sin(0.7 {-amp} {fin})
xbuf vckb 0 tp tn bp bn vbn tank_buf
xdut vckd 0 bp bn dp dn vbn div_cml2
xc1 vckc 0 dp dn o1 cml2cmos
c1 o1 0 5f
xc2 vckc 0 bp bn o2 cml2cmos u=24
c2 o2 0 10f
.option method=trap

.control
set num_threads=1
set allok = 1
* tail nodes at the operating point (tank at rest, both clock sides balanced)
op
let tail_div_v = v(xdut.tm)
echo "tail_div_v = $&tail_div_v"
* k = 1-3: 0.3 V peak at 2.6, 3.2, 4.0 GHz; 4-6: 0.6 V peak; 7: tank at rest (self-oscillation);
* 8, 9: vclk 1.36 and 1.44 V at 3.2 GHz (delay sensitivity); 10, 11: vclk 1.36 V at 4.0 and 2.6 GHz
foreach k 1 2 3 4 5 6 7 8 9 10 11
  set a = 0.3
  set f = 3.2e9
  set v = 1.40
  set tag = "3g2_0p3"
  if $k = 1
    set f = 2.6e9
    set tag = "2g6_0p3"
  end
  if $k = 3
    set f = 4.0e9
    set tag = "4g0_0p3"
  end
  if $k = 4
    set a = 0.6
    set f = 2.6e9
    set tag = "2g6_0p6"
  end
  if $k = 5
    set a = 0.6
    set tag = "3g2_0p6"
  end
  if $k = 6
    set a = 0.6
    set f = 4.0e9
    set tag = "4g0_0p6"
  end
  if $k = 7
    set a = 0
  end
  if $k = 8
    set v = 1.36
    set tag = "3g2_vclk136"
  end
  if $k = 9
    set v = 1.44
    set tag = "3g2_vclk144"
  end
  if $k = 10
    set v = 1.36
    set f = 4.0e9
    set tag = "4g0_vclk136"
  end
  if $k = 11
    set v = 1.36
    set f = 2.6e9
    set tag = "2g6_vclk136"
  end
  alterparam amp = $a
  alterparam fin = $f
  alterparam vck = $v
  reset
  tran 2p 15n 0 4p
  let vo = v(dp)-v(dn)
  let vc = v(bp)-v(bn)
  meas tran t1 when vo=0 rise=1 td=10.05n
  meas tran t5 when vo=0 rise=5 td=10.05n
  meas tran omax max vo from=10n to=15n
  meas tran omin min vo from=10n to=15n
  meas tran idv avg i(vckd) from=10n to=15n
  meas tran vddv avg v(vdd) from=10n to=15n
  let fout = 4/(t5-t1)
  let sw = (omax-omin)*1e3
  if $k = 7
    let fso_ghz = fout/1e9
    let fso_in_ghz = 2*fso_ghz
    echo "fso_ghz = $&fso_ghz"
    echo "fso_in_ghz = $&fso_in_ghz"
    echo "div_swing_fso_mv = $&sw"
  else
    let ratio = $f/fout
    echo "div_ratio_$tag = $&ratio"
    echo "div_swing_mv_$tag = $&sw"
    if abs(ratio-2) > 0.002
      set allok = 0
    end
  end
  if $k = 2
    meas tran tailsw avg v(xdut.tm) from=10n to=15n
    echo "tail_div_switching_v = $&tailsw"
    let i_div_ma = -idv*1e3
    let p_div_mw = i_div_ma*vddv
    echo "i_div_cml2_ma = $&i_div_ma"
    echo "p_div_cml2_mw = $&p_div_mw"
  end
  if $k > 7
    let tck = 1/$f
    meas tran c1 when vc=0 fall=1 td=10.05n
    meas tran r1 when vo=0 rise=1 td=10.05n
    meas tran f1 when vo=0 fall=1 td=10.05n
    let dr = r1-c1
    let df = f1-c1
    let dr = dr - tck*floor(dr/tck)
    let df = df - tck*floor(df/tck)
    let dly = (dr+df)/2*1e12
    if $k = 8
      set d136 = "$&dly"
      echo "delay_div_vclk136_ps = $&dly"
    end
    if $k = 9
      set d144 = "$&dly"
      echo "delay_div_vclk144_ps = $&dly"
    end
  end
  if $k = 2
    let tck = 1/$f
    meas tran c1 when vc=0 fall=1 td=10.05n
    meas tran r1 when vo=0 rise=1 td=10.05n
    meas tran f1 when vo=0 fall=1 td=10.05n
    let dr = r1-c1
    let df = f1-c1
    let dr = dr - tck*floor(dr/tck)
    let df = df - tck*floor(df/tck)
    let dly = (dr+df)/2*1e12
    echo "delay_div_cml2_ps = $&dly"
  end
end
let dly_sens_ps_v = ($d144 - $d136)/0.08
echo "dly_sens_div_ps_v = $&dly_sens_ps_v"
echo "div_all_ok = $allok"
.endc
.end
