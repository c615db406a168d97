sampler bench: decision offset, resolution of small timing differences and ckr delay at 5.5 GHz

.param tv={1/5.5e9} tedge=15p td=0
.param aj=9.2e-16 pj=6.8e-8
* source offset that brings fref_d close to the flip (about 7 ps ahead of ckv through today's
* output stage); the bisection covers 30 ps either side and the runs measure the rest
.param talign=-31p

.subckt drv_inv vdd vss a y n=4
N1 y a vdd vdd pmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
N2 y a vss vss nmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
.ends drv_inv

Vdd vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* ring node with the edges of a three-stage ring, through the DCO's own output stage
* The delay puts the rising ckv edges near whole periods, where the search windows expect them.
Vring ring_src 0 pulse(0 {vdd} {0.2*tv} {0.3*tv} {0.3*tv} {0.2*tv} {tv})
Rring ring_src r 200
Xout vload 0 r ckv ckvb dco_outstage

* the rest of the loop's load on ckv: counter and output buffer
* The output stage and the loads have their own supply, so the power below is the sampler's.
Vload vload 0 dc {vdd}
Xcounter vload 0 ckv ckr rst_n cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8 counter
Xoutbuf vload 0 ckv out_en ckout outbuf
Rrst vload rst_n 200
Ren vload out_en 200
Cckout ckout 0 30f

* fref_d through inverters sized like the DTC's output stage, inverted source
* Pulses 1 and 3 preset the decision to 1 and 0, pulses 2 and 4 sit td from a rising ckv edge.
Vfref fref_src 0 pwl(0 {vdd}
+ {3.25*tv} {vdd} {3.25*tv+tedge} 0 {5.75*tv} 0 {5.75*tv+tedge} {vdd}
+ {8*tv+talign+td} {vdd} {8*tv+talign+td+tedge} 0 {10.5*tv} 0 {10.5*tv+tedge} {vdd}
+ {13.75*tv} {vdd} {13.75*tv+tedge} 0 {16.25*tv} 0 {16.25*tv+tedge} {vdd}
+ {18*tv+talign+td} {vdd} {18*tv+talign+td+tedge} 0 {20.5*tv} 0 {20.5*tv+tedge} {vdd})
Rfref fref_src fref_r 200
Xfref1 vdrv 0 fref_r fref_1 drv_inv n=2
Xfref2 vdrv 0 fref_1 fref_2 drv_inv n=2
Xfref3 vdrv 0 fref_2 fref_d drv_inv n=5

Xdut vdd 0 ckv ckvb fref_d q ckr sampler

* logic bridge loads
Cq q 0 {1f+wire_cap}
Cckr ckr 0 {1f+wire_cap}
Ccnt0 cnt0 0 {1f+wire_cap}
Ccnt1 cnt1 0 {1f+wire_cap}
Ccnt2 cnt2 0 {1f+wire_cap}
Ccnt3 cnt3 0 {1f+wire_cap}
Ccnt4 cnt4 0 {1f+wire_cap}
Ccnt5 cnt5 0 {1f+wire_cap}
Cckv8 ckv8 0 {1f+wire_cap}
Cw_r r 0 {wire_cap}
Cw_rst_n rst_n 0 {wire_cap}
Cw_out_en out_en 0 {wire_cap}
Cw_fref_r fref_r 0 {wire_cap}
Cw_fref_1 fref_1 0 {wire_cap}
Cw_fref_2 fref_2 0 {wire_cap}
Cw_ckv ckv 0 {wire_cap}
Cw_ckvb ckvb 0 {wire_cap}
Cw_fref_d fref_d 0 {wire_cap}

.control
let tv = 1/5.5e9
let tstop = 24*tv
* search windows: test edges near 8 tv and 18 tv, ckr falls after 10.5 tv and 20.5 tv
let tw2 = 7.5*tv
let tw4 = 17.5*tv
let tr2 = 10.5*tv
let tr4 = 20.5*tv

* results live in the const plot, every run's own plot is destroyed
let fails = 0
let meta_runs = 0
let lo = -30e-12
let hi = 30e-12
let dec_lo = -1
let dec_hi = -1
let delta_lo = 0
let delta_hi = 0
let pin_skew = 0
let q_ok = 1
let ckr_delay = 0
let q_lead = 0
let power = 0
let skew = 0

