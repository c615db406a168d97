* cgm_bias testbench: operating point and start-up from an all-zero state

* supply ramps from zero with en already high, so the start-up leg alone must start the core
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en_s 0 pwl(0 0 1n {vdd})
Ren en_s en 200
Xbias vdd 0 en vbp vbn cgm_bias

* loads: the DCO header gate on vbp, a small NMOS gate on vbn
Nhdr vdd vbp vdd vdd pmos_slvt l=20n nfin=1500 asej=1.38e-12 adej=1.38e-12 psej=1.02e-4 pdej=1.02e-4
Nspare 0 vbn 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Cw_vbp vbp 0 {wire_cap}
Cw_vbn vbn 0 {wire_cap}

.tran 10p 300n 0 50p uic
.control
run
meas tran vbp_v avg v(vbp) from=250n to=300n
meas tran vbn_v avg v(vbn) from=250n to=300n
meas tran idd avg i(vdd) from=250n to=300n
meas tran vbn_early find v(vbn) at=20n
let ibias_ua = -idd*1e6
* started: settled within 10 mV by 20 ns. Without the start-up leg the core waits
* about 400 ns for leakage to start it.
let startup_ok = (abs(vbn_early - vbn_v) lt 0.01) * (ibias_ua gt 10)
print vbp_v vbn_v ibias_ua startup_ok
.endc
.end
