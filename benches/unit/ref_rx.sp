* unit bench: ref_rx delay, duty cycle, rail sensitivity and power, on vclk and on vdd
* The pin is driven through 50 ohm by a 100 MHz 0/vdd square with 100 ps edges (0 to 100%), a CMOS
* crystal oscillator (design review F8), held at the corner's vdd while the rails are moved, so that a
* slope is the cell's own. Delays are from the pin itself. It starts at vdd/2 so that the
* coupling capacitors start charged to their mean; the last two periods of 200 ns are measured.
* xrc: the detector's receiver on vclk, 5 fF load (the detector's ref input; its 40 um wire is in the cell).
* xrd: ref_dig, its vclk port on vdd, 50 fF load (the logic's clock input and three comparators) and
*   its 200 um wire in the cell (lo = 200).
* Figures, for rx (on vclk) and dig (on vdd); suffix _1v36: vclk at 1.36 V instead of 1.40 V:
*   rx_delay_rise_ps, rx_delay_fall_ps   pin at vdd/2 to out at half its rail
*   rx_duty_pct                          out high time over the period
*   rx_sens_ps_v                         mean delay slope against vclk, 1.36 to 1.44 V
*   dig_sens_ps_v                        mean delay slope against vdd, +-30 mV
*   rx_power_uw, dig_power_uw            from the cell's rail
*   rx_idle_power_uw                     from vclk before the pin starts (g at its bias point)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ref_rx.spice
.param vdd=1.8
.csparam vdd0={vdd}

vvdd vdd 0 dc {vdd}
vvclk vclk 0 dc 1.40
* the source: 0/vdd square, period 10 ns, 100 ps edges, first rising edge at 5 ns, 50 ohm into the pin
vsq sq 0 pulse(0 1 5n 100p 100p 4.9n 10n)
bsrc src 0 v = time < 1e-9 ? vdd/2 : vdd*v(sq)
rsrc src pin 50
xrc vclk 0 pin outc ref_rx
xrd vdd 0 pin outd ref_rx lo=200
cc outc 0 5f
cd outd 0 50f

.options method=trap
.control
set num_threads=1
* Results are kept in variables (set), since each transient opens a new plot. Every measure
* starts from a sentinel (t1 = 1 s, t2 = -1 s), so one that finds nothing prints about -2e12 ps.
let h = vdd0/2
set vpin50 = "$&h"
* pass 1 to 3: vclk 1.40, 1.36, 1.44 at the corner's vdd; pass 4, 5: vdd +-30 mV, vclk 1.40
foreach pass 1 2 3 4 5
  if $pass = 1
    alter vvclk dc = 1.40
    alter vvdd dc = $&vdd0
  end
  if $pass = 2
    alter vvclk dc = 1.36
  end
  if $pass = 3
    alter vvclk dc = 1.44
  end
  if $pass = 4
    alter vvclk dc = 1.40
    let v = vdd0 + 0.03
    alter vvdd dc = $&v
  end
  if $pass = 5
    let v = vdd0 - 0.03
    alter vvdd dc = $&v
  end
  tran 2p 200n 0 5p
  let hc = v(vclk)[0]/2
  let hd = v(vdd)[0]/2
  set vc50 = "$&hc"
  set vd50 = "$&hd"
* receiver on vclk: rising and falling delay, duty, power
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(pin)=$vpin50 rise=1 td=184n
  meas tran t2 when v(outc)=$vc50 rise=1 td=184n
  let rr = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(pin)=$vpin50 fall=1 td=184n
  meas tran t2 when v(outc)=$vc50 fall=1 td=184n
  let rf = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(outc)=$vc50 rise=1 td=184n
  meas tran t2 when v(outc)=$vc50 rise=2 td=184n
  let t3 = 1
  meas tran t3 when v(outc)=$vc50 fall=1 td=184n
  let rd = (t3 - t1)/(t2 - t1)*100
  let pc = -1
  let pvc = -i(vvclk)*v(vclk)
  meas tran pc avg pvc from=180n to=200n
  let pc = pc*1e6
  let pi = -1
  meas tran pi avg pvc from=0 to=0.9n
  let pi = pi*1e6
* ref_dig on vdd
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(pin)=$vpin50 rise=1 td=184n
  meas tran t2 when v(outd)=$vd50 rise=1 td=184n
  let dr = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(pin)=$vpin50 fall=1 td=184n
  meas tran t2 when v(outd)=$vd50 fall=1 td=184n
  let df = (t2 - t1)*1e12
  let t1 = 1
  let t2 = -1
  meas tran t1 when v(outd)=$vd50 rise=1 td=184n
  meas tran t2 when v(outd)=$vd50 rise=2 td=184n
  let t3 = 1
  meas tran t3 when v(outd)=$vd50 fall=1 td=184n
  let dd = (t3 - t1)/(t2 - t1)*100
  let pd = -1
  let pvd = -i(vvdd)*v(vdd)
  meas tran pd avg pvd from=180n to=200n
  let pd = pd*1e6
  let rm = (rr + rf)/2
  let dm = (dr + df)/2
  set rm$pass = "$&rm"
  set dm$pass = "$&dm"
  if $pass = 1
    echo "rx_delay_rise_ps = $&rr"
    echo "rx_delay_fall_ps = $&rf"
    echo "rx_duty_pct = $&rd"
    echo "rx_power_uw = $&pc"
    echo "rx_idle_power_uw = $&pi"
    echo "dig_delay_rise_ps = $&dr"
    echo "dig_delay_fall_ps = $&df"
    echo "dig_duty_pct = $&dd"
    echo "dig_power_uw = $&pd"
  end
  if $pass = 2
    echo "rx_delay_rise_ps_1v36 = $&rr"
    echo "rx_delay_fall_ps_1v36 = $&rf"
    echo "rx_duty_pct_1v36 = $&rd"
    echo "rx_power_uw_1v36 = $&pc"
  end
end
let s = ($rm3 - $rm2)/0.08
echo "rx_sens_ps_v = $&s"
let s = ($dm4 - $dm5)/0.06
echo "dig_sens_ps_v = $&s"
.endc
.end
