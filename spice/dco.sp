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
* An open switch leaves its plate pulled to vdd through a resistor, so the plate never
* swings below ground. Left floating, plates settled by the switch's own reverse
* conduction and leakage, which moved f by 200 ppm over 10 ns after every band change.
.subckt dco_band b r1 r2 r3 vdd vss c=1f w=1 r=1k wt=1
NPi g b vdd vdd pmos_rvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*6.8e-8} pdej={2*6.8e-8} $ static, drives the switch gates only
NNi g b vss vss nmos_rvt l=20n nfin=2 asej={2*9.2e-16} adej={2*9.2e-16} psej={2*6.8e-8} pdej={2*6.8e-8}
NPt t g vdd vdd pmos_rvt l=20n nfin={wt} asej={wt*9.2e-16} adej={wt*9.2e-16} psej={wt*6.8e-8} pdej={wt*6.8e-8} $ scaled with the bit, so t stays stiff against the plates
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

* fine bit: a PMOS capacitor on the sub-node, its channel driven by the bit inverter
.subckt dco_fine b sub vdd vss wc=1 wd=1
NPi sd b vdd vdd pmos_rvt l=20n nfin={wd} asej={wd*9.2e-16} adej={wd*9.2e-16} psej={wd*6.8e-8} pdej={wd*6.8e-8} $ scaled with wc, so every bit sees the same drive RC
NNi sd b vss vss nmos_rvt l=20n nfin={wd} asej={wd*9.2e-16} adej={wd*9.2e-16} psej={wd*6.8e-8} pdej={wd*6.8e-8}
NC sd sub sd vdd pmos_rvt l=20n nfin={wc} asej={wc*9.2e-16} adej={wc*9.2e-16} psej={wc*6.8e-8} pdej={wc*6.8e-8} $ nfin is the bit's weight
Cw_sd sd vss {wire_cap}
.ends dco_fine

* proportional cell: the capacitor follows pb only while enabled
* The pull-down goes to pbb (pb inverted) rather than through a series stack, so
* no cell has a floating internal node (a NAND stack made the ff operating point fail).
.subckt dco_prop en pb pbb sub vdd vss wc=1
NPen sd en vdd vdd pmos_rvt l=20n nfin=1 asej={9.2e-16} adej={9.2e-16} psej={6.8e-8} pdej={6.8e-8} $ minimum; the capacitor is a fraction of a fin
NPpb sd pb vdd vdd pmos_rvt l=20n nfin=1 asej={9.2e-16} adej={9.2e-16} psej={6.8e-8} pdej={6.8e-8}
NNen sd en pbb vss nmos_rvt l=20n nfin=1 asej={9.2e-16} adej={9.2e-16} psej={6.8e-8} pdej={6.8e-8}
NC sd sub sd vdd pmos_rvt l=20n nfin={wc} asej={wc*9.2e-16} adej={wc*9.2e-16} psej={wc*6.8e-8} pdej={wc*6.8e-8} $ half a fine LSB
Cw_sd sd vss {wire_cap}
.ends dco_prop

.subckt dco vdd vss en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ prop_en0 prop_en1 prop_en2 prop_en3 prop_en4 prop_en5 prop_en6 prop_en7
+ prop_en8 prop_en9 prop_en10 prop_en11 prop_en12 prop_en13 prop_en14 prop_en15
+ prop_en16 prop_en17 prop_en18 prop_en19 prop_en20 prop_en21 prop_en22 prop_en23
+ pb ckv ckvb
.param aj=9.2e-16 pj=6.8e-8
* ring devices: about 4 mW at 5.5 GHz typical
.param wring=420
* header: about 60 mV across both devices at 5.5 GHz
.param whdr=1500 cdec=2p
* fixed node load: a transistor capacitance, so it follows the ring over corners
.param wfix=3600
* band LSB: top-band step just under 1.3%; plate bias RC 0.7 ns
.param cband=5.2f wband=6 rband=120k
* sub-node: series capacitor ten to thirty times the bank, so the fine gain stays flat
.param cser=2p rsub=500
* fine LSB: about 40 kHz at 5.5 GHz typical
.param wfine=0.28 wdrive=0.25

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
Xb0 band0 r1 r2 r3 vdd vss dco_band c={cband} w={wband} r={rband} wt=1
Xb1 band1 r1 r2 r3 vdd vss dco_band c={2*cband} w={2*wband} r={rband/2} wt=2
Xb2 band2 r1 r2 r3 vdd vss dco_band c={4*cband} w={4*wband} r={rband/4} wt=4
Xb3 band3 r1 r2 r3 vdd vss dco_band c={8*cband} w={8*wband} r={rband/8} wt=8
Xb4 band4 r1 r2 r3 vdd vss dco_band c={16*cband} w={16*wband} r={rband/16} wt=16
Xb5 band5 r1 r2 r3 vdd vss dco_band c={32*cband} w={32*wband} r={rband/32} wt=32
Xb6 band6 r1 r2 r3 vdd vss dco_band c={64*cband} w={64*wband} r={rband/64} wt=64

