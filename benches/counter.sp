counter bench: increments against counted ckv edges at 5.5 GHz (ckr early and late in the period) and 7 GHz, stagger and ckv8

.param tv={1/5.5e9} tph=1n tedge=15p
.param aj=9.2e-16 pj=6.8e-8

.subckt drv_inv vdd vss a y n=4
N1 y a vdd vdd pmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
N2 y a vss vss nmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}
.ends drv_inv

Vdd vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* DCO output stand-in
Vckv ckv_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tv/2-tedge} {tv})
Xckv vdrv 0 ckv_src ckv drv_inv n=4

* ckr from the sampler's output inverter
* At 5.5 GHz ckr rises 26 ps after a falling ckv edge in the first run, about as the sampler
* retimes it at tt, and 66 ps after it in the second, later than the sampler retimes it at ss
* (about 41 ps on this bench's edges, 58 ps on the DCO's in the whole deck), 25 ps before the
* next rising edge. The second run's first ckr edge comes 19 ckv edges after reset, so with 22
* edges a cycle its third ckr edge samples 63 just before the wrap to 0, the edge whose ripple
* reaches every bit. At 7 GHz the phase is arbitrary.
Vckr ckr_src 0 pulse({vdd} 0 {tph} {tedge} {tedge} {2n-tedge} 4n)
Xckr vdrv 0 ckr_src ckr drv_inv n=2

* reset released while the ripple's delayed clock is low at every corner (0.34 ns at 5.5 GHz,
* 0.42 ns at 7 GHz), so the first count is that of the first rising edge after release
.param trst=0.335n
Vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
Xrst vdrv 0 rst_src rst_n drv_inv n=1

Xdut vdd 0 ckv ckr rst_n cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8 counter

* logic bridge loads
Ccnt0 cnt0 0 {1f+wire_cap}
Ccnt1 cnt1 0 {1f+wire_cap}
Ccnt2 cnt2 0 {1f+wire_cap}
Ccnt3 cnt3 0 {1f+wire_cap}
Ccnt4 cnt4 0 {1f+wire_cap}
Ccnt5 cnt5 0 {1f+wire_cap}
Cckv8 ckv8 0 {1f+wire_cap}
Cckr ckr 0 {1f+wire_cap}
Cw_ckv ckv 0 {wire_cap}
Cw_rst_n rst_n 0 {wire_cap}

.control
* nine ckr cycles a run, eight increments checked
let ncyc = 9
let fails = 0
let count_errors = 0
let stagger = 0
let ckv8_bad = 0
let edges_5g5 = 0
let edges_7g = 0
let edge_lag = 0
let power = 0

let run = 0
while run lt 3
  if run eq 0
    let tvv = 1/5.5e9
    let tphv = 1.026e-9
    let trstv = 0.335e-9
  end
  if run eq 1
    let tvv = 1/5.5e9
    let tphv = 3.793e-9
    let trstv = 0.335e-9
  end
  if run eq 2
    let tvv = 1/7e9
    let tphv = 1.05e-9
    let trstv = 0.415e-9
  end
  alterparam tv = $&tvv
  alterparam tph = $&tphv
  alterparam trst = $&trstv
  reset
  let tstop = tphv + 4e-9*(ncyc - 1) + 2.5e-9
  tran 0.5p $&tstop 0 1p uic
  let vh = v(vdd)[0]/2
  let vlo = 0.2*vh
  let vhi = 1.8*vh

* rising ckv edges at the pin after reset, stopping well before the end so that no search fails
  let trel = -1
  meas tran trel when v(rst_n)=$&vh rise=1
  if trel lt 0
    let fails = fails + 1
    let trel = 0.25e-9
  end
  let nedge = floor((tstop - trel - 0.1e-9)/tvv) - 1
  let tedges = vector(nedge)
  let e = 0
  while e lt nedge
    let ei = e + 1
    let tx = -1
    meas tran tx when v(ckv)=$&vh rise=$&ei td=$&trel
    if tx lt 0
      let fails = fails + 1
    end
    let tedges[e] = tx
    let e = e + 1
  end

* ckr edges
  let trise = vector(ncyc)
  let tfall = vector(ncyc)
  let k = 0
  while k lt ncyc
    let ki = k + 1
    let tx = -1
    let ty = -1
    meas tran tx when v(ckr)=$&vh rise=$&ki td=0.5n
    meas tran ty when v(ckr)=$&vh fall=$&ki td=0.5n
    if tx lt 0 or ty lt tx
      let fails = fails + 1
    end
    let trise[k] = tx
    let tfall[k] = ty
    let k = k + 1
  end

