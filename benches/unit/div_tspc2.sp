* div_tspc2 unit bench: the highest clock frequency at which one stage divides by 2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/div_tspc2.spice
* One stage, clocked by a 0/vclk square wave of 50% duty with 50 ps linear ramps (40 ps 10-90%),
* loaded as in the chain: the next stage's clk input and the wire (in the cell).
* For vclk = 1.40 V and 1.36 V, the clock is swept upwards: 0.2 GHz, then every 0.25 GHz up to
* the first failure, then every 0.05 GHz from the last pass. A point passes when, over 32 clock
* periods after 12 for settling, the clock has 32 rising edges, q has exactly 16 rising crossings
* of vclk/2, 16 of 0.8 vclk and 16 falling crossings of 0.2 vclk (full swing on every cycle).
* f_max is the highest point below which every swept point passed.
.param vc=1.40 fclk=1e9 tr=50p
vclk vclk 0 {vc}
vck clk 0 pulse(0 {vc} 0 {tr} {tr} {0.5/fclk-tr} {1/fclk})
xdut vclk 0 clk q div_tspc2
xnext vclk 0 q qn div_tspc2
.control
set num_threads=1
let vlist = vector(2)
let vlist[0] = 1.40
let vlist[1] = 1.36
let fmax = vector(2)
let j = 0
while j < 2
  let vcv = vlist[j]
  alterparam vc = $&vcv
  let f = 0.2e9
  let fpass = 0
  let fstep = 0.25e9
  let phase = 0
  let k = 0
  while k < 60
    alterparam fclk = $&f
    reset
    let tc = 1/f
    let tstep = tc/100
    let tstop = 44*tc
    set tsv = $&tstep
    set tsp = $&tstop
    tran $tsv $tsp
    linearize v(q) v(clk)
    let i0 = 1200
    let i1 = i0 + 3200
    let qw = v(q)[i0,i1]
    let cw = v(clk)[i0,i1]
    let m = length(qw)
    let qm = qw gt 0.5*vcv
    let qh = qw gt 0.8*vcv
    let ql = qw gt 0.2*vcv
    let ch = cw gt 0.5*vcv
    let nc = mean((ch[1,m-1] - ch[0,m-2]) gt 0.5)*(m-1)
    let nm = mean((qm[1,m-1] - qm[0,m-2]) gt 0.5)*(m-1)
    let nh = mean((qh[1,m-1] - qh[0,m-2]) gt 0.5)*(m-1)
    let nl = mean((ql[0,m-2] - ql[1,m-1]) gt 0.5)*(m-1)
    let ok = (abs(nc - 32) lt 0.5) * (abs(nm - 16) lt 0.5) * (abs(nh - 16) lt 0.5) * (abs(nl - 16) lt 0.5)
    if ok > 0.5
      let fpass = f
      if f < 0.3e9
        let f = 0.25e9
      end
      let f = f + fstep
    else
      if phase > 0.5
        let k = 100
      else
        let phase = 1
        let fstep = 0.05e9
        let f = fpass + fstep
      end
    end
    if f > 8e9
      let k = 100
    end
    let k = k + 1
  end
  let fmax[j] = fpass
  let j = j + 1
end
let f_max_ghz = fmax[0]/1e9
let f_max_136_ghz = fmax[1]/1e9
print f_max_ghz
print f_max_136_ghz
.endc
.end
