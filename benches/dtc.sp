* dtc bench: delays of a few codes at a 2.4 ns reference, and code steps in the low phase
.param aj=9.2e-16 pj=6.8e-8

* reference buffer
.subckt dtcbench_inv vdd vss a y fins=2
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
.ends dtcbench_inv

* the supply ramps up from zero and the run starts without an operating point, which
* the kit model does not always find for this line at the fast corner
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* fref rises at 0.3 ns + k 2.4 ns at the dtc pin, cycle 0 is a warm-up
Vref ref 0 pulse(0 {vdd} 0.284n 15p 15p 1.185n 2.4n)
Xb1 vdd vss ref refb dtcbench_inv fins=2
Xb2 vdd vss refb fref dtcbench_inv fins=4
Cw_refb refb vss {wire_cap}
Cw_fref fref vss {wire_cap}

* codes by cycle: 0 0 15 16 240 255 256 271 272 495 511 0 511
* each change starts 0.3 ns after a falling edge of fref and takes 20 ps, through 200 ohm
Vc0 cs0 0 pwl(0.00n 0 4.20n 0 4.22n {vdd} 6.60n {vdd} 6.62n 0 11.40n 0 11.42n {vdd} 13.80n {vdd} 13.82n 0 16.20n 0 16.22n {vdd} 18.60n {vdd} 18.62n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc1 cs1 0 pwl(0.00n 0 4.20n 0 4.22n {vdd} 6.60n {vdd} 6.62n 0 11.40n 0 11.42n {vdd} 13.80n {vdd} 13.82n 0 16.20n 0 16.22n {vdd} 18.60n {vdd} 18.62n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc2 cs2 0 pwl(0.00n 0 4.20n 0 4.22n {vdd} 6.60n {vdd} 6.62n 0 11.40n 0 11.42n {vdd} 13.80n {vdd} 13.82n 0 16.20n 0 16.22n {vdd} 18.60n {vdd} 18.62n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc3 cs3 0 pwl(0.00n 0 4.20n 0 4.22n {vdd} 6.60n {vdd} 6.62n 0 11.40n 0 11.42n {vdd} 13.80n {vdd} 13.82n 0 16.20n 0 16.22n {vdd} 18.60n {vdd} 18.62n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc4 cs4 0 pwl(0.00n 0 6.60n 0 6.62n {vdd} 13.80n {vdd} 13.82n 0 18.60n 0 18.62n {vdd} 21.00n {vdd} 21.02n 0 23.40n 0 23.42n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc5 cs5 0 pwl(0.00n 0 9.00n 0 9.02n {vdd} 13.80n {vdd} 13.82n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc6 cs6 0 pwl(0.00n 0 9.00n 0 9.02n {vdd} 13.80n {vdd} 13.82n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc7 cs7 0 pwl(0.00n 0 9.00n 0 9.02n {vdd} 13.80n {vdd} 13.82n 0 21.00n 0 21.02n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Vc8 cs8 0 pwl(0.00n 0 13.80n 0 13.82n {vdd} 25.80n {vdd} 25.82n 0 28.20n 0 28.22n {vdd})
Rc0 cs0 code0 200
Cw_code0 code0 vss {wire_cap}
Rc1 cs1 code1 200
Cw_code1 code1 vss {wire_cap}
Rc2 cs2 code2 200
Cw_code2 code2 vss {wire_cap}
Rc3 cs3 code3 200
Cw_code3 code3 vss {wire_cap}
Rc4 cs4 code4 200
Cw_code4 code4 vss {wire_cap}
Rc5 cs5 code5 200
Cw_code5 code5 vss {wire_cap}
Rc6 cs6 code6 200
Cw_code6 code6 vss {wire_cap}
Rc7 cs7 code7 200
Cw_code7 code7 vss {wire_cap}
Rc8 cs8 code8 200
Cw_code8 code8 vss {wire_cap}

Xdut vdd vss fref code0 code1 code2 code3 code4 code5 code6 code7 code8 fref_d dtc

* stand-in for the sampler clock input (2 fF of gate) until that block exists
Cload fref_d vss 2f
Cw_fref_d fref_d vss {wire_cap}

* the kit model gives ngspice no truncation error, so the step is held at 1 ps
.tran 1p 31.5n 0 1p uic

.control
run
let half = vecmax(v(vdd))/2

* rising-edge delay of cycles 1 to 12, counted from the low phase of the warm-up cycle
meas tran d1 trig v(fref) val=$&half rise=1 td=2n targ v(fref_d) val=$&half rise=1 td=2n
meas tran d2 trig v(fref) val=$&half rise=2 td=2n targ v(fref_d) val=$&half rise=2 td=2n
meas tran d3 trig v(fref) val=$&half rise=3 td=2n targ v(fref_d) val=$&half rise=3 td=2n
meas tran d4 trig v(fref) val=$&half rise=4 td=2n targ v(fref_d) val=$&half rise=4 td=2n
meas tran d5 trig v(fref) val=$&half rise=5 td=2n targ v(fref_d) val=$&half rise=5 td=2n
meas tran d6 trig v(fref) val=$&half rise=6 td=2n targ v(fref_d) val=$&half rise=6 td=2n
meas tran d7 trig v(fref) val=$&half rise=7 td=2n targ v(fref_d) val=$&half rise=7 td=2n
meas tran d8 trig v(fref) val=$&half rise=8 td=2n targ v(fref_d) val=$&half rise=8 td=2n
meas tran d9 trig v(fref) val=$&half rise=9 td=2n targ v(fref_d) val=$&half rise=9 td=2n
meas tran d10 trig v(fref) val=$&half rise=10 td=2n targ v(fref_d) val=$&half rise=10 td=2n
meas tran d11 trig v(fref) val=$&half rise=11 td=2n targ v(fref_d) val=$&half rise=11 td=2n
meas tran d12 trig v(fref) val=$&half rise=12 td=2n targ v(fref_d) val=$&half rise=12 td=2n

let delay0_ps = d1*1e12
let range_ps = (d10 - d1)*1e12
let lsb_ps = range_ps/511

* taps at the bottom, across the middle carry, above it and at the top
let tap_a = d3 - d1
let tap_b = d6 - d4
let tap_c = d8 - d6
let tap_d = d10 - d9
let tap_ab = (tap_a + tap_b - abs(tap_a - tap_b))/2
let tap_cd = (tap_c + tap_d - abs(tap_c - tap_d))/2
let tap_ps = (tap_ab + tap_cd - abs(tap_ab - tap_cd))/2*1e12

* sixteen fine steps against the tap from 256 to 272
let fine_span_ratio = (d7 - d6)*16/15/tap_c

* code steps: repeat delays must match, and fref_d must stay low in both low phases
let step_error_ps = (abs(d11 - d1) + abs(d12 - d10))*1e12
meas tran runt_down max v(fref_d) from=25.65n to=26.68n
meas tran runt_up max v(fref_d) from=28.05n to=29.08n

* time from the step to 0 until the falling edge of code 511 leaves the 16-tap segment
meas tran line_end when v(xdut.s4_16)=$&half fall=1 td=25.5n
let inflight_ps = (line_end - 25.8e-9)*1e12

* after the warm-up, every edge of fref_d beyond one rise and one fall a cycle is a glitch
let high = v(fref_d) gt half
let count = length(high)
let judged = time[1,count-1] gt 2e-9
let rises = (high[1,count-1] gt high[0,count-2])*judged
let falls = (high[0,count-2] gt high[1,count-1])*judged
let extra = abs(mean(rises)*length(rises) - 12) + abs(mean(falls)*length(falls) - 12)
let runts = (runt_down gt 0.1*half*2) + (runt_up gt 0.1*half*2)
let glitches = floor(extra + runts + 0.5)

print delay0_ps range_ps lsb_ps tap_ps fine_span_ratio glitches step_error_ps inflight_ps
.endc
.end
