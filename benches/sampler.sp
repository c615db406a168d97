sampler bench: decision offset, resolution of small timing differences and ckr delay near 5.5 GHz

.param tv={1/5.5e9} tc2=3n tedge=15p td=0
.param aj=9.2e-16 pj=6.8e-8
* source offset that brings fref_d within a few ps of the ckv edge; the search measures where
* the pins cross and spans 10 ps either side of that
.param talign=-31p

.subckt drv_inv vdd vss a y n=4
N1 y a vdd vdd pmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
N2 y a vss vss nmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
.ends drv_inv

Vdd vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* the DCO itself drives ckv and ckvb through its own output stage
* Band 89 at the centre fine code runs near 5.5 GHz at the typical corner. The DCO, its bias
* and the other loads have their own supply, so the power below is the sampler's.
Vload vload 0 dc {vdd}
Ren vload en 200
Xbias vload 0 en vbp vbn cgm_bias
Xdco vload 0 en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6
+ pb ckv ckvb dco
Rband0 vload band0 200
Rband1 0 band1 200
Rband2 0 band2 200
Rband3 vload band3 200
Rband4 vload band4 200
Rband5 0 band5 200
Rband6 vload band6 200
Rfine0 0 fine0 200
Rfine1 0 fine1 200
Rfine2 0 fine2 200
Rfine3 0 fine3 200
Rfine4 0 fine4 200
Rfine5 0 fine5 200
Rfine6 0 fine6 200
Rfine7 0 fine7 200
Rfine8 0 fine8 200
Rfine9 0 fine9 200
Rfine10 0 fine10 200
Rfine11 0 fine11 200
Rfine12 0 fine12 200
Rfine13 vload fine13 200
Rprop0 0 prop0 200
Rprop1 0 prop1 200
Rprop2 0 prop2 200
Rprop3 0 prop3 200
Rprop4 0 prop4 200
Rprop5 0 prop5 200
Rprop6 0 prop6 200
Rpb 0 pb 200
.ic v(xdco.r3)=0 v(xdco.r1)={0.45*vdd}

* the rest of the loop's load on ckv: counter and output buffer
Xcounter vload 0 ckv ckr rst_n cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8 counter
Xoutbuf vload 0 ckv en ckout outbuf
Rrst vload rst_n 200
Cckout ckout 0 30f

* fref_d through inverters sized like the DTC's output stage, inverted source
* tc2 is a rising ckv edge after the DCO has settled and tv its period, both from a first run.
* Pulses 1 and 3 preset the decision to 1 and 0 a quarter period after and before a ckv edge,
* pulses 2 and 4 sit td from rising ckv edges. talign shifts all four, so fref_d itself keeps
* the quarter period whatever its inverters' delay.
Vfref fref_src 0 pwl(0 {vdd}
+ {tc2-4.75*tv+talign} {vdd} {tc2-4.75*tv+talign+tedge} 0 {tc2-2.25*tv} 0 {tc2-2.25*tv+tedge} {vdd}
+ {tc2+talign+td} {vdd} {tc2+talign+td+tedge} 0 {tc2+2.5*tv} 0 {tc2+2.5*tv+tedge} {vdd}
+ {tc2+5.75*tv+talign} {vdd} {tc2+5.75*tv+talign+tedge} 0 {tc2+8.25*tv} 0 {tc2+8.25*tv+tedge} {vdd}
+ {tc2+10*tv+talign+td} {vdd} {tc2+10*tv+talign+td+tedge} 0 {tc2+12.5*tv} 0 {tc2+12.5*tv+tedge} {vdd})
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
Cw_rst_n rst_n 0 {wire_cap}
Cw_en en 0 {wire_cap}
Cw_fref_r fref_r 0 {wire_cap}
Cw_fref_1 fref_1 0 {wire_cap}
Cw_fref_2 fref_2 0 {wire_cap}
Cw_ckv ckv 0 {wire_cap}
Cw_ckvb ckvb 0 {wire_cap}
Cw_fref_d fref_d 0 {wire_cap}