* decision after the preset to 0 (pulse 4), also checked after the preset to 1 (pulse 2)
* bisection from +-30 ps: two end runs, then 14 halvings
let step = 0
while step lt 16
  if step eq 0
    let tdv = lo
  else
    if step eq 1
      let tdv = hi
    else
      let tdv = (lo + hi)/2
    end
  end
  alterparam td = $&tdv
  reset
  tran 0.5p $&tstop 0 2.5p uic
  let vh = v(vdd)[0]/2
  let q2 = -1
  let q4 = -1
  let tf4 = -1
  let tc4 = -1
  meas tran q2 find v(q) when v(ckr)=$&vh fall=1 td=$&tr2
  meas tran q4 find v(q) when v(ckr)=$&vh fall=1 td=$&tr4
  meas tran tf4 when v(fref_d)=$&vh rise=1 td=$&tw4
  meas tran tc4 when v(ckv)=$&vh rise=1 td=$&tw4
  if q2 lt -0.5 or q4 lt -0.5 or tf4 lt 0 or tc4 lt 0
    let fails = fails + 1
  end
  if abs(q2 - vh) lt 0.8*vh or abs(q4 - vh) lt 0.8*vh
    let meta_runs = meta_runs + 1
  end
  let delta4 = tf4 - tc4
  let dq4 = q4 gt vh
  if step eq 0
    let dec_lo = dq4
    let delta_lo = delta4
    let pin_skew = delta4 - tdv
  else
    if step eq 1
      let dec_hi = dq4
      let delta_hi = delta4
    else
      if dq4 gt 0.5
        let hi = tdv
        let delta_hi = delta4
      else
        let lo = tdv
        let delta_lo = delta4
      end
    end
  end
  destroy all
  let step = step + 1
end

* decisions at +-2 ps at the pins, after both presets
let sgn = -1
while sgn lt 2
  let tdv = sgn*2e-12 - pin_skew
  alterparam td = $&tdv
  reset
  tran 0.5p $&tstop 0 2.5p uic
  let vh = v(vdd)[0]/2
  let q2 = -1
  let q4 = -1
  let tf2 = -1
  let tck2 = -1
  let tq4 = -1
  let tck4 = -1
  meas tran q2 find v(q) when v(ckr)=$&vh fall=1 td=$&tr2
  meas tran q4 find v(q) when v(ckr)=$&vh fall=1 td=$&tr4
  meas tran tf2 when v(fref_d)=$&vh rise=1 td=$&tw2
  meas tran tck2 when v(ckr)=$&vh rise=1 td=$&tw2
  if sgn gt 0
    meas tran tq4 when v(q)=$&vh rise=1 td=$&tw4
    meas tran tck4 when v(ckr)=$&vh rise=1 td=$&tw4
    let tv4 = -1
    let tvb4 = -1
    meas tran tv4 when v(ckv)=$&vh rise=1 td=$&tw4
    let tvb_from = tv4 - tv/4
    meas tran tvb4 when v(ckvb)=$&vh fall=1 td=$&tvb_from
    if tq4 lt 0 or tck4 lt 0 or tv4 lt 0 or tvb4 lt 0
      let fails = fails + 1
    end
    let skew = tvb4 - tv4
    let q_lead = tck4 - tq4
    let ivdd = 1
    meas tran ivdd avg i(vdd) from=0.5n to=$&tstop
    if ivdd gt 0
      let fails = fails + 1
    end
    let power = -ivdd*2*vh
  end
  if q2 lt -0.5 or q4 lt -0.5 or tf2 lt 0 or tck2 lt 0
    let fails = fails + 1
  end
  let want = sgn gt 0
  if abs((q2 gt vh) - want) gt 0.5 or abs((q4 gt vh) - want) gt 0.5
    let q_ok = 0
  end
  if abs(q2 - vh) lt 0.8*vh or abs(q4 - vh) lt 0.8*vh
    let q_ok = 0
  end
  if sgn gt 0
    let ckr_delay = tck2 - tf2
  end
  destroy all
  let sgn = sgn + 2
end

* figures only when every measurement worked and the ends straddle the flip
if fails eq 0 and dec_lo eq 0 and dec_hi eq 1
  let offset_ps = -0.5*(delta_lo + delta_hi)*1e12
  let resolved_ps = 0.5*(delta_hi - delta_lo)*1e12
  let ckr_delay_ps = ckr_delay*1e12
  let q_lead_ps = q_lead*1e12
  let power_uw = power*1e6
  let skew_ps = skew*1e12
end
print offset_ps
print resolved_ps
print meta_runs
print q_ok
print ckr_delay_ps
print q_lead_ps
print power_uw
print skew_ps
.endc

.end
