outbuf bench: gated 5.5 GHz clock into 30 fF, enable toggled at six phases of ckv

.param tck={1/5.5e9} tedge=15p
.param aj=9.2e-16 pj=6.8e-8

* kit-device inverter for the ideal sources
.subckt drv_inv vdd vss a y
N1 y a vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
N2 y a vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
.ends drv_inv

* supplies, block apart from the drivers
Vblk vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* ckv, rising mid-edge at 7.5 ps + k tck
Vck ck_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Xck1 vdrv 0 ck_src ck_mid drv_inv
Xck2 vdrv 0 ck_mid ckv drv_inv

* en through the same two inverters, so its phase matches ckv at the pins
* en edges in ckv cycles: on at 6.5 (falling ckv), off at 20.25, on at 34.0 (rising ckv),
* off at 48.5 (falling ckv), on at 62.75, off at 76.55, on at 90.45
Ven en_src 0 pwl(0 0
+ {6.5*tck} 0 {6.5*tck+tedge} {vdd}
+ {20.25*tck} {vdd} {20.25*tck+tedge} 0
+ {34*tck} 0 {34*tck+tedge} {vdd}
+ {48.5*tck} {vdd} {48.5*tck+tedge} 0
+ {62.75*tck} 0 {62.75*tck+tedge} {vdd}
+ {76.55*tck} {vdd} {76.55*tck+tedge} 0
+ {90.45*tck} 0 {90.45*tck+tedge} {vdd})
Xen1 vdrv 0 en_src en_mid drv_inv
Xen2 vdrv 0 en_mid en drv_inv

Xdut vdd 0 ckv en ckout outbuf

* serializer clock pin and its wire
Cload ckout 0 30f
Cw_ckv ckv 0 {wire_cap}
Cw_en en 0 {wire_cap}
Cw_ckout ckout 0 {wire_cap}
Cw_ck_mid ck_mid 0 {wire_cap}
Cw_en_mid en_mid 0 {wire_cap}

.control
* 112 cycles
tran 0.5p 20.36n 0 0.5p

let vs = v(vdd)[0]
let vh = vs/2
let vlo = 0.2*vs
let vhi = 0.8*vs

* ckv period and en crossings at the block pins
meas tran tck trig v(ckv) val=$&vh rise=2 targ v(ckv) val=$&vh rise=3
meas tran ten1 when v(en)=$&vh rise=1
meas tran tdis1 when v(en)=$&vh fall=1
meas tran ten2 when v(en)=$&vh rise=2
meas tran tdis2 when v(en)=$&vh fall=2
meas tran ten3 when v(en)=$&vh rise=3
meas tran tdis3 when v(en)=$&vh fall=3
meas tran ten4 when v(en)=$&vh rise=4

* every ckout pulse between successive mid-swing crossings
* Walk the crossings one at a time from the first rise after en is first
* asserted, which skips the power-up state of the synchroniser, and stop while
* en is still high, so every search finds an edge. Redirect the walk's own
* measures to keep hundreds of lines out of the log.
let tlimit = ten4 + 14*tck
let tdutystart = ten4 + 6*tck
meas tran tprev when v(ckout)=$&vh rise=1 from=$&ten1
let level = 1
let minpulse = 1
let highsum = 0
let lowsum = 0
let count = 0
while count lt 400
  let tfrom = tprev + 5e-14
  meas tran tnext when v(ckout)=$&vh cross=1 from=$&tfrom > /dev/null
  let width = tnext - tprev
  if width lt minpulse
    let minpulse = width
  end
  if tprev gt tdutystart
    if level gt 0
      let highsum = highsum + width
    else
      let lowsum = lowsum + width
    end
  end
  let level = 1 - level
  let tprev = tnext
  let count = count + 1
  if tprev gt tlimit
    break
  end
end
let min_pulse_pct = 100*minpulse/tck
let duty_pct = 100*highsum/(highsum + lowsum)

* gating latency, from each en edge to the first ckout rise or the last fall
meas tran ton1 when v(ckout)=$&vh rise=1 from=$&ten1
meas tran ton2 when v(ckout)=$&vh rise=1 from=$&ten2
meas tran ton3 when v(ckout)=$&vh rise=1 from=$&ten3
meas tran ton4 when v(ckout)=$&vh rise=1 from=$&ten4
let toff1from = tdis1 + 4*tck
let toff2from = tdis2 + 4*tck
let toff3from = tdis3 + 4*tck
meas tran toff1 when v(ckout)=$&vh rise=1 from=$&toff1from
meas tran toff2 when v(ckout)=$&vh rise=1 from=$&toff2from
meas tran toff3 when v(ckout)=$&vh rise=1 from=$&toff3from
let on_cycles = (ton1 - ten1)/tck
if (ton2 - ten2)/tck gt on_cycles
  let on_cycles = (ton2 - ten2)/tck
end
if (ton3 - ten3)/tck gt on_cycles
  let on_cycles = (ton3 - ten3)/tck
end
if (ton4 - ten4)/tck gt on_cycles
  let on_cycles = (ton4 - ten4)/tck
end
meas tran tlast1 when v(ckout)=$&vh fall=last from=$&tdis1 to=$&ten2
meas tran tlast2 when v(ckout)=$&vh fall=last from=$&tdis2 to=$&ten3
meas tran tlast3 when v(ckout)=$&vh fall=last from=$&tdis3 to=$&ten4
let off_cycles = (tlast1 - tdis1)/tck
if (tlast2 - tdis2)/tck gt off_cycles
  let off_cycles = (tlast2 - tdis2)/tck
end
if (tlast3 - tdis3)/tck gt off_cycles
  let off_cycles = (tlast3 - tdis3)/tck
end
let off_ok = (toff1 gt ten2)*(toff2 gt ten3)*(toff3 gt ten4)
let gate_ok = off_ok*(on_cycles lt 4)

* edge rate and power, enabled
let tedge = ten4 + 8*tck
meas tran t20 when v(ckout)=$&vlo rise=1 from=$&tedge
meas tran t80 when v(ckout)=$&vhi rise=1 from=$&t20
let tr_ps = (t80 - t20)*1e12
let tpstart = ten4 + 6*tck
let tpstop = tpstart + 8*tck
meas tran iblk avg i(vblk) from=$&tpstart to=$&tpstop
let power_mw = -iblk*vs*1e3

print min_pulse_pct
print duty_pct
print tr_ps
print power_mw
print on_cycles
print off_cycles
print gate_ok
.endc

.end