.control
* a first run finds a settled rising ckv edge (the 16th) and the DCO period; 9 ns holds
* the 26th edge with band 89 down to 3 GHz, below the slowest corner crossing
tran 0.5p 9n 0 2.5p uic
let vh = v(vdd)[0]/2
let tca = -1
let tcb = -1
meas tran tca when v(ckv)=$&vh rise=16
meas tran tcb when v(ckv)=$&vh rise=26
if tca lt 0 or tcb lt tca
  echo "Error: sampler bench: the first run holds no 26 rising ckv edges"
  quit
end
setplot const
let tc2 = tran1.tca
let tv = (tran1.tcb - tran1.tca)/10
alterparam tc2 = $&tc2
alterparam tv = $&tv
destroy tran1
let tstop = tc2 + 15*tv
* search windows: test edges at tc2 and tc2 + 10 tv, ckr falls after tc2 + 2.5 tv and tc2 + 12.5 tv
let tw2 = tc2 - 0.5*tv
let tw4 = tc2 + 9.5*tv
let tr2 = tc2 + 2.5*tv
let tr4 = tc2 + 12.5*tv

* results live in the const plot, every run's own plot is destroyed
let fails = 0
let meta_runs = 0
let runs = 1
let lo = 0
let hi = 0
let lo_seen = 0
let hi_seen = 0
let delta_lo = 0
let delta_hi = 0
let q_ok = 1
let ckr_delay = 0
let q_lead = -1
let power = 0
let skew = 0
let delta_minus = 0
let delta_plus = 0

* decision after the preset to 0 (pulse 4): a run at td = 0 finds where the pins cross, then
* 7 halvings of 10 ps either side of that crossing; an end counts only once a run decided there
let step = 0
let tdv = 0
let presets_equal = 0
while step lt 8
  alterparam td = $&tdv
  reset
  tran 0.5p $&tstop 0 2.5p uic
  let runs = runs + 1
  let vh = v(vdd)[0]/2
  let q2 = -1
  let q4 = -1
  let p2 = -1
  let p4 = -1
  let tf4 = -1
  let tc4 = -1
  meas tran q2 find v(q) when v(ckr)=$&vh fall=1 td=$&tr2
  meas tran q4 find v(q) when v(ckr)=$&vh fall=1 td=$&tr4
  meas tran p2 find v(q) at=$&tw2
  meas tran p4 find v(q) at=$&tw4
  meas tran tf4 when v(fref_d)=$&vh rise=1 td=$&tw4
  meas tran tc4 when v(ckv)=$&vh rise=1 td=$&tw4
  if q2 lt -0.5 or q4 lt -0.5 or p2 lt -0.5 or p4 lt -0.5 or tf4 lt 0 or tc4 lt 0
    let fails = fails + 1
  end
  if abs(q2 - vh) lt 0.8*vh or abs(q4 - vh) lt 0.8*vh
    let meta_runs = meta_runs + 1
  end
  if abs((p2 gt vh) - (p4 gt vh)) lt 0.5
    let presets_equal = presets_equal + 1
  end

  * The search takes the test decision as ckv-first when it matches the decision of the preset
  * that had ckv a quarter period first, rather than when q is high. A sampler of the wrong sign
  * then still gives its flip, and the checks below report it with q_ok = 0.
  let delta4 = tf4 - tc4
  let dq4 = abs((q4 gt vh) - (p2 gt vh)) lt 0.5
  if step eq 0
    let lo = tdv - delta4 - 10e-12
    let hi = tdv - delta4 + 10e-12
  end
  if tdv ge lo and tdv le hi
    if dq4 gt 0.5
      let hi = tdv
      let hi_seen = 1
      let delta_hi = delta4
    else
      let lo = tdv
      let lo_seen = 1
      let delta_lo = delta4
    end
  end
  destroy all
  let tdv = (lo + hi)/2
  let step = step + 1
end

