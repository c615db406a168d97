* dco: three-stage ring with band, fine and proportional banks

.subckt dco_inv in out vdd vss wn=1 wp=1
NP out in vdd vdd pmos_rvt l=20n nfin={wp} asej={wp*9.2e-16} adej={wp*9.2e-16} psej={wp*6.8e-8} pdej={wp*6.8e-8} $ sized at each instance
NN out in vss vss nmos_rvt l=20n nfin={wn} asej={wn*9.2e-16} adej={wn*9.2e-16} psej={wn*6.8e-8} pdej={wn*6.8e-8}
.ends dco_inv

* ring stage, both sides stacked for flicker
.subckt dco_stage in out vtop vss w=1
NP1 mp in vtop vtop pmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8} $ wring, set by power
NP2 out in mp vtop pmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NN2 out in mn vss nmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NN1 mn in vss vss nmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
Cw_mp mp vss {wire_cap}
Cw_mn mn vss {wire_cap}
.ends dco_stage

* band bit: one switched capacitor on every ring node
* An open switch leaves its plate pulled to vplate through a resistor. The plate then swings
* about vplate, so it neither falls below ground nor takes the switch's gate oxide past the
* supply (pulled to vdd it reached 1.0 V). Left floating, plates settled by the switch's own
* reverse conduction and leakage, which moved f by 200 ppm over 10 ns after every band change.
.subckt dco_band b r1 r2 r3 vdd vss vplate c=1f w=1 r=1k wt=1 wi=2
NPi g b vdd vdd pmos_rvt l=20n nfin={wi} asej={wi*9.2e-16} adej={wi*9.2e-16} psej={wi*6.8e-8} pdej={wi*6.8e-8} $ drives the switch gates only; wider for the top bits, whose switches doubled
NNi g b vss vss nmos_rvt l=20n nfin={wi} asej={wi*9.2e-16} adej={wi*9.2e-16} psej={wi*6.8e-8} pdej={wi*6.8e-8}
NPt t g vplate vdd pmos_rvt l=20n nfin={wt} asej={wt*9.2e-16} adej={wt*9.2e-16} psej={wt*6.8e-8} pdej={wt*6.8e-8} $ scaled with the bit, so t stays stiff against the plates
NNt t g vss vss nmos_rvt l=20n nfin={wt} asej={wt*9.2e-16} adej={wt*9.2e-16} psej={wt*6.8e-8} pdej={wt*6.8e-8}
NS1 p1 g vss vss nmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8} $ scaled with c, same RC for every bit
NS2 p2 g vss vss nmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NS3 p3 g vss vss nmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
C1 r1 p1 {c*cap_scale}
C2 r2 p2 {c*cap_scale}
C3 r3 p3 {c*cap_scale}
R1 p1 t {r*res_scale}
R2 p2 t {r*res_scale}
R3 p3 t {r*res_scale}
Cw_g g vss {wire_cap}
Cw_t t vss {wire_cap}
Cw_p1 p1 vss {wire_cap}
Cw_p2 p2 vss {wire_cap}
Cw_p3 p3 vss {wire_cap}
.ends dco_band

* gate load of an inverter input of w fins, the dummy that matches a stage's fan-out
.subckt dco_load a vdd vss w=1
NN vss a vss vss nmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8} $ sized at each instance
NP vdd a vdd vdd pmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
.ends dco_load

* fine bit: a PMOS capacitor on a sub-node, its channel driven by three inverters
* Driven straight from the logic, the 4096 fins of bit 13's inverter put about 1 pF on its pin,
* and across the mid-scale carry the code passed through 12284 for some 300 ps, which moved
* the phase by about 20 ps at ff. Every bit now has the same three stages with a fan-out of 17
* at each internal node (a dummy load makes it up where the next stage is smaller), so the
* bits switch within a few ps of one another, and each pin is one small inverter.
.subckt dco_fine b sub vdd vss wc=1 wd=1 w1=1 w2=1
* w1 = max(1, wd/256) and w2 = max(1, wd/16), given whole at each instance
X1 b n1 vdd vss dco_inv wn={w1} wp={w1} $ a sixteenth of the next stage, at least one fin
X2 n1 n2 vdd vss dco_inv wn={w2} wp={w2} $ a sixteenth of the last stage, at least one fin
Xl1 n1 vdd vss dco_load w={17*w1-w2} $ makes the fan-out at n1 17
Xl2 n2 vdd vss dco_load w={17*w2-wd} $ makes the fan-out at n2 17
NPi sd n2 vdd vdd pmos_rvt l=20n nfin={wd} asej={wd*9.2e-16} adej={wd*9.2e-16} psej={wd*6.8e-8} pdej={wd*6.8e-8} $ scaled with wc, so every bit sees the same drive RC
NNi sd n2 vss vss nmos_rvt l=20n nfin={wd} asej={wd*9.2e-16} adej={wd*9.2e-16} psej={wd*6.8e-8} pdej={wd*6.8e-8}
NC sd sub sd vdd pmos_slvt l=20n nfin={wc} asej={wc*9.2e-16} adej={wc*9.2e-16} psej={wc*6.8e-8} pdej={wc*6.8e-8} $ nfin is the bit's weight; slvt stays inverted with the sub-node at vmid
Cw_n1 n1 vss {wire_cap}
Cw_n2 n2 vss {wire_cap}
Cw_sd sd vss {wire_cap}
.ends dco_fine