* count at every falling ckr, as the logic reads it
  let cnt = vector(ncyc)
  let held = vector(ncyc)
  let k = 0
  while k lt ncyc
    let tf = tfall[k]
    let tnext = tf + 1.9e-9
    let value = 0
    let value_late = 0
    let bit = 0
    while bit lt 6
      let b = -1
      let bl = -1
      meas tran b find v(cnt$&bit) at=$&tf
      if k lt ncyc - 1
        meas tran bl find v(cnt$&bit) at=$&tnext
      else
        let bl = b
      end
      if b lt -0.5 or bl lt -0.5
        let fails = fails + 1
      end
      if abs(b - vh) lt 0.8*vh or abs(bl - vh) lt 0.8*vh
        let fails = fails + 1
      end
      let value = value + (b gt vh)*(2^bit)
      let value_late = value_late + (bl gt vh)*(2^bit)
      let bit = bit + 1
    end
    let cnt[k] = value
    let held[k] = value_late
    let k = k + 1
  end
  echo counts of run $&run:
  print cnt

* increments against edges counted between rising ckr edges
  let k = 1
  while k lt ncyc
    let tprev = trise[k-1]
    let tnow = trise[k]
    let inside = (tedges gt tprev)*(tedges le tnow)
    let nck = mean(inside)*length(inside)
    let inc = cnt[k] - cnt[k-1]
    if inc lt 0
      let inc = inc + 64
    end
    if abs(inc - nck) gt 0.5 or abs(held[k] - cnt[k]) gt 0.5
      let count_errors = count_errors + 1
    end
    if run lt 2
      let edges_5g5 = nck
    else
      let edges_7g = nck
    end
    let k = k + 1
  end

* last ckv edge in the count, from the count since reset, ahead of rising ckr
  if run eq 0
    let k = ncyc - 1
    let tnow = trise[k]
    let before = tedges le tnow
    let nbefore = mean(before)*length(before)
    let extra = cnt[k] - nbefore
    let extra = extra - 64*floor((extra + 32)/64)
    let last = nbefore + extra - 1
    if last lt 0 or last ge nedge
      let fails = fails + 1
    else
      let edge_lag = tnow - tedges[last]
    end
    let tp0 = trise[1]
    let tp1 = trise[ncyc-1]
    let ivdd = 1
    meas tran ivdd avg i(vdd) from=$&tp0 to=$&tp1
    if ivdd gt 0
      let fails = fails + 1
    end
    let power = -ivdd*2*vh
  end

* settling of every bit that changes, from rising ckr to 90 % of the swing
  let k = 1
  while k lt ncyc
    let tr = trise[k]
    let tf = tfall[k]
    let bit = 0
    while bit lt 6
      let b0 = -1
      let b1 = -1
      meas tran b0 find v(cnt$&bit) at=$&tr
      meas tran b1 find v(cnt$&bit) at=$&tf
      if abs((b0 gt vh) - (b1 gt vh)) gt 0.5
        let ts = -1
        if b1 gt vh
          meas tran ts when v(cnt$&bit)=$&vhi rise=1 td=$&tr
        else
          meas tran ts when v(cnt$&bit)=$&vlo fall=1 td=$&tr
        end
        if ts lt 0
          let fails = fails + 1
        end
        if ts - tr gt stagger
          let stagger = ts - tr
        end
      end
      let bit = bit + 1
    end
    let k = k + 1
  end

* ckv8 over eight of its periods holds exactly 64 ckv edges
  let t8a = -1
  let t8b = -1
  meas tran t8a when v(ckv8)=$&vh rise=2 td=0.5n
  meas tran t8b when v(ckv8)=$&vh rise=10 td=0.5n
  let s8lo = -1
  let s8hi = -1
  meas tran s8lo min v(ckv8) from=$&t8a to=$&t8b
  meas tran s8hi max v(ckv8) from=$&t8a to=$&t8b
  if t8a lt 0 or t8b lt t8a or s8lo lt -0.5
    let fails = fails + 1
  end
  let inside = (tedges gt t8a)*(tedges le t8b)
  let n8 = mean(inside)*length(inside)
  if abs(n8 - 64) gt 0.5 or s8lo gt vlo or s8hi lt vhi
    let ckv8_bad = ckv8_bad + 1
  end

  destroy all
  let run = run + 1
end

* figures only when every measurement worked
if fails eq 0
  let stagger_ps = stagger*1e12
  let ckv8_ok = 1 - (ckv8_bad gt 0)
  let edges_checked = edges_5g5 + edges_7g
  let edge_lag_ps = edge_lag*1e12
  let power_uw = power*1e6
end
print count_errors
print stagger_ps
print ckv8_ok
print edges_checked
print edge_lag_ps
print power_uw
.endc

.end
