* counter: six-bit TSPC ripple counter with staggered sampling on ckr

* divide-by-2 stage, o toggles on every rising c and the bit is its complement
* rn low holds o high (bit 0) whether c runs or not.
.subckt counter_stage vdd vss c rn o
.param aj=9.2e-16 pj=6.8e-8
* one fin unless noted, enough to toggle at 7 GHz at ss
N1 a1 o vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 a c a1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 a o vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 b c vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N5 b a e1 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N6 e1 c vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N7 o b vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ carry edge, eight gates of load
N8 o c e2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N9 e2 b e3 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N10 e3 rn vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ third in the stack, two fins
N11 o rn vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Cw_a1 a1 vss {wire_cap}
Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_e1 e1 vss {wire_cap}
Cw_e2 e2 vss {wire_cap}
Cw_e3 e3 vss {wire_cap}
.ends counter_stage

* sampling flop on rising c, qn = not d
.subckt counter_flop vdd vss c d qn
.param aj=9.2e-16 pj=6.8e-8
* one fin, 250 MHz clock and a light load on the ripple
N1 a1 d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 a c a1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 a d vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 b c vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N5 b a e1 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N6 e1 c vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N7 qn b vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N8 qn c e2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N9 e2 b vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Cw_a1 a1 vss {wire_cap}
Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_e1 e1 vss {wire_cap}
Cw_e2 e2 vss {wire_cap}
.ends counter_flop

* output latch, transparent while c is high, then the output inverter
.subckt counter_latch vdd vss c cb d q
.param aj=9.2e-16 pj=6.8e-8
* one fin, transparent for 2 ns
N1 l1 d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 zb cb l1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 zb c l2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 l2 d vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N5 q zb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the logic bridge
N6 q zb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the logic bridge
Cw_l1 l1 vss {wire_cap}
Cw_zb zb vss {wire_cap}
Cw_l2 l2 vss {wire_cap}
.ends counter_latch

* replica delay of one ripple stage
* The pull-down of yb is stacked two high, as in the ripple's precharged stage, and every device
* has one fin as there.
.subckt counter_delay vdd vss a y yb
.param aj=9.2e-16 pj=6.8e-8
N1 yb a vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 yb vdd m vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 m a vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 y yb vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N5 y yb vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Cw_m m vss {wire_cap}
.ends counter_delay

.subckt counter vdd vss ckv ckr rst_n cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8
.param aj=9.2e-16 pj=6.8e-8

* reset input
N1 rst rst_n vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 rst rst_n vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 rn rst vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ twelve reset gates
N4 rn rst vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ twelve reset gates

* ripple clock
* ckr rises a C2MOS stage and an inverter after a falling ckv edge, where the sampler retimes
* the reference. The ripple is clocked through the same two gates after a rising edge, so each
* staggered sample sits about half a DCO period from the ripple of the rising edges either
* side of it, whatever the corner. Without them the next edge's ripple overtook the sample of
* bit 5 at ss.
N7 k1 ckv vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ stack of two, as the C2MOS stage
N8 ckd vss k1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ always on, the stage's clock device
N9 ckd vdd k2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ always on, the stage's clock device
N10 k2 ckv vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ stack of two, as the C2MOS stage
N11 ckc ckd vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ as the sampler's ckr inverter
N12 ckc ckd vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ as the sampler's ckr inverter

* ripple, each stage clocked when the bit below falls
X0 vdd vss ckc rn o0 counter_stage
X1 vdd vss o0 rn o1 counter_stage
X2 vdd vss o1 rn o2 counter_stage
X3 vdd vss o2 rn o3 counter_stage
X4 vdd vss o3 rn o4 counter_stage
X5 vdd vss o4 rn o5 counter_stage

* ckv divided by 8
N5 ckv8 o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the detector bridge
N6 ckv8 o2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the detector bridge

* staggered sampling clocks, s(i) follows ckr by i ripple stages
XD0 vdd vss ckr s0 s0b counter_delay
XD1 vdd vss s0 s1 s1b counter_delay
XD2 vdd vss s1 s2 s2b counter_delay
XD3 vdd vss s2 s3 s3b counter_delay
XD4 vdd vss s3 s4 s4b counter_delay
XD5 vdd vss s4 s5 s5b counter_delay
XD6 vdd vss s5 sf sfb counter_delay

* samples, the flop output is the bit
XS0 vdd vss s0 o0 b0 counter_flop
XS1 vdd vss s1 o1 b1 counter_flop
XS2 vdd vss s2 o2 b2 counter_flop
XS3 vdd vss s3 o3 b3 counter_flop
XS4 vdd vss s4 o4 b4 counter_flop
XS5 vdd vss s5 o5 b5 counter_flop

* all six bits re-registered past the last stage
XL0 vdd vss sf sfb b0 cnt0 counter_latch
XL1 vdd vss sf sfb b1 cnt1 counter_latch
XL2 vdd vss sf sfb b2 cnt2 counter_latch
XL3 vdd vss sf sfb b3 cnt3 counter_latch
XL4 vdd vss sf sfb b4 cnt4 counter_latch
XL5 vdd vss sf sfb b5 cnt5 counter_latch

Cw_rst rst vss {wire_cap}
Cw_rn rn vss {wire_cap}
Cw_k1 k1 vss {wire_cap}
Cw_k2 k2 vss {wire_cap}
Cw_ckd ckd vss {wire_cap}
Cw_ckc ckc vss {wire_cap}
Cw_o0 o0 vss {wire_cap}
Cw_o1 o1 vss {wire_cap}
Cw_o2 o2 vss {wire_cap}
Cw_o3 o3 vss {wire_cap}
Cw_o4 o4 vss {wire_cap}
Cw_o5 o5 vss {wire_cap}
Cw_s0 s0 vss {wire_cap}
Cw_s1 s1 vss {wire_cap}
Cw_s2 s2 vss {wire_cap}
Cw_s3 s3 vss {wire_cap}
Cw_s4 s4 vss {wire_cap}
Cw_s5 s5 vss {wire_cap}
Cw_sf sf vss {wire_cap}
Cw_s0b s0b vss {wire_cap}
Cw_s1b s1b vss {wire_cap}
Cw_s2b s2b vss {wire_cap}
Cw_s3b s3b vss {wire_cap}
Cw_s4b s4b vss {wire_cap}
Cw_s5b s5b vss {wire_cap}
Cw_sfb sfb vss {wire_cap}
Cw_b0 b0 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_b3 b3 vss {wire_cap}
Cw_b4 b4 vss {wire_cap}
Cw_b5 b5 vss {wire_cap}
.ends counter