* decisions 2 ps either side of the bisected flip, after both presets; q must also hold
* each preset up to its test edge
let td_flip = (lo + hi)/2
let sgn = -1
while sgn lt 2
  let tdv = td_flip + sgn*2e-12
  alterparam td = $&tdv
  reset
  tran 0.5p $&tstop 0 2.5p uic
  let runs = runs + 1
  let vh = v(vdd)[0]/2
  let q2 = -1
  let q4 = -1
  let p2 = -1
  let p4 = -1
  let tf2 = -1
  let tck2 = -1
  let tf4 = -1
  let tc4 = -1
  meas tran q2 find v(q) when v(ckr)=$&vh fall=1 td=$&tr2
  meas tran q4 find v(q) when v(ckr)=$&vh fall=1 td=$&tr4
  meas tran p2 find v(q) at=$&tw2
  meas tran p4 find v(q) at=$&tw4
  meas tran tf2 when v(fref_d)=$&vh rise=1 td=$&tw2
  meas tran tck2 when v(ckr)=$&vh rise=1 td=$&tw2
  meas tran tf4 when v(fref_d)=$&vh rise=1 td=$&tw4
  meas tran tc4 when v(ckv)=$&vh rise=1 td=$&tw4
  if q2 lt -0.5 or q4 lt -0.5 or p2 lt -0.5 or p4 lt -0.5 or tf2 lt 0 or tck2 lt 0 or tf4 lt 0 or tc4 lt 0
    let fails = fails + 1
  end
  let want = sgn gt 0
  if abs((q2 gt vh) - want) gt 0.5 or abs((q4 gt vh) - want) gt 0.5
    let q_ok = 0
  end
  if abs(q2 - vh) lt 0.8*vh or abs(q4 - vh) lt 0.8*vh
    let q_ok = 0
  end
  if p2 lt 1.8*vh or p4 gt 0.2*vh
    let q_ok = 0
  end
  if sgn lt 0
    let delta_minus = tf4 - tc4
  else
    let delta_plus = tf4 - tc4
    let ckr_delay = tck2 - tf2

    * q rises after the fourth decision only when that decision is 1 and the preset held,
    * so the edge is sought only then; otherwise q_ok is already 0
    if q4 gt 1.8*vh and p4 lt 0.2*vh
      let tq4 = -1
      let tck4 = -1
      meas tran tq4 when v(q)=$&vh rise=1 td=$&tw4
      meas tran tck4 when v(ckr)=$&vh rise=1 td=$&tw4
      if tq4 lt 0 or tck4 lt 0
        let fails = fails + 1
      else
        let q_lead = tck4 - tq4
      end
    end

    let tv4 = -1
    let tvb4 = -1
    meas tran tv4 when v(ckv)=$&vh rise=1 td=$&tw4
    let tvb_from = tv4 - tv/4
    meas tran tvb4 when v(ckvb)=$&vh fall=1 td=$&tvb_from
    if tv4 lt 0 or tvb4 lt 0
      let fails = fails + 1
    end
    let skew = tvb4 - tv4
    let ivdd = 1
    meas tran ivdd avg i(vdd) from=$&tw2 to=$&tstop
    if ivdd gt 0
      let fails = fails + 1
    end
    let power = -ivdd*2*vh
  end
  destroy all
  let sgn = sgn + 2
end

* figures only when every measurement worked and runs decided 0 and 1 at the two ends
if fails gt 0 or lo_seen eq 0 or hi_seen eq 0
  echo "Error: sampler bench: $&fails measurements failed, or no run decided at one end of the search"
  quit
end
if presets_equal gt 0
  echo "Error: sampler bench: the presets a quarter period either side of a ckv edge decided alike in $&presets_equal runs"
  quit
end
echo "# offset budget: |offset_ps| at most 2 ps (the flip against the pin crossing)"
let offset_ps = -0.5*(delta_lo + delta_hi)*1e12
let offset_ok = abs(offset_ps) le 2
let resolved_ps = 0.5*(delta_hi - delta_lo)*1e12
let check_span_ps = (delta_plus - delta_minus)*1e12
let ckr_delay_ps = ckr_delay*1e12
let power_uw = power*1e6
let skew_ps = skew*1e12
print offset_ps
print offset_ok
print resolved_ps
print check_span_ps
print meta_runs
print runs
print q_ok
print ckr_delay_ps
if q_lead gt 0
  let q_lead_ps = q_lead*1e12
  print q_lead_ps
end
print power_uw
print skew_ps
.endc

.end
