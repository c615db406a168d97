* nfin check case: one garbled and one fractional fin count

.subckt nfin_case a b vdd vss w=2
.param half={w/4}
NOK a b vss vss nmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NG a b vss vss nmos_rvt l=20n nfin=3fins asej=9.2e-16 adej=9.2e-16 psej=6.8e-8 pdej=6.8e-8
NF a b vdd vdd pmos_rvt l=20n nfin={half} asej={half*9.2e-16} adej={half*9.2e-16} psej={half*6.8e-8} pdej={half*6.8e-8}
.ends nfin_case