* proportional bit: the capacitor follows pb only while enabled
* The pull-down goes to pbb (pb inverted) rather than through a series stack, so
* no cell has a floating internal node (a NAND stack made the ff operating point fail).
* The enable is buffered in the cell, because pbb couples into it through the enable
* device's channel and kicked an unbuffered input 0.12 V past the supply at ff, and a
* buffer a quarter of the enable's width 0.15 V at ss.
.subckt dco_prop en pb pbb sub vdd vss w=1 wb=1
Xe1 en enb vdd vss dco_inv wn={wb} wp={wb} $ a quarter of the next stage, at least one fin
Xe2 enb enl vdd vss dco_inv wn={w} wp={w} $ as wide as the enable devices, so it holds enl against pbb
NPen sd enl vdd vdd pmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NPpb sd pb vdd vdd pmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NNen sd enl pbb vss nmos_rvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8}
NC sd sub sd vdd pmos_slvt l=20n nfin={w} asej={w*9.2e-16} adej={w*9.2e-16} psej={w*6.8e-8} pdej={w*6.8e-8} $ same device and drive ratio as a fine bit
Cw_sd sd vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_enl enl vss {wire_cap}
.ends dco_prop

* output stage: ckv = not r, ckvb = r, three stages of equal fan-out on each side
* The ckvb side has an always-on transmission gate in place of the first inverter, so it
* loses one inversion and keeps the stage count. The counter and output buffer load ckv
* alone, so ckvb carries a copy of their clock inputs.
.subckt dco_outstage vdd vss r ckv ckvb
.param aj=9.2e-16 pj=6.8e-8 wtg=2
Xa1 r a1 vdd vss dco_inv wn=4 wp=4
Xa2 a1 a2 vdd vss dco_inv wn=8 wp=8
Xa3 a2 ckv vdd vss dco_inv wn=16 wp=16
NTp r vss b1 vdd pmos_rvt l=20n nfin={wtg} asej={wtg*aj} adej={wtg*aj} psej={wtg*pj} pdej={wtg*pj}
NTn r vdd b1 vss nmos_rvt l=20n nfin={wtg} asej={wtg*aj} adej={wtg*aj} psej={wtg*pj} pdej={wtg*pj}
Xb2 b1 b2 vdd vss dco_inv wn=8 wp=8
Xb3 b2 ckvb vdd vss dco_inv wn=16 wp=16

* cross-coupled pairs
Xk1 a2 b2 vdd vss dco_inv wn=1 wp=1
Xk2 b2 a2 vdd vss dco_inv wn=1 wp=1
Xk3 ckv ckvb vdd vss dco_inv wn=2 wp=2
Xk4 ckvb ckv vdd vss dco_inv wn=2 wp=2

* copy of the counter and output buffer clock inputs
* The copy's output carries the load of a gate like the ones it copies, because with nothing
* on it that output was kicked 60 mV past the rails at ff through the copy's gate-drain capacitance.
Xd1 ckvb dummy vdd vss dco_inv wn=4 wp=4
Cd dummy vss {4f*cap_scale}

Cw_a1 a1 vss {wire_cap}
Cw_a2 a2 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_dummy dummy vss {wire_cap}
.ends dco_outstage

