* dtc: binary-weighted tap segments with bypass muxes, switched-load fine stage, gated output

.subckt dtc_inv vdd vss a y fins=2
.param aj=9.2e-16 pj=6.8e-8
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
.ends dtc_inv

* one coarse tap; 2 fins give about 11.5 ps at typical and 8 ps at the fast corner
.subckt dtc_tap vdd vss a y
X1 vdd vss a m dtc_inv fins=2
X2 vdd vss m y dtc_inv fins=2
Cw_m m vss {wire_cap}
.ends dtc_tap

.subckt dtc vdd vss fref code0 code1 code2 code3 code4 code5 code6 code7 code8 fref_d
.param aj=9.2e-16 pj=6.8e-8

* fine stage
* The node fine falls on the timing edge. A code bit at 1 pulls its ctl net low and connects
* 1, 2, 4 or 8 unit nets to fine through 3-fin PMOS switches. A unit is its own wire load plus
* the switch junction, in about the same mix as a tap node, so the fine span follows the taps
* over corners and wire loads.
X0 vdd vss fref fine dtc_inv fins=6.5 $ trimmed so that 16 steps span one tap
X1c vdd vss code0 ctl0 dtc_inv fins=1 $ code input, sized with the switch gates it drives
X2c vdd vss code1 ctl1 dtc_inv fins=1
X3c vdd vss code2 ctl2 dtc_inv fins=2
X4c vdd vss code3 ctl3 dtc_inv fins=4
N1u0 fine ctl0 u0_0 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins of junction against one wire load
N2u0 fine ctl1 u1_0 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N2u1 fine ctl1 u1_1 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N3u0 fine ctl2 u2_0 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N3u1 fine ctl2 u2_1 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N3u2 fine ctl2 u2_2 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N3u3 fine ctl2 u2_3 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u0 fine ctl3 u3_0 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u1 fine ctl3 u3_1 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u2 fine ctl3 u3_2 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u3 fine ctl3 u3_3 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u4 fine ctl3 u3_4 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u5 fine ctl3 u3_5 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u6 fine ctl3 u3_6 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
N4u7 fine ctl3 u3_7 vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
X5 vdd vss fine x0 dtc_inv fins=2

* coarse select, each code bit through its own inverter
X0s vdd vss code4 selb0 dtc_inv fins=1
X0t vdd vss selb0 sel0 dtc_inv fins=1
X1s vdd vss code5 selb1 dtc_inv fins=1
X1t vdd vss selb1 sel1 dtc_inv fins=1
X2s vdd vss code6 selb2 dtc_inv fins=1
X2t vdd vss selb2 sel2 dtc_inv fins=1
X3s vdd vss code7 selb3 dtc_inv fins=1
X3t vdd vss selb3 sel3 dtc_inv fins=1
X4s vdd vss code8 selb4 dtc_inv fins=1
X4t vdd vss selb4 sel4 dtc_inv fins=1

* Segment k holds 2^k taps. Its mux passes either the segment (code bit 4+k at 1) or the
* segment input, through transmission gates with no floating node, so a delay never depends
* on the previous code. The MOS load on the first tap node of each short segment makes up for
* the lighter load that the bypass leaves on the segment input, and keeps the weights binary.

* 1-tap segment
X0_1 vdd vss x0 s0_1 dtc_tap
N0t vss s0_1 vss vss nmos_rvt l=20n nfin=1.32 asej={1.32*aj} adej={1.32*aj} psej={1.32*pj} pdej={1.32*pj} $ weight trim
N0an mx0 sel0 s0_1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ gates sized like the tap inverters
N0ap mx0 selb0 s0_1 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N0bn mx0 selb0 x0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N0bp mx0 sel0 x0 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X0m vdd vss mx0 m0 dtc_inv fins=2

* 2-tap segment
X1_1 vdd vss m0 s1_1 dtc_tap
N1t vss s1_1 vss vss nmos_rvt l=20n nfin=2.56 asej={2.56*aj} adej={2.56*aj} psej={2.56*pj} pdej={2.56*pj}
X1_2 vdd vss s1_1 s1_2 dtc_tap
N1an mx1 sel1 s1_2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N1ap mx1 selb1 s1_2 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N1bn mx1 selb1 m0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N1bp mx1 sel1 m0 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X1m vdd vss mx1 m1 dtc_inv fins=2

