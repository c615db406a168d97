* cgm_bias: beta-multiplier constant-gm bias with start-up leg

.subckt cgm_bias vdd vss en vbp vbn
.param aj=9.2e-16 pj=6.8e-8 R=1.25k Rst=400k

* enable
NPen enb en vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ gate load only
NNen enb en vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* core
NN1 vbn vbn vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ unit diode
NN2 vbp vbn rs vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} $ K = 4
R1 rs vss {R*res_scale}
NP3 vbn vbp vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ one fin keeps vdd - vbp large for a light header
NP4 vbp vbp vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}

* start-up
Rst st vdd {Rst*res_scale}
NS1 vbp st vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ pulls vbp down until current flows
NS2 st vbn vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ sinks far more than Rst once vbn is up

* disable
NPoff vbp en vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NNoff vbn enb vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NNst st enb vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* wire loads
Cw_enb enb vss {wire_cap}
Cw_rs rs vss {wire_cap}
Cw_st st vss {wire_cap}
.ends cgm_bias
