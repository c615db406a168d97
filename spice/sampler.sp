* sampler: StrongARM phase detector with retiming on falling ckv

* C2MOS flop on falling ckv with a static inverted output
* Both phases come from the DCO, so ckv and ckvb see the same gate load.
.subckt sampler_flop vdd vss ckv ckvb d qn
.param aj=9.2e-16 pj=6.8e-8
* master, transparent while ckv is high
* one fin throughout, each latch has half a DCO period
N1 m1 d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 mb ckvb m1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 mb ckv m2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 m2 d vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* slave, transparent while ckv is low
N5 s1 mb vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N6 sl ckv s1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N7 sl ckvb s2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N8 s2 mb vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* output, drives the logic bridge
N9 qn sl vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N10 qn sl vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

Cw_m1 m1 vss {wire_cap}
Cw_mb mb vss {wire_cap}
Cw_m2 m2 vss {wire_cap}
Cw_s1 s1 vss {wire_cap}
Cw_sl sl vss {wire_cap}
Cw_s2 s2 vss {wire_cap}
.ends sampler_flop

* C2MOS latch, transparent while ckv is low, with a static output
.subckt sampler_latch vdd vss ckv ckvb d q
.param aj=9.2e-16 pj=6.8e-8
* one fin, light load on the set-reset latch
N1 l1 d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 lq ckv l1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 lq ckvb l2 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 l2 d vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N5 q lq vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the logic bridge
N6 q lq vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the logic bridge
Cw_l1 l1 vss {wire_cap}
Cw_lq lq vss {wire_cap}
Cw_l2 l2 vss {wire_cap}
.ends sampler_latch

.subckt sampler vdd vss ckv ckvb fref_d q ckr
.param aj=9.2e-16 pj=6.8e-8

* input buffers
* Two inverters delay ckv by about the latch's own aperture delay, so the decision flips with
* fref_d and ckv aligned at the pins rather than 13 ps early.
N1 ckvi ckv vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one-fin load on the DCO
N2 ckvi ckv vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one-fin load on the DCO
N3 ckvd ckvi vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the input pair
N4 ckvd ckvi vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the input pair
N5 ckvbi ckvb vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one-fin load on the DCO
N6 ckvbi ckvb vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one-fin load on the DCO
N7 ckvbd ckvbi vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the input pair
N8 ckvbd ckvbi vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the input pair

* StrongARM latch, evaluates while fref_d is high
* oa falls when ckv is above ckvb at the fref_d edge
N9 tail fref_d vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ tail sets the integration time
N10 xa ckvd tail vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ input pair, gm against kickback
N11 xb ckvbd tail vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ input pair, gm against kickback
N12 oa ob xa vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ regeneration
N13 ob oa xb vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ regeneration
N14 oa ob vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ regeneration
N15 ob oa vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ regeneration
N16 oa fref_d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ reset, 2 ns available
N17 ob fref_d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ reset, 2 ns available
N18 xa fref_d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ reset, 2 ns available
N19 xb fref_d vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ reset, 2 ns available

* NAND set-reset latch holds the decision while the StrongARM resets
* Pull-downs are two fins because the falling output is stacked and must settle in half a period.
N20 la oa vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N21 la lb vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N22 la oa na vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N23 na lb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N24 lb ob vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N25 lb la vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N26 lb ob nb vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N27 nb la vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* decision retimed on the next falling ckv
* A latch rather than a flip-flop, because the set-reset latch already holds the decision for
* the reference cycle and a master stage would not settle within half a period at ss.
X1 vdd vss ckv ckvb la q sampler_latch

* reference retimed twice, ckr one DCO period after q
X2 vdd vss ckv ckvb fref_d frefb sampler_flop
X3 vdd vss ckv ckvb frefb ckr sampler_flop

Cw_ckvi ckvi vss {wire_cap}
Cw_ckvd ckvd vss {wire_cap}
Cw_ckvbi ckvbi vss {wire_cap}
Cw_ckvbd ckvbd vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_xa xa vss {wire_cap}
Cw_xb xb vss {wire_cap}
Cw_oa oa vss {wire_cap}
Cw_ob ob vss {wire_cap}
Cw_la la vss {wire_cap}
Cw_lb lb vss {wire_cap}
Cw_na na vss {wire_cap}
Cw_nb nb vss {wire_cap}
Cw_frefb frefb vss {wire_cap}
.ends sampler
