* div_tspc2 chain bench: four stages in series divide 1.6 GHz to 100 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/div_tspc2.spice
* The clock is 0/vclk, 1.6 GHz, 50% duty, 50 ps linear ramps (40 ps 10-90%), as from cml2cmos.
* Each q's first 20 um of wire is in the cell (2.2 fF); q2 (400 MHz) also drives the level shifter and
* q4 (100 MHz) the detector's div input: 20 um more wire (2 fF, as in pinclock_analog) and 5 fF of gate. Three runs: vclk = 1.40 V (the figures), 1.36 V and 1.44 V
* (division at the regulator's limits, and the delay's sensitivity to vclk).
* Division: over 20-60 ns (64 clock periods, four of q4) each q must have exactly 32, 16, 8, 4
* rising crossings of vclk/2, and as many of 0.8 vclk and falling crossings of 0.2 vclk.
* Delay clk -> q4: traced back edge by edge (each stage's delay is under 600 ps), for the rising
* and the falling edge of q4. Power: vclk times the mean vclk current over 20-60 ns.
* Input capacitance: the charge the clock source gives on its rising edges, per edge, over vclk.
.param vc=1.40 fclk=1.6e9 tr=50p
vclk vclk 0 {vc}
vck clk 0 pulse(0 {vc} 0 {tr} {tr} {0.5/fclk-tr} {1/fclk})
x1 vclk 0 clk q1 div_tspc2
x2 vclk 0 q1 q2 div_tspc2
x3 vclk 0 q2 q3 div_tspc2
x4 vclk 0 q3 q4 div_tspc2
cg2 q2 0 7f
cg4 q4 0 7f
.control
set num_threads=1
* figures, created before the first analysis so that they outlive each run's plot
let f_q4_mhz = 0
let duty_q4_pct = 0
let tr_q4_ps = 0
let tf_q4_ps = 0
let power_4_mw = 0
let cin_clk_ff = 0
let vcv = 0
let vlist = vector(3)
let vlist[0] = 1.40
let vlist[1] = 1.36
let vlist[2] = 1.44
let nerr = vector(3)
let dr = vector(3)
let df = vector(3)
let j = 0
while j < 3
  let vcv = vlist[j]
  alterparam vc = $&vcv
  reset
  tran 2.5p 60n
  set tplot = $curplot
  let vh = 0.5*vcv
  * division check on q1..q4
  linearize v(q1) v(q2) v(q3) v(q4)
  let i0 = 8000
  let i1 = 24000
  let errs = 0
  let expect = 32
  foreach nd q1 q2 q3 q4
    let w = v($nd)[i0,i1-1]
    let m = length(w)
    let a5 = w gt 0.5*vcv
    let a8 = w gt 0.8*vcv
    let a2 = w gt 0.2*vcv
    let n5 = mean((a5[1,m-1] - a5[0,m-2]) gt 0.5)*(m-1)
    let n8 = mean((a8[1,m-1] - a8[0,m-2]) gt 0.5)*(m-1)
    let n2 = mean((a2[0,m-2] - a2[1,m-1]) gt 0.5)*(m-1)
    let errs = errs + (abs(n5 - expect) gt 0.5) + (abs(n8 - expect) gt 0.5) + (abs(n2 - expect) gt 0.5)
    let expect = expect/2
  end
  let nerr[j] = errs
  setplot $tplot
  * delay, traced back from a rising and a falling edge of q4
  meas tran t4r when v(q4)=$&vh rise=1 td=30n
  let tb = t4r - 600p
  meas tran t3r when v(q3)=$&vh rise=1 td=$&tb
  let tb = t3r - 600p
  meas tran t2r when v(q2)=$&vh rise=1 td=$&tb
  let tb = t2r - 600p
  meas tran t1r when v(q1)=$&vh rise=1 td=$&tb
  let tb = t1r - 600p
  meas tran tcr when v(clk)=$&vh rise=1 td=$&tb
  let dr[j] = (t4r - tcr)*1e12
  meas tran t4f when v(q4)=$&vh fall=1 td=30n
  let tb = t4f - 600p
  meas tran t3f when v(q3)=$&vh rise=1 td=$&tb
  let tb = t3f - 600p
  meas tran t2f when v(q2)=$&vh rise=1 td=$&tb
  let tb = t2f - 600p
  meas tran t1f when v(q1)=$&vh rise=1 td=$&tb
  let tb = t1f - 600p
  meas tran tcf when v(clk)=$&vh rise=1 td=$&tb
  let df[j] = (t4f - tcf)*1e12
  if j = 0
    meas tran t4r2 when v(q4)=$&vh rise=2 td=30n
    meas tran ivclk avg i(vclk) from=20n to=60n
    let v1 = 0.1*vcv
    let v9 = 0.9*vcv
    meas tran r1 when v(q4)=$&v1 rise=1 td=30n
    meas tran r9 when v(q4)=$&v9 rise=1 td=30n
    meas tran f9 when v(q4)=$&v9 fall=1 td=30n
    meas tran f1 when v(q4)=$&v1 fall=1 td=30n
    let f_q4_mhz = 1e-6/(t4r2 - t4r)
    let duty_q4_pct = 100*(t4f - t4r)/(t4r2 - t4r)
    if t4f < t4r
      let duty_q4_pct = 100*(t4r - t4f)/(t4r2 - t4r)
      let duty_q4_pct = 100 - duty_q4_pct
    end
    let tr_q4_ps = (r9 - r1)*1e12
    let tf_q4_ps = (f1 - f9)*1e12
    let power_4_mw = -ivclk*vcv*1e3
    linearize i(vck)
    let ick = -i(vck)
    let ipos = ick*(ick gt 0)
    let qpos = mean(ipos[8000,23999])*40e-9
    let cin_clk_ff = qpos/64/vcv*1e15
  end
  let j = j + 1
end
setplot const
let div_errors = nerr[0]
let div_errors_136 = nerr[1]
let div_errors_144 = nerr[2]
let delay_rise_ps = dr[0]
let delay_fall_ps = df[0]
let delay_vclk_ps_v = (dr[2] - dr[1])/0.08
print div_errors div_errors_136 div_errors_144
print f_q4_mhz duty_q4_pct tr_q4_ps tf_q4_ps
print power_4_mw cin_clk_ff
print delay_rise_ps delay_fall_ps delay_vclk_ps_v
.endc
.end