* 4-tap segment
X2_1 vdd vss m1 s2_1 dtc_tap
N2t vss s2_1 vss vss nmos_rvt l=20n nfin=2.12 asej={2.12*aj} adej={2.12*aj} psej={2.12*pj} pdej={2.12*pj}
X2_2 vdd vss s2_1 s2_2 dtc_tap
X2_3 vdd vss s2_2 s2_3 dtc_tap
X2_4 vdd vss s2_3 s2_4 dtc_tap
N2an mx2 sel2 s2_4 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N2ap mx2 selb2 s2_4 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N2bn mx2 selb2 m1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N2bp mx2 sel2 m1 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X2m vdd vss mx2 m2 dtc_inv fins=2

* 8-tap segment
X3_1 vdd vss m2 s3_1 dtc_tap
N3t vss s3_1 vss vss nmos_rvt l=20n nfin=1.88 asej={1.88*aj} adej={1.88*aj} psej={1.88*pj} pdej={1.88*pj}
X3_2 vdd vss s3_1 s3_2 dtc_tap
X3_3 vdd vss s3_2 s3_3 dtc_tap
X3_4 vdd vss s3_3 s3_4 dtc_tap
X3_5 vdd vss s3_4 s3_5 dtc_tap
X3_6 vdd vss s3_5 s3_6 dtc_tap
X3_7 vdd vss s3_6 s3_7 dtc_tap
X3_8 vdd vss s3_7 s3_8 dtc_tap
N3an mx3 sel3 s3_8 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N3ap mx3 selb3 s3_8 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N3bn mx3 selb3 m2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N3bp mx3 sel3 m2 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X3m vdd vss mx3 m3 dtc_inv fins=2

* 16-tap segment
X4_1 vdd vss m3 s4_1 dtc_tap
X4_2 vdd vss s4_1 s4_2 dtc_tap
X4_3 vdd vss s4_2 s4_3 dtc_tap
X4_4 vdd vss s4_3 s4_4 dtc_tap
X4_5 vdd vss s4_4 s4_5 dtc_tap
X4_6 vdd vss s4_5 s4_6 dtc_tap
X4_7 vdd vss s4_6 s4_7 dtc_tap
X4_8 vdd vss s4_7 s4_8 dtc_tap
X4_9 vdd vss s4_8 s4_9 dtc_tap
X4_10 vdd vss s4_9 s4_10 dtc_tap
X4_11 vdd vss s4_10 s4_11 dtc_tap
X4_12 vdd vss s4_11 s4_12 dtc_tap
X4_13 vdd vss s4_12 s4_13 dtc_tap
X4_14 vdd vss s4_13 s4_14 dtc_tap
X4_15 vdd vss s4_14 s4_15 dtc_tap
X4_16 vdd vss s4_15 s4_16 dtc_tap
N4an mx4 sel4 s4_16 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N4ap mx4 selb4 s4_16 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N4bn mx4 selb4 m3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N4bp mx4 sel4 m3 vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X4m vdd vss mx4 m4 dtc_inv fins=2

* output gate
* fref_d can be high only while fref is high, so a code change in the low phase never
* reaches the output, even while a falling edge is still in the line. m4 falls on the timing edge.
X6 vdd vss fref frefb dtc_inv fins=1
N5 g1 m4 gp vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ m4 next to the output, it arrives last
N6 gp frefb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N7 g1 m4 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N8 g1 frefb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X7 vdd vss g1 g2 dtc_inv fins=2
X8 vdd vss g2 fref_d dtc_inv fins=5 $ drives the sampler clock input, about 2 fF

