* outbuf: synchronised enable, glitch-free clock gate and 30 fF clock driver

* static latch, transparent while open is high, inverting
* Single-fin lvt devices throughout. lvt buys the setup margin into the gate
* latch at 7 GHz at the slow corner, and the keeper is clocked, so no device has
* to win a fight.
.subckt outbuf_latch vdd vss open openb d qn
.param aj=9.2e-16 pj=6.8e-8
N1 l open d vss nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 l openb d vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 qn l vdd vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 qn l vss vss nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* keeper
N5 f qn vdd vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N6 f qn vss vss nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N7 l openb f vss nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N8 l open f vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Cw_l l vss {wire_cap}
Cw_f f vss {wire_cap}
.ends outbuf_latch

.subckt outbuf vdd vss ckv en ckout
.param aj=9.2e-16 pj=6.8e-8

* clock phases
N1 ckb ckv vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ small load on the DCO
N2 ckb ckv vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ small load on the DCO
N3 ck ckb vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ten latch gates and the NAND
N4 ck ckb vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ten latch gates and the NAND

* enable input
N5 enb en vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one gate for the logic to drive
N6 enb en vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ one gate for the logic to drive

* two-flop synchroniser on falling ckv
X1 vdd vss ck ckb enb m1 outbuf_latch
X2 vdd vss ckb ck m1 sync1b outbuf_latch
X3 vdd vss ck ckb sync1b m2 outbuf_latch
X4 vdd vss ckb ck m2 sync2b outbuf_latch

* gate latch, transparent while ckv is low
X5 vdd vss ckb ck sync2b gate outbuf_latch

* clock gate, g0 low while ck and gate are high
N7 g0 ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the first chain stage
N8 g0 gate vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the first chain stage
N9 g0 ck gn vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ series pair, matches the pull-up
N10 gn gate vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ series pair, matches the pull-up

* output chain
* Each stage is about three times the last, ending at 40 fins for the 30 fF load.
* The first two stages are skewed to delay ckout's rise against its fall. ckv comes from
* the ring high for 55 to 58% of the period, because the output stage reads the third node
* at vdd/2 while the ring swings only to vring, and the skew takes that back at every corner.
N11 g1 g0 vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ slow rise, skew
N12 g1 g0 vss vss nmos_rvt l=20n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} $ fast fall, same 8-fin load on the NAND
N13 g2 g1 vdd vdd pmos_rvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj} $ fast rise, skew
N14 g2 g1 vss vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} $ slow fall, same 24-fin load on g1
N15 ckout g2 vdd vdd pmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
N16 ckout g2 vss vss nmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}

Cw_ckb ckb vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_m1 m1 vss {wire_cap}
Cw_sync1b sync1b vss {wire_cap}
Cw_m2 m2 vss {wire_cap}
Cw_sync2b sync2b vss {wire_cap}
Cw_gate gate vss {wire_cap}
Cw_g0 g0 vss {wire_cap}
Cw_gn gn vss {wire_cap}
Cw_g1 g1 vss {wire_cap}
Cw_g2 g2 vss {wire_cap}
.ends outbuf
