* tank_buf unit bench: load on the tank, current, output swing, delay and its vclk sensitivity
* The buffer drives its real loads (the divider's clock inputs and the output path's converter).
* Figures: c_tank_ac_*_ff from the input admittance at the operating point; c_tank_*_ff from the
* fundamental of the tank current in transient (0.3 and 0.6 V peak per side, 3.2 GHz).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/tank_buf.spice
.include ../../blocks/div_cml2.spice
.include ../../blocks/cml2cmos.spice

.param amp=0.3 fin=3.2e9 vck=1.40
* the 1.8 V rail (power is counted from it, through ldo_clk) and one 1.40 V vclk source a cell
vvdd vdd 0 {vdd}
vckb vckb 0 {vck}
vckd vckd 0 {vck}
vckc vckc 0 {vck}
* bias: an ideal 20 uA into one diode-connected unit device
ibn vdd vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
* the tank: an ideal differential sine at 0.70 V common mode
vtp tp 0 dc 0.7 ac 1 sin(0.7 {amp} {fin})
vtn tn 0 dc 0.7 ac 1 180 sin(0.7 {-amp} {fin})
xdut vckb 0 tp tn bp bn vbn tank_buf
xdiv vckd 0 bp bn dp dn vbn div_cml2
xc2c vckc 0 bp bn cko cml2cmos u=24
cko cko 0 10f
.option method=trap

.control
set num_threads=1
* --- small-signal load on each tank node, tn driven in antiphase ---
op
let tail_v = v(xdut.s)
print tail_v
ac lin 15 2.6e9 4.0e9
let cin = -imag(i(vtp))/(2*pi*frequency)*1e15
let c_tank_ac_2g6_ff = cin[0]
let c_tank_ac_3g2_ff = cin[6]
let c_tank_ac_4g0_ff = cin[14]
print c_tank_ac_2g6_ff c_tank_ac_3g2_ff c_tank_ac_4g0_ff
* --- large signal: k = 1, 2: 0.3 and 0.6 V peak at 3.2 GHz; k = 3, 4: vclk 1.36 and 1.44 V ---
foreach k 1 2 3 4
  if $k = 1
    alterparam amp=0.3
    alterparam vck=1.40
  end
  if $k = 2
    alterparam amp=0.6
    alterparam vck=1.40
  end
  if $k = 3
    alterparam amp=0.3
    alterparam vck=1.36
  end
  if $k = 4
    alterparam amp=0.3
    alterparam vck=1.44
  end
  reset
  tran 2p 15n 0 4p
  let tper = 1/3.2e9
  meas tran ib avg i(vckb) from=10n to=15n
  meas tran vddv avg v(vdd) from=10n to=15n
  meas tran bmax max v(bp) from=10n to=15n
  meas tran bmin min v(bp) from=10n to=15n
  meas tran camp max v(tp) from=10n to=15n
  let vt = v(tp)-v(tn)
  let vo = v(bp)-v(bn)
  meas tran tr1 when vt=0 rise=1 td=10.05n
  meas tran tr2 when vo=0 rise=1 td=10.05n
  meas tran tf1 when vt=0 fall=1 td=10.05n
  meas tran tf2 when vo=0 fall=1 td=10.05n
  let dr = tr2-tr1
  if dr < 0
    let dr = dr + tper
  end
  let df = tf2-tf1
  if df < 0
    let df = df + tper
  end
  let delay_ps = (dr+df)/2*1e12
  let i_ma = -ib*1e3
  let p_mw = i_ma*vddv
  let swing_mv = (bmax-bmin)*1e3
  let a = camp-0.7
  set a_v = "$&a"
  set s_i = "$&i_ma"
  set s_p = "$&p_mw"
  set s_sw = "$&swing_mv"
  set s_d = "$&delay_ps"
  * fundamental of the current into tp over the last 16 cycles (5 ns)
  linearize v(tp) i(vtp)
  let w = 2*pi*3.2e9
  let win = time ge 10n
  let ic = -i(vtp)*cos(w*time)*win
  let c_ff = 2*mean(ic)/mean(win)/($a_v*w)*1e15
  if $k = 1
    echo "c_tank_0p3_ff = $&c_ff"
    echo "i_tank_buf_ma = $s_i"
    echo "p_tank_buf_mw = $s_p"
    echo "swing_0p3_mv = $s_sw"
    echo "delay_tank_buf_ps = $s_d"
    set d140 = "$s_d"
  end
  if $k = 2
    echo "c_tank_0p6_ff = $&c_ff"
    echo "swing_0p6_mv = $s_sw"
    echo "delay_0p6_ps = $s_d"
  end
  if $k = 3
    echo "delay_vclk136_ps = $s_d"
    set d136 = "$s_d"
  end
  if $k = 4
    echo "delay_vclk144_ps = $s_d"
    set d144 = "$s_d"
  end
end
let dly_sens_ps_v = ($d144 - $d136)/0.08
echo "dly_sens_ps_v = $&dly_sens_ps_v"
.endc
.end
