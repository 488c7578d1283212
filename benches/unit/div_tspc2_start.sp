* div_tspc2 start bench: the stage divides from any power-up state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/div_tspc2.spice
* One stage at 1.6 GHz (its load: the next stage and the wire in the cell), started 32 ways: each of the 16
* combinations of its storage nodes n1, n2, qb and q held at 0 or vclk by .ic at the operating
* point, with the clock starting low and starting high. A case passes when, over the 8 clock
* periods that follow the first 4, q has exactly 4 rising crossings of vclk/2, 4 of 0.8 vclk and
* 4 falling crossings of 0.2 vclk. A last case ramps vclk from 0 to 1.40 V in 2 ns with the
* clock running at the rail (a power-up) and checks the 8 periods after 4 ns.
.param vc=1.40 fclk=1.6e9 tr=50p ck0=0 b1=0 b2=0 b3=0 b4=0 tramp=1p
vclk vclk 0 pwl(0 {tramp < 2e-12 ? vc : 0} {tramp} {vc})
* the clock swings 0 to the present vclk (as cml2cmos's output does during a power-up)
vckr ckr 0 pulse({ck0} {1-ck0} 0 {tr} {tr} {0.5/fclk-tr} {1/fclk})
bck clk 0 v = v(ckr)*v(vclk)
xdut vclk 0 clk q div_tspc2
xnext vclk 0 q qn div_tspc2
.ic v(xdut.n1)={b1*vc} v(xdut.n2)={b2*vc} v(xdut.qb)={b3*vc} v(q)={b4*vc}
.control
set num_threads=1
let nfail = 0
let ncase = 0
let k = 0
while k < 33
  let c0 = floor(k/16)
  let s = k - 16*c0
  let s1 = s - 2*floor(s/2)
  let s2 = floor(s/2) - 2*floor(s/4)
  let s3 = floor(s/4) - 2*floor(s/8)
  let s4 = floor(s/8)
  let t0 = 4*625p
  if k > 31
    let c0 = 0
    let s1 = 0
    let s2 = 0
    let s3 = 0
    let s4 = 0
    alterparam tramp = 2n
    let t0 = 4n
  end
  alterparam ck0 = $&c0
  alterparam b1 = $&s1
  alterparam b2 = $&s2
  alterparam b3 = $&s3
  alterparam b4 = $&s4
  reset
  let tstop = t0 + 8*625p
  set tsp = $&tstop
  tran 2.5p $tsp
  linearize v(q)
  let i0 = floor(t0/2.5p + 0.5)
  let w = v(q)[i0, length(v(q))-1]
  let m = length(w)
  let a5 = w gt 0.70
  let a8 = w gt 1.12
  let a2 = w gt 0.28
  let n5 = mean((a5[1,m-1] - a5[0,m-2]) gt 0.5)*(m-1)
  let n8 = mean((a8[1,m-1] - a8[0,m-2]) gt 0.5)*(m-1)
  let n2 = mean((a2[0,m-2] - a2[1,m-1]) gt 0.5)*(m-1)
  let bad = (abs(n5 - 4) gt 0.5) + (abs(n8 - 4) gt 0.5) + (abs(n2 - 4) gt 0.5)
  if bad > 0
    echo "case $&k (clk starts $&c0, n1 n2 qb q = $&s1 $&s2 $&s3 $&s4): q crossings $&n5 $&n8 $&n2"
    let nfail = nfail + 1
  end
  let ncase = ncase + 1
  let k = k + 1
end
let start_cases = ncase
let start_failures = nfail
print start_cases start_failures
.endc
.end