* fine bank on the sub-node of the first stage
Cser r1 sub {cser*cap_scale}
Rsub sub vss {rsub*res_scale}
Xf0 fine0 sub vdd vss dco_fine wc={wfine} wd={1*wdrive}
Xf1 fine1 sub vdd vss dco_fine wc={2*wfine} wd={2*wdrive}
Xf2 fine2 sub vdd vss dco_fine wc={4*wfine} wd={4*wdrive}
Xf3 fine3 sub vdd vss dco_fine wc={8*wfine} wd={8*wdrive}
Xf4 fine4 sub vdd vss dco_fine wc={16*wfine} wd={16*wdrive}
Xf5 fine5 sub vdd vss dco_fine wc={32*wfine} wd={32*wdrive}
Xf6 fine6 sub vdd vss dco_fine wc={64*wfine} wd={64*wdrive}
Xf7 fine7 sub vdd vss dco_fine wc={128*wfine} wd={128*wdrive}
Xf8 fine8 sub vdd vss dco_fine wc={256*wfine} wd={256*wdrive}
Xf9 fine9 sub vdd vss dco_fine wc={512*wfine} wd={512*wdrive}
Xf10 fine10 sub vdd vss dco_fine wc={1024*wfine} wd={1024*wdrive}
Xf11 fine11 sub vdd vss dco_fine wc={2048*wfine} wd={2048*wdrive}

* pb buffer
Xpb1 pb pbb vdd vss dco_inv wn=4 wp=4 $ sinks every enabled cell when pb is high
Xpb2 pbb pbuf vdd vss dco_inv wn=2 wp=2 $ 24 one-fin gates

* proportional cells
Xp0 prop_en0 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp1 prop_en1 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp2 prop_en2 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp3 prop_en3 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp4 prop_en4 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp5 prop_en5 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp6 prop_en6 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp7 prop_en7 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp8 prop_en8 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp9 prop_en9 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp10 prop_en10 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp11 prop_en11 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp12 prop_en12 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp13 prop_en13 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp14 prop_en14 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp15 prop_en15 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp16 prop_en16 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp17 prop_en17 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp18 prop_en18 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp19 prop_en19 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp20 prop_en20 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp21 prop_en21 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp22 prop_en22 pbuf pbb sub vdd vss dco_prop wc={wfine/2}
Xp23 prop_en23 pbuf pbb sub vdd vss dco_prop wc={wfine/2}

* output buffer
Xo1 r3 xa vdd vss dco_inv wn=4 wp=4 $ small, so the outputs barely load the ring
Xo2 xa ckvb vdd vss dco_inv wn=8 wp=8 $ a few fF of sampler, counter and buffer gates
Xo3 xa xb vdd vss dco_inv wn=4 wp=4
Xo4 xb ckv vdd vss dco_inv wn=8 wp=8

* wire loads
Cw_enb enb vss {wire_cap}
Cw_hm hm vss {wire_cap}
Cw_vring vring vss {wire_cap}
Cw_r1 r1 vss {wire_cap}
Cw_r2 r2 vss {wire_cap}
Cw_r3 r3 vss {wire_cap}
Cw_sub sub vss {wire_cap}
Cw_pbb pbb vss {wire_cap}
Cw_pbuf pbuf vss {wire_cap}
Cw_xa xa vss {wire_cap}
Cw_xb xb vss {wire_cap}
.ends dco
