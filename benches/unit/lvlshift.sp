* unit bench: lvlshift delay, rail sensitivity, 150 ps pulses, 400 MHz, power at 100 MHz
* One transient a rail setting. The input is 0/vclk with 30 ps edges (the detector's inverters
* give 25-40 ps); out drives 3 fF (a logic input) and
* its 100 um wire, which is in the cell.
* Pattern: 1 ns a 150 ps high pulse (up and dn both high during reset); 3 ns a rising edge;
* 5 ns a 150 ps low pulse (upb during reset); 7 ns a falling edge; 10-20 ns 400 MHz (the
* divide-by-8 tap); 20-40 ns 100 MHz (the detector outputs), where power is averaged.
* Figures (suffix _1v36: vclk at 1.36 V instead of 1.40 V):
*   delay_rise_ps, delay_fall_ps   in at vclk/2 to out at vdd/2
*   pulse_high_out_ps              out width for the 150 ps high pulse (150 = no distortion)
*   pulse_low_out_ps               out width for the 150 ps low pulse
*   f400_high_ps, f400_swing_v     out high time and swing at 400 MHz (1250 ps, vdd)
*   power_uw                       from vdd and vclk at 100 MHz, load included
*   sens_vdd_ps_v, sens_vclk_ps_v  mean delay slope against vdd (+-30 mV) and vclk (1.36-1.44 V)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/lvlshift.spice
.param vdd=1.8
.csparam vdd0={vdd}

vvdd vdd 0 dc {vdd}
vvclk vclk 0 dc 1.40
* normalised 0/1 pattern, scaled by vclk so that the input always swings 0/vclk
vpat pat 0 pwl(0 0 1n 0 1.03n 1 1.15n 1 1.18n 0 3n 0 3.03n 1 5n 1 5.03n 0 5.15n 0 5.18n 1
+ 7n 1 7.03n 0 10n 0 10.03n 1 11.25n 1 11.28n 0 12.5n 0 12.53n 1 13.75n 1 13.78n 0 15n 0
+ 15.03n 1 16.25n 1 16.28n 0 17.5n 0 17.53n 1 18.75n 1 18.78n 0 20n 0 20.03n 1 25n 1 25.03n 0
+ 30n 0 30.03n 1 35n 1 35.03n 0 40n 0)
bin in 0 v = v(pat)*v(vclk)
xdut vclk vdd 0 in out lvlshift
cload out 0 3f

.options method=trap
.control
set num_threads=1
* Results are kept in variables (set), since each transient opens a new plot.
* Every measure starts from a sentinel (t1 = 1 s, t2 = -1 s), so a measure that finds nothing
* prints a delay near -2e12 ps instead of keeping an old value.
foreach vc 1.40 1.36
  alter vvclk dc = $vc
  let hin = $vc/2
  let hout = vdd0/2
  set vin50 = "$&hin"
  set vout50 = "$&hout"
  alter vvdd dc = $&vdd0
  tran 0.5p 42n
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(in)=$vin50 rise=1 td=2.9n
  meas tran t2 when v(out)=$vout50 rise=1 td=2.9n
  let tdr = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(in)=$vin50 fall=1 td=6.9n
  meas tran t2 when v(out)=$vout50 fall=1 td=6.9n
  let tdf = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(out)=$vout50 rise=1 td=0.5n
  meas tran t2 when v(out)=$vout50 fall=1 td=0.5n
  let wh = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(out)=$vout50 fall=1 td=4.5n
  meas tran t2 when v(out)=$vout50 rise=1 td=4.5n
  let wl = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(out)=$vout50 rise=1 td=14.5n
  meas tran t2 when v(out)=$vout50 fall=1 td=14.5n
  let w400 = (t2 - t1)*1e12
  let vmx = -1
  let vmn = 9
  meas tran vmx max v(out) from=14n to=17n
  meas tran vmn min v(out) from=14n to=17n
  let sw400 = vmx - vmn
  let pw = -1
  let pv = -i(vvdd)*v(vdd) - i(vvclk)*v(vclk)
  meas tran pw avg pv from=20n to=40n
  let pw = pw*1e6
  set s_tdr = "$&tdr"
  set s_tdf = "$&tdf"
  set s_wh = "$&wh"
  set s_wl = "$&wl"
  set s_w400 = "$&w400"
  set s_sw400 = "$&sw400"
  set s_pw = "$&pw"
* vdd + 30 mV and - 30 mV: mean of rise and fall delay
  foreach dv 0.03 -0.03
    alter vvdd dc = $&vdd0 + $dv
    tran 0.5p 8n
    let t1 = 1
    let t2 = -1
    meas tran t1 when v(in)=$vin50 rise=1 td=2.9n
    meas tran t2 when v(out)=$vout50 rise=1 td=2.9n
    let a1 = t2 - t1
    let t1 = 1
    let t2 = -1
    meas tran t1 when v(in)=$vin50 fall=1 td=6.9n
    meas tran t2 when v(out)=$vout50 fall=1 td=6.9n
    let dm = (a1 + t2 - t1)/2*1e12
    set s_dv$dv = "$&dm"
  end
  let svdd = ($s_dv0.03 - $s_dv-0.03)/0.06
  set s_svdd = "$&svdd"
  alter vvdd dc = $&vdd0
  if $vc = 1.40
    echo "delay_rise_ps = $s_tdr"
    echo "delay_fall_ps = $s_tdf"
    echo "pulse_high_out_ps = $s_wh"
    echo "pulse_low_out_ps = $s_wl"
    echo "f400_high_ps = $s_w400"
    echo "f400_swing_v = $s_sw400"
    echo "power_uw = $s_pw"
    echo "sens_vdd_ps_v = $s_svdd"
* vclk 1.36 and 1.44 V at nominal vdd, input threshold at vclk/2
    foreach vc2 1.44 1.36
      alter vvclk dc = $vc2
      let hin = $vc2/2
      set vin50b = "$&hin"
      tran 0.5p 8n
      let t1 = 1
      let t2 = -1
      meas tran t1 when v(in)=$vin50b rise=1 td=2.9n
      meas tran t2 when v(out)=$vout50 rise=1 td=2.9n
      let a1 = t2 - t1
      let t1 = 1
      let t2 = -1
      meas tran t1 when v(in)=$vin50b fall=1 td=6.9n
      meas tran t2 when v(out)=$vout50 fall=1 td=6.9n
      let dm = (a1 + t2 - t1)/2*1e12
      set s_dc$vc2 = "$&dm"
    end
    let svclk = ($s_dc1.44 - $s_dc1.36)/0.08
    echo "sens_vclk_ps_v = $&svclk"
  else
    echo "delay_rise_ps_1v36 = $s_tdr"
    echo "delay_fall_ps_1v36 = $s_tdf"
    echo "pulse_high_out_ps_1v36 = $s_wh"
    echo "pulse_low_out_ps_1v36 = $s_wl"
    echo "f400_high_ps_1v36 = $s_w400"
    echo "f400_swing_v_1v36 = $s_sw400"
    echo "power_uw_1v36 = $s_pw"
    echo "sens_vdd_ps_v_1v36 = $s_svdd"
  end
end
.endc
.end