.subckt dco vdd vss en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 pb ckv ckvb
.param aj=9.2e-16 pj=6.8e-8
* ring devices: about 5 mW at 5.5 GHz typical, sized with the fixed load for the band range
.param wring=520
* header: about 60 mV across both devices at 5.5 GHz
.param whdr=1500 cdec=2p
* fixed node load: a transistor capacitance, so it follows the ring over corners
.param wfix=3300
* band LSB: largest step 1.0% at typical; plate bias RC 0.7 ns; a closed plate swings
* 50 mV below ground through the switch, so its gate oxide stays within the supply
.param cband=5.0f wband=12 rband=120k
* first sub-node: one fin is two fine LSBs; the resistor settles the sub-node in 3.6 ns; with the
* bank on the steep part of its C-V curve, a 4.8 pF series capacitor left a 0.4% tail at ff for
* some 5 ns after a full-scale fine step, and 12 pF takes it to about 0.06%
.param cser=12p rsub=300
* second sub-node: one fin is an eighth of a fine LSB, set by the ratio of two ideal capacitors;
* its swing is about a fifth of sub's, so it can sit at 0.15 vdd, where its capacitors are fully on
* and off at every corner (at vmid the prop unit spread from 0.48 to 0.77 of a sixteenth LSB)
.param cser2=41.7f cfix2=140f rsub2=2k ksub2=0.15 rsub2bias=40k
* bias of the first sub-node: 0.43 vdd keeps the fine bank's oxides within the supply with
* the sub-node's half-volt swing; 2 pF holds it at the ring frequency. The charge the sub-node
* takes when the ring starts leaves through Rsub and the divider: through 4 kOhm (980 Ohm seen
* from vmid) f was still rising 3 MHz from 10 to 40 ns at ff, and through 1 kOhm (245 Ohm,
* 0.7 mA) it settles within 0.2 MHz from 13 ns on
.param rmid=1k kmid=0.43 cmid=2p
* bias of the open plates, a node of its own so that a band change leaves the sub-nodes alone;
* the open switches' leakage pulls it about 60 mV below vdd/2 at 125 C
.param rplate=8k cplate=5p

* bias dividers
Rmid1 vdd vmid {(1-kmid)*rmid*res_scale}
Rmid2 vmid vss {kmid*rmid*res_scale}
Cmid vmid vss {cmid*cap_scale}
Rplate1 vdd vplate {0.5*rplate*res_scale}
Rplate2 vplate vss {0.5*rplate*res_scale}
Cplate vplate vss {cplate*cap_scale}
Rsub2a vdd vsub2 {(1-ksub2)*rsub2bias*res_scale}
Rsub2b vsub2 vss {ksub2*rsub2bias*res_scale}
Csub2 vsub2 vss {1p*cap_scale}

* enable and header
Xen en enb vdd vss dco_inv wn=8 wp=8 $ drives the 1500-fin header gate
NPen hm enb vdd vdd pmos_slvt l=20n nfin={whdr} asej={whdr*aj} adej={whdr*aj} psej={whdr*pj} pdej={whdr*pj} $ about 25 mV at 5.5 GHz
NPh vring vbp hm vdd pmos_slvt l=20n nfin={whdr} asej={whdr*aj} adej={whdr*aj} psej={whdr*pj} pdej={whdr*pj} $ light header, about 35 mV
Cdec vring vss {cdec*cap_scale}
NNstop r3 enb vss vss nmos_rvt l=20n nfin=100 asej={100*aj} adej={100*aj} psej={100*pj} pdej={100*pj} $ holds r3 low against the last stage while vring drains
NNdis vring enb vss vss nmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj} $ drains Cdec in about 0.2 ns

* ring
X1 r3 r1 vring vss dco_stage w={wring}
X2 r1 r2 vring vss dco_stage w={wring}
X3 r2 r3 vring vss dco_stage w={wring}
NF1 vss r1 vss vss nmos_rvt l=20n nfin={wfix} asej={wfix*aj} adej={wfix*aj} psej={wfix*pj} pdej={wfix*pj} $ sets the top band near 9 GHz
NF2 vss r2 vss vss nmos_rvt l=20n nfin={wfix} asej={wfix*aj} adej={wfix*aj} psej={wfix*pj} pdej={wfix*pj}
NF3 vss r3 vss vss nmos_rvt l=20n nfin={wfix} asej={wfix*aj} adej={wfix*aj} psej={wfix*pj} pdej={wfix*pj}