* wire loads
Cw_fine fine vss {wire_cap}
Cw_ctl0 ctl0 vss {wire_cap}
Cw_ctl1 ctl1 vss {wire_cap}
Cw_ctl2 ctl2 vss {wire_cap}
Cw_ctl3 ctl3 vss {wire_cap}
Cw_u0_0 u0_0 vss {wire_cap}
Cw_u1_0 u1_0 vss {wire_cap}
Cw_u1_1 u1_1 vss {wire_cap}
Cw_u2_0 u2_0 vss {wire_cap}
Cw_u2_1 u2_1 vss {wire_cap}
Cw_u2_2 u2_2 vss {wire_cap}
Cw_u2_3 u2_3 vss {wire_cap}
Cw_u3_0 u3_0 vss {wire_cap}
Cw_u3_1 u3_1 vss {wire_cap}
Cw_u3_2 u3_2 vss {wire_cap}
Cw_u3_3 u3_3 vss {wire_cap}
Cw_u3_4 u3_4 vss {wire_cap}
Cw_u3_5 u3_5 vss {wire_cap}
Cw_u3_6 u3_6 vss {wire_cap}
Cw_u3_7 u3_7 vss {wire_cap}
Cw_x0 x0 vss {wire_cap}
Cw_selb0 selb0 vss {wire_cap}
Cw_sel0 sel0 vss {wire_cap}
Cw_selb1 selb1 vss {wire_cap}
Cw_sel1 sel1 vss {wire_cap}
Cw_selb2 selb2 vss {wire_cap}
Cw_sel2 sel2 vss {wire_cap}
Cw_selb3 selb3 vss {wire_cap}
Cw_sel3 sel3 vss {wire_cap}
Cw_selb4 selb4 vss {wire_cap}
Cw_sel4 sel4 vss {wire_cap}
Cw_s0_1 s0_1 vss {wire_cap}
Cw_mx0 mx0 vss {wire_cap}
Cw_m0 m0 vss {wire_cap}
Cw_s1_1 s1_1 vss {wire_cap}
Cw_s1_2 s1_2 vss {wire_cap}
Cw_mx1 mx1 vss {wire_cap}
Cw_m1 m1 vss {wire_cap}
Cw_s2_1 s2_1 vss {wire_cap}
Cw_s2_2 s2_2 vss {wire_cap}
Cw_s2_3 s2_3 vss {wire_cap}
Cw_s2_4 s2_4 vss {wire_cap}
Cw_mx2 mx2 vss {wire_cap}
Cw_m2 m2 vss {wire_cap}
Cw_s3_1 s3_1 vss {wire_cap}
Cw_s3_2 s3_2 vss {wire_cap}
Cw_s3_3 s3_3 vss {wire_cap}
Cw_s3_4 s3_4 vss {wire_cap}
Cw_s3_5 s3_5 vss {wire_cap}
Cw_s3_6 s3_6 vss {wire_cap}
Cw_s3_7 s3_7 vss {wire_cap}
Cw_s3_8 s3_8 vss {wire_cap}
Cw_mx3 mx3 vss {wire_cap}
Cw_m3 m3 vss {wire_cap}
Cw_s4_1 s4_1 vss {wire_cap}
Cw_s4_2 s4_2 vss {wire_cap}
Cw_s4_3 s4_3 vss {wire_cap}
Cw_s4_4 s4_4 vss {wire_cap}
Cw_s4_5 s4_5 vss {wire_cap}
Cw_s4_6 s4_6 vss {wire_cap}
Cw_s4_7 s4_7 vss {wire_cap}
Cw_s4_8 s4_8 vss {wire_cap}
Cw_s4_9 s4_9 vss {wire_cap}
Cw_s4_10 s4_10 vss {wire_cap}
Cw_s4_11 s4_11 vss {wire_cap}
Cw_s4_12 s4_12 vss {wire_cap}
Cw_s4_13 s4_13 vss {wire_cap}
Cw_s4_14 s4_14 vss {wire_cap}
Cw_s4_15 s4_15 vss {wire_cap}
Cw_s4_16 s4_16 vss {wire_cap}
Cw_mx4 mx4 vss {wire_cap}
Cw_m4 m4 vss {wire_cap}
Cw_frefb frefb vss {wire_cap}
Cw_gp gp vss {wire_cap}
Cw_g1 g1 vss {wire_cap}
Cw_g2 g2 vss {wire_cap}
.ends dtc
