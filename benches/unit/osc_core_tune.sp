* osc_core_tune: frequency of every band at vtune 0.4, 0.9, 1.4 V at finger code 15 and at the trimmed code, from rest
* Kvco at 0.9 V (0.85 and 0.95 V) at the trimmed code; band ranges, slopes, overlaps; the band nearest 3.2 GHz.
* Each point starts from its DC operating point with a 100 uA, 50 ps kick into tp and runs 30 ns; the frequency
* is 10 periods of v(tp) - v(tn) after 17 ns. Tank loaded as in the loop: 40 fF a node for tank_buf, and peak_det.
* The trimmed code of each corner is read from the table of benches/unit/peak_det_trim.sp at that corner
* (the corner is recognised by vdd and coil_q); see the oscillator notes.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/coil.spice
.include ../../blocks/osc_core.spice
.include ../../blocks/peak_det.spice
.param vdd=1.8 coil_q=10
.param fcode=15 bcode=8 vtn=0.9
vdd vdd 0 {vdd}
vq q 0 {coil_q}
vosc vosc 0 1.40
vt vtune 0 {vtn}
vb0 b0 0 {vdd*(bcode-2*floor(bcode/2))}
vb1 b1 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
vb2 b2 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
vb3 b3 0 {vdd*floor(bcode/8)}
vf0 f0 0 {vdd*(fcode-2*floor(fcode/2))}
vf1 f1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 {vdd*floor(fcode/8)}
ibn vosc vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xl tp tn 0 coil
cbp tp 0 40f
cbn tn 0 40f
xo tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpd vosc 0 tp tn vpk vth vbn peak_det
ik 0 tp dc 0 pulse(0 100u 0.1n 10p 10p 50p 1)
.control
set num_threads=1
* every vector used across analyses is made before the first one, in the const plot (a vector made while an
* analysis plot is current vanishes with that plot)
let trim = 0
let qv = 0
let vv = 0
let fc = 0
let nv = 0
let b = 0
let j = 0
let vtj = 0
let skip = 0
let vts = vector(5)
let vts[0] = 0.4
let vts[1] = 0.85
let vts[2] = 0.9
let vts[3] = 0.95
let vts[4] = 1.4
let fl15 = vector(16)
let fm15 = vector(16)
let fh15 = vector(16)
let fl = vector(16)
let fm = vector(16)
let fh = vector(16)
let fa = vector(16)
let fb = vector(16)
let pass = 0
op
let qv = v(q)
let vv = v(vdd)
* trimmed codes from peak_det_trim: tt, ss_hot (coil_q 8.5), ss_cold (1.71 V, 11.5), ff_cold (1.89 V, 11.5)
let trim = 9
if qv < 9
  let trim = 13
end
if qv > 11
  if vv < 1.8
    let trim = 7
  else
    let trim = 7
  end
end
echo "trim_code = $&trim"
while pass < 2
  if pass = 0
    let fc = 15
    let nv = 3
  else
    let fc = trim
    let nv = 5
  end
  let b = 0
  while b < 16
    let j = 0
    while j < 5
      let vtj = vts[j]
      let skip = 0
      if nv = 3
        if j = 1
          let skip = 1
        end
        if j = 3
          let skip = 1
        end
      end
      if skip = 0
        alterparam fcode=$&fc
        alterparam bcode=$&b
        alterparam vtn=$&vtj
        reset
        tran 5p 22n 0 5p
        let vd = v(tp)-v(tn)
        meas tran t1 when vd=0 rise=1 from=17n
        meas tran t2 when vd=0 rise=11 from=17n
        let f = 10/(t2-t1)/1e9
        meas tran amp max vd from=17n
        * a point that did not start (or a failed measure) reads 0 GHz and fails every figure that uses it
        if amp < 0.2
          let f = 0
        end
        echo "finger $&fc band $&b vtune $&vtj: f_ghz = $&f, amp_diff_v = $&amp"
        if pass = 0
          if j = 0
            let fl15[b] = f
          end
          if j = 2
            let fm15[b] = f
          end
          if j = 4
            let fh15[b] = f
          end
        else
          if j = 0
            let fl[b] = f
          end
          if j = 1
            let fa[b] = f
          end
          if j = 2
            let fm[b] = f
          end
          if j = 3
            let fb[b] = f
          end
          if j = 4
            let fh[b] = f
          end
        end
      end
      let j = j + 1
    end
    let b = b + 1
  end
  let pass = pass + 1
end
* per band at the trimmed code: range, half-ranges, Kvco at 0.9 V, slopes of each half (read positive in the
* design's direction, Kvco < 0), overlap with the next band up
let rng = (fl - fh)*1000
let hup = (fl - fm)*1000
let hdn = (fm - fh)*1000
let kv = (fb - fa)*1000/0.1
let slo = (fl - fm)*1000/0.5
let shi = (fm - fh)*1000/0.5
let b = 0
let best = 0
let dbest = 1
while b < 16
  let rb = rng[b]
  let hu = hup[b]
  let hd = hdn[b]
  let kb = kv[b]
  let s1 = slo[b]
  let s2 = shi[b]
  let r15 = (fl15[b] - fh15[b])*1000
  let x1 = fl[b]
  let x2 = fm[b]
  let x3 = fh[b]
  let y1 = fl15[b]
  let y2 = fm15[b]
  let y3 = fh15[b]
  echo "band $&b: trim f_04_ghz = $&x1, f_09_ghz = $&x2, f_14_ghz = $&x3, range_mhz = $&rb, half_up_mhz = $&hu, half_down_mhz = $&hd, kvco_09_mhz_v = $&kb, slope_low_mhz_v = $&s1, slope_high_mhz_v = $&s2; code15 f_04_ghz = $&y1, f_09_ghz = $&y2, f_14_ghz = $&y3, range15_mhz = $&r15"
  let dd = abs(fm[b] - 3.2)
  if dd < dbest
    let dbest = dd
    let best = b
  end
  let b = b + 1
end
let ov = vector(15)
let ov15 = vector(15)
let ovf = vector(15)
let b = 0
while b < 15
  let b1 = b + 1
  let ov[b] = (fl[b] - fh[b1])*1000
  let ov15[b] = (fl15[b] - fh15[b1])*1000
  let ovf[b] = ov[b]/rng[b]
  let b = b + 1
end
let fmin = fh[0]
let fmax = fl[15]
let fmin15 = fh15[0]
let fmax15 = fl15[15]
let ovmin = vecmin(ov)
let ov15min = vecmin(ov15)
let ovfmin = vecmin(ovf)*100
let rmin = vecmin(rng)
let kmin = vecmin(slo)
let kmin2 = vecmin(shi)
if kmin2 < kmin
  let kmin = kmin2
end
let kb = kv[best]
let hub = hup[best]
let hdb = hdn[best]
let fbst = fm[best]
echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"
echo "f_min_code15_ghz = $&fmin15"
echo "f_max_code15_ghz = $&fmax15"
echo "overlap_min_mhz = $&ovmin"
echo "overlap_min_code15_mhz = $&ov15min"
echo "overlap_min_pct = $&ovfmin"
echo "band_range_min_mhz = $&rmin"
echo "kvco_min_mhz_v = $&kmin"
echo "band_near_3g2 = $&best"
echo "f_band_near_3g2_ghz = $&fbst"
echo "kvco_09_near_3g2_mhz_v = $&kb"
echo "half_up_near_3g2_mhz = $&hub"
echo "half_down_near_3g2_mhz = $&hdb"
.endc
.end