* bands
Xb0 band0 r1 r2 r3 vdd vss vplate dco_band c={cband} w={wband} r={rband} wt=1
Xb1 band1 r1 r2 r3 vdd vss vplate dco_band c={2*cband} w={2*wband} r={rband/2} wt=2
Xb2 band2 r1 r2 r3 vdd vss vplate dco_band c={4*cband} w={4*wband} r={rband/4} wt=4
Xb3 band3 r1 r2 r3 vdd vss vplate dco_band c={8*cband} w={8*wband} r={rband/8} wt=8
Xb4 band4 r1 r2 r3 vdd vss vplate dco_band c={16*cband} w={16*wband} r={rband/16} wt=16 wi=4
Xb5 band5 r1 r2 r3 vdd vss vplate dco_band c={32*cband} w={32*wband} r={rband/32} wt=32 wi=8
Xb6 band6 r1 r2 r3 vdd vss vplate dco_band c={64*cband} w={64*wband} r={rband/64} wt=64 wi=16

* sub-nodes of the first stage
Cser r1 sub {cser*cap_scale}
Rsub sub vmid {rsub*res_scale}
Cser2 sub sub2 {cser2*cap_scale}
Cfix2 sub2 vss {cfix2*cap_scale}
Rsub2 sub2 vsub2 {rsub2*res_scale}

* fine bits 2 to 13 on the first sub-node
Xf2 fine2 sub vdd vss dco_fine wc=2 wd=2 w1=1 w2=1
Xf3 fine3 sub vdd vss dco_fine wc=4 wd=4 w1=1 w2=1
Xf4 fine4 sub vdd vss dco_fine wc=8 wd=8 w1=1 w2=1
Xf5 fine5 sub vdd vss dco_fine wc=16 wd=16 w1=1 w2=1
Xf6 fine6 sub vdd vss dco_fine wc=32 wd=32 w1=1 w2=2
Xf7 fine7 sub vdd vss dco_fine wc=64 wd=64 w1=1 w2=4
Xf8 fine8 sub vdd vss dco_fine wc=128 wd=128 w1=1 w2=8
Xf9 fine9 sub vdd vss dco_fine wc=256 wd=256 w1=1 w2=16
Xf10 fine10 sub vdd vss dco_fine wc=512 wd=512 w1=2 w2=32
Xf11 fine11 sub vdd vss dco_fine wc=1024 wd=1024 w1=4 w2=64
Xf12 fine12 sub vdd vss dco_fine wc=2048 wd=2048 w1=8 w2=128
Xf13 fine13 sub vdd vss dco_fine wc=4096 wd=4096 w1=16 w2=256

* fine bits 0 and 1 on the second sub-node
Xf0 fine0 sub2 vdd vss dco_fine wc=8 wd=8 w1=1 w2=1
Xf1 fine1 sub2 vdd vss dco_fine wc=16 wd=16 w1=1 w2=1

* pb buffer
Xpb1 pb pbx vdd vss dco_inv wn=8 wp=8
Xpb2 pbx pbuf vdd vss dco_inv wn=32 wp=32 $ 127 fins of pull-up gates, which kick pbuf past the rails when the prop code changes
Xpb3 pbuf pbb vdd vss dco_inv wn=64 wp=64 $ sinks every enabled bit

* proportional bits on the second sub-node, one fin is 1/8 LSB of pb swing
Xp0 prop0 pbuf pbb sub2 vdd vss dco_prop w=1 wb=1
Xp1 prop1 pbuf pbb sub2 vdd vss dco_prop w=2 wb=1
Xp2 prop2 pbuf pbb sub2 vdd vss dco_prop w=4 wb=1
Xp3 prop3 pbuf pbb sub2 vdd vss dco_prop w=8 wb=2
Xp4 prop4 pbuf pbb sub2 vdd vss dco_prop w=16 wb=4
Xp5 prop5 pbuf pbb sub2 vdd vss dco_prop w=32 wb=8
Xp6 prop6 pbuf pbb sub2 vdd vss dco_prop w=64 wb=16

* outputs
Xout vdd vss r3 ckv ckvb dco_outstage

* wire loads
Cw_enb enb vss {wire_cap}
Cw_hm hm vss {wire_cap}
Cw_vring vring vss {wire_cap}
Cw_r1 r1 vss {wire_cap}
Cw_r2 r2 vss {wire_cap}
Cw_r3 r3 vss {wire_cap}
Cw_sub sub vss {wire_cap}
Cw_sub2 sub2 vss {wire_cap}
Cw_vmid vmid vss {wire_cap}
Cw_vplate vplate vss {wire_cap}
Cw_vsub2 vsub2 vss {wire_cap}
Cw_pbx pbx vss {wire_cap}
Cw_pbb pbb vss {wire_cap}
Cw_pbuf pbuf vss {wire_cap}
.ends dco
