* dtc: 32 coarse inverter taps with a balanced select tree, switched-load fine stage, gated output

.subckt dtc_inv vdd vss a y fins=2
.param aj=9.2e-16 pj=6.8e-8
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}
.ends dtc_inv

* one coarse tap, about 12 ps at typical and 9 ps at the fast corner
.subckt dtc_tap vdd vss a y
X1 vdd vss a m dtc_inv fins=2
X2 vdd vss m y dtc_inv fins=2
Cw_m m vss {wire_cap}
.ends dtc_tap

* 2:1 select, a0 when s is low
.subckt dtc_mux vdd vss a0 a1 s sb y
.param aj=9.2e-16 pj=6.8e-8
N1 y sb a0 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N2 y s a0 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N3 y s a1 vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
N4 y sb a1 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
.ends dtc_mux

* fine load unit, a copy of a tap node behind a transmission gate, held low while off
.subckt dtc_unit vdd vss f on off
.param aj=9.2e-16 pj=6.8e-8
N1 u on f vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N2 u off f vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N3 u off vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
X1 vdd vss u w dtc_inv fins=4
Cw_u u vss {wire_cap}
Cw_w w vss {wire_cap}
.ends dtc_unit

.subckt dtc vdd vss fref code0 code1 code2 code3 code4 code5 code6 code7 code8 fref_d
.param aj=9.2e-16 pj=6.8e-8

* tap line
* The lead tap gives t0 the same edge as every later tap node, and the tail tap gives t31
* the same load.
Xlead vdd vss fref t0 dtc_tap
Xt1 vdd vss t0 t1 dtc_tap
Xt2 vdd vss t1 t2 dtc_tap
Xt3 vdd vss t2 t3 dtc_tap
Xt4 vdd vss t3 t4 dtc_tap
Xt5 vdd vss t4 t5 dtc_tap
Xt6 vdd vss t5 t6 dtc_tap
Xt7 vdd vss t6 t7 dtc_tap
Xt8 vdd vss t7 t8 dtc_tap
Xt9 vdd vss t8 t9 dtc_tap
Xt10 vdd vss t9 t10 dtc_tap
Xt11 vdd vss t10 t11 dtc_tap
Xt12 vdd vss t11 t12 dtc_tap
Xt13 vdd vss t12 t13 dtc_tap
Xt14 vdd vss t13 t14 dtc_tap
Xt15 vdd vss t14 t15 dtc_tap
Xt16 vdd vss t15 t16 dtc_tap
Xt17 vdd vss t16 t17 dtc_tap
Xt18 vdd vss t17 t18 dtc_tap
Xt19 vdd vss t18 t19 dtc_tap
Xt20 vdd vss t19 t20 dtc_tap
Xt21 vdd vss t20 t21 dtc_tap
Xt22 vdd vss t21 t22 dtc_tap
Xt23 vdd vss t22 t23 dtc_tap
Xt24 vdd vss t23 t24 dtc_tap
Xt25 vdd vss t24 t25 dtc_tap
Xt26 vdd vss t25 t26 dtc_tap
Xt27 vdd vss t26 t27 dtc_tap
Xt28 vdd vss t27 t28 dtc_tap
Xt29 vdd vss t28 t29 dtc_tap
Xt30 vdd vss t29 t30 dtc_tap
Xt31 vdd vss t30 t31 dtc_tap
Xtail vdd vss t31 tail dtc_tap

* tap buffers
* Each tap node drives one small inverter into the tree, so the tree's switch states never
* load the line and every tap sees the same load whatever the code.
Xb0 vdd vss t0 b0 dtc_inv fins=1
Xb1 vdd vss t1 b1 dtc_inv fins=1
Xb2 vdd vss t2 b2 dtc_inv fins=1
Xb3 vdd vss t3 b3 dtc_inv fins=1
Xb4 vdd vss t4 b4 dtc_inv fins=1
Xb5 vdd vss t5 b5 dtc_inv fins=1
Xb6 vdd vss t6 b6 dtc_inv fins=1
Xb7 vdd vss t7 b7 dtc_inv fins=1
Xb8 vdd vss t8 b8 dtc_inv fins=1
Xb9 vdd vss t9 b9 dtc_inv fins=1
Xb10 vdd vss t10 b10 dtc_inv fins=1
Xb11 vdd vss t11 b11 dtc_inv fins=1
Xb12 vdd vss t12 b12 dtc_inv fins=1
Xb13 vdd vss t13 b13 dtc_inv fins=1
Xb14 vdd vss t14 b14 dtc_inv fins=1
Xb15 vdd vss t15 b15 dtc_inv fins=1
Xb16 vdd vss t16 b16 dtc_inv fins=1
Xb17 vdd vss t17 b17 dtc_inv fins=1
Xb18 vdd vss t18 b18 dtc_inv fins=1
Xb19 vdd vss t19 b19 dtc_inv fins=1
Xb20 vdd vss t20 b20 dtc_inv fins=1
Xb21 vdd vss t21 b21 dtc_inv fins=1
Xb22 vdd vss t22 b22 dtc_inv fins=1
Xb23 vdd vss t23 b23 dtc_inv fins=1
Xb24 vdd vss t24 b24 dtc_inv fins=1
Xb25 vdd vss t25 b25 dtc_inv fins=1
Xb26 vdd vss t26 b26 dtc_inv fins=1
Xb27 vdd vss t27 b27 dtc_inv fins=1
Xb28 vdd vss t28 b28 dtc_inv fins=1
Xb29 vdd vss t29 b29 dtc_inv fins=1
Xb30 vdd vss t30 b30 dtc_inv fins=1
Xb31 vdd vss t31 b31 dtc_inv fins=1

* coarse select
* Strong drivers hold the select lines still while the edges of the unselected inputs
* couple into them.
Xs0b vdd vss code4 sb0 dtc_inv fins=4
Xs0 vdd vss sb0 s0 dtc_inv fins=4
Xs1b vdd vss code5 sb1 dtc_inv fins=4
Xs1 vdd vss sb1 s1 dtc_inv fins=4
Xs2b vdd vss code6 sb2 dtc_inv fins=4
Xs2 vdd vss sb2 s2 dtc_inv fins=4
Xs3b vdd vss code7 sb3 dtc_inv fins=4
Xs3 vdd vss sb3 s3 dtc_inv fins=4
Xs4b vdd vss code8 sb4 dtc_inv fins=4
Xs4 vdd vss sb4 s4 dtc_inv fins=4

* select tree
* Every path passes the same two gates, inverter, two gates, inverter, gate and inverter, so
* the tree adds one fixed delay to every coarse code.
Xm0_0 vdd vss b0 b1 s0 sb0 n0_0 dtc_mux
Xm0_1 vdd vss b2 b3 s0 sb0 n0_1 dtc_mux
Xm0_2 vdd vss b4 b5 s0 sb0 n0_2 dtc_mux
Xm0_3 vdd vss b6 b7 s0 sb0 n0_3 dtc_mux
Xm0_4 vdd vss b8 b9 s0 sb0 n0_4 dtc_mux
Xm0_5 vdd vss b10 b11 s0 sb0 n0_5 dtc_mux
Xm0_6 vdd vss b12 b13 s0 sb0 n0_6 dtc_mux
Xm0_7 vdd vss b14 b15 s0 sb0 n0_7 dtc_mux
Xm0_8 vdd vss b16 b17 s0 sb0 n0_8 dtc_mux
Xm0_9 vdd vss b18 b19 s0 sb0 n0_9 dtc_mux
Xm0_10 vdd vss b20 b21 s0 sb0 n0_10 dtc_mux
Xm0_11 vdd vss b22 b23 s0 sb0 n0_11 dtc_mux
Xm0_12 vdd vss b24 b25 s0 sb0 n0_12 dtc_mux
Xm0_13 vdd vss b26 b27 s0 sb0 n0_13 dtc_mux
Xm0_14 vdd vss b28 b29 s0 sb0 n0_14 dtc_mux
Xm0_15 vdd vss b30 b31 s0 sb0 n0_15 dtc_mux
Xm1_0 vdd vss n0_0 n0_1 s1 sb1 n1_0 dtc_mux
Xm1_1 vdd vss n0_2 n0_3 s1 sb1 n1_1 dtc_mux
Xm1_2 vdd vss n0_4 n0_5 s1 sb1 n1_2 dtc_mux
Xm1_3 vdd vss n0_6 n0_7 s1 sb1 n1_3 dtc_mux
Xm1_4 vdd vss n0_8 n0_9 s1 sb1 n1_4 dtc_mux
Xm1_5 vdd vss n0_10 n0_11 s1 sb1 n1_5 dtc_mux
Xm1_6 vdd vss n0_12 n0_13 s1 sb1 n1_6 dtc_mux
Xm1_7 vdd vss n0_14 n0_15 s1 sb1 n1_7 dtc_mux
Xi1_0 vdd vss n1_0 i1_0 dtc_inv fins=2
Xi1_1 vdd vss n1_1 i1_1 dtc_inv fins=2
Xi1_2 vdd vss n1_2 i1_2 dtc_inv fins=2
Xi1_3 vdd vss n1_3 i1_3 dtc_inv fins=2
Xi1_4 vdd vss n1_4 i1_4 dtc_inv fins=2
Xi1_5 vdd vss n1_5 i1_5 dtc_inv fins=2
Xi1_6 vdd vss n1_6 i1_6 dtc_inv fins=2
Xi1_7 vdd vss n1_7 i1_7 dtc_inv fins=2
Xm2_0 vdd vss i1_0 i1_1 s2 sb2 n2_0 dtc_mux
Xm2_1 vdd vss i1_2 i1_3 s2 sb2 n2_1 dtc_mux
Xm2_2 vdd vss i1_4 i1_5 s2 sb2 n2_2 dtc_mux
Xm2_3 vdd vss i1_6 i1_7 s2 sb2 n2_3 dtc_mux
Xm3_0 vdd vss n2_0 n2_1 s3 sb3 n3_0 dtc_mux
Xm3_1 vdd vss n2_2 n2_3 s3 sb3 n3_1 dtc_mux
Xi3_0 vdd vss n3_0 i3_0 dtc_inv fins=2
Xi3_1 vdd vss n3_1 i3_1 dtc_inv fins=2
Xm4_0 vdd vss i3_0 i3_1 s4 sb4 n4_0 dtc_mux
Xi4_0 vdd vss n4_0 c dtc_inv fins=2

* fine stage
* Five drivers of about eight tap inverters each carry three load units, so that each node's
* edge stays close to a tap node's edge. A unit is a tap node's load behind a transmission
* gate and adds about a sixteenth of a tap in every corner and wire load. A unit weighs more
* the earlier its node, so every bit is placed symmetrically about the middle node f2.
Xp vdd vss c p dtc_inv fins=8
* The unit switches' gates feel every edge on the fine nodes, so each control line has two
* fins of driver for each unit it switches, which keeps the bits' weights binary.
Xc0b vdd vss code0 off0 dtc_inv fins=2
Xc0 vdd vss off0 on0 dtc_inv fins=2
Xc1b vdd vss code1 off1 dtc_inv fins=4
Xc1 vdd vss off1 on1 dtc_inv fins=4
Xc2b vdd vss code2 off2 dtc_inv fins=8
Xc2 vdd vss off2 on2 dtc_inv fins=8
Xc3b vdd vss code3 off3 dtc_inv fins=16
Xc3 vdd vss off3 on3 dtc_inv fins=16
Xd0 vdd vss p f0 dtc_inv fins=14
Xu2_0 vdd vss f0 on2 off2 dtc_unit
Xu3_0 vdd vss f0 on3 off3 dtc_unit
Xu3_1 vdd vss f0 on3 off3 dtc_unit
Xd1 vdd vss f0 f1 dtc_inv fins=14
Xu1_0 vdd vss f1 on1 off1 dtc_unit
Xu2_1 vdd vss f1 on2 off2 dtc_unit
Xu3_2 vdd vss f1 on3 off3 dtc_unit
Xd2 vdd vss f1 f2 dtc_inv fins=14
Xu0_0 vdd vss f2 on0 off0 dtc_unit
Xu3_3 vdd vss f2 on3 off3 dtc_unit
Xu3_4 vdd vss f2 on3 off3 dtc_unit
Xd3 vdd vss f2 f3 dtc_inv fins=14
Xu1_1 vdd vss f3 on1 off1 dtc_unit
Xu2_2 vdd vss f3 on2 off2 dtc_unit
Xu3_5 vdd vss f3 on3 off3 dtc_unit
Xd4 vdd vss f3 f dtc_inv fins=14
Xu2_3 vdd vss f on2 off2 dtc_unit
Xu3_6 vdd vss f on3 off3 dtc_unit
Xu3_7 vdd vss f on3 off3 dtc_unit

* output gate
* fref_d can be high only while fref is high, so a code change in the low phase never
* reaches the output, even while a falling edge is still in the line.
Xo vdd vss f fo dtc_inv fins=14 $ loads f as the other fine nodes are loaded
Xr vdd vss fref frefb dtc_inv fins=1
N1 g1 fo gp vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ fo next to the output, it arrives last
N2 gp frefb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N3 g1 fo vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
N4 g1 frefb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
X7 vdd vss g1 g2 dtc_inv fins=2
X8 vdd vss g2 fref_d dtc_inv fins=5 $ drives the sampler's fref_d input

* wire loads
Cw_t0 t0 vss {wire_cap}
Cw_t1 t1 vss {wire_cap}
Cw_t2 t2 vss {wire_cap}
Cw_t3 t3 vss {wire_cap}
Cw_t4 t4 vss {wire_cap}
Cw_t5 t5 vss {wire_cap}
Cw_t6 t6 vss {wire_cap}
Cw_t7 t7 vss {wire_cap}
Cw_t8 t8 vss {wire_cap}
Cw_t9 t9 vss {wire_cap}
Cw_t10 t10 vss {wire_cap}
Cw_t11 t11 vss {wire_cap}
Cw_t12 t12 vss {wire_cap}
Cw_t13 t13 vss {wire_cap}
Cw_t14 t14 vss {wire_cap}
Cw_t15 t15 vss {wire_cap}
Cw_t16 t16 vss {wire_cap}
Cw_t17 t17 vss {wire_cap}
Cw_t18 t18 vss {wire_cap}
Cw_t19 t19 vss {wire_cap}
Cw_t20 t20 vss {wire_cap}
Cw_t21 t21 vss {wire_cap}
Cw_t22 t22 vss {wire_cap}
Cw_t23 t23 vss {wire_cap}
Cw_t24 t24 vss {wire_cap}
Cw_t25 t25 vss {wire_cap}
Cw_t26 t26 vss {wire_cap}
Cw_t27 t27 vss {wire_cap}
Cw_t28 t28 vss {wire_cap}
Cw_t29 t29 vss {wire_cap}
Cw_t30 t30 vss {wire_cap}
Cw_t31 t31 vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_b0 b0 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_b3 b3 vss {wire_cap}
Cw_b4 b4 vss {wire_cap}
Cw_b5 b5 vss {wire_cap}
Cw_b6 b6 vss {wire_cap}
Cw_b7 b7 vss {wire_cap}
Cw_b8 b8 vss {wire_cap}
Cw_b9 b9 vss {wire_cap}
Cw_b10 b10 vss {wire_cap}
Cw_b11 b11 vss {wire_cap}
Cw_b12 b12 vss {wire_cap}
Cw_b13 b13 vss {wire_cap}
Cw_b14 b14 vss {wire_cap}
Cw_b15 b15 vss {wire_cap}
Cw_b16 b16 vss {wire_cap}
Cw_b17 b17 vss {wire_cap}
Cw_b18 b18 vss {wire_cap}
Cw_b19 b19 vss {wire_cap}
Cw_b20 b20 vss {wire_cap}
Cw_b21 b21 vss {wire_cap}
Cw_b22 b22 vss {wire_cap}
Cw_b23 b23 vss {wire_cap}
Cw_b24 b24 vss {wire_cap}
Cw_b25 b25 vss {wire_cap}
Cw_b26 b26 vss {wire_cap}
Cw_b27 b27 vss {wire_cap}
Cw_b28 b28 vss {wire_cap}
Cw_b29 b29 vss {wire_cap}
Cw_b30 b30 vss {wire_cap}
Cw_b31 b31 vss {wire_cap}
Cw_sb0 sb0 vss {wire_cap}
Cw_s0 s0 vss {wire_cap}
Cw_sb1 sb1 vss {wire_cap}
Cw_s1 s1 vss {wire_cap}
Cw_sb2 sb2 vss {wire_cap}
Cw_s2 s2 vss {wire_cap}
Cw_sb3 sb3 vss {wire_cap}
Cw_s3 s3 vss {wire_cap}
Cw_sb4 sb4 vss {wire_cap}
Cw_s4 s4 vss {wire_cap}
Cw_n0_0 n0_0 vss {wire_cap}
Cw_n0_1 n0_1 vss {wire_cap}
Cw_n0_2 n0_2 vss {wire_cap}
Cw_n0_3 n0_3 vss {wire_cap}
Cw_n0_4 n0_4 vss {wire_cap}
Cw_n0_5 n0_5 vss {wire_cap}
Cw_n0_6 n0_6 vss {wire_cap}
Cw_n0_7 n0_7 vss {wire_cap}
Cw_n0_8 n0_8 vss {wire_cap}
Cw_n0_9 n0_9 vss {wire_cap}
Cw_n0_10 n0_10 vss {wire_cap}
Cw_n0_11 n0_11 vss {wire_cap}
Cw_n0_12 n0_12 vss {wire_cap}
Cw_n0_13 n0_13 vss {wire_cap}
Cw_n0_14 n0_14 vss {wire_cap}
Cw_n0_15 n0_15 vss {wire_cap}
Cw_n1_0 n1_0 vss {wire_cap}
Cw_n1_1 n1_1 vss {wire_cap}
Cw_n1_2 n1_2 vss {wire_cap}
Cw_n1_3 n1_3 vss {wire_cap}
Cw_n1_4 n1_4 vss {wire_cap}
Cw_n1_5 n1_5 vss {wire_cap}
Cw_n1_6 n1_6 vss {wire_cap}
Cw_n1_7 n1_7 vss {wire_cap}
Cw_i1_0 i1_0 vss {wire_cap}
Cw_i1_1 i1_1 vss {wire_cap}
Cw_i1_2 i1_2 vss {wire_cap}
Cw_i1_3 i1_3 vss {wire_cap}
Cw_i1_4 i1_4 vss {wire_cap}
Cw_i1_5 i1_5 vss {wire_cap}
Cw_i1_6 i1_6 vss {wire_cap}
Cw_i1_7 i1_7 vss {wire_cap}
Cw_n2_0 n2_0 vss {wire_cap}
Cw_n2_1 n2_1 vss {wire_cap}
Cw_n2_2 n2_2 vss {wire_cap}
Cw_n2_3 n2_3 vss {wire_cap}
Cw_n3_0 n3_0 vss {wire_cap}
Cw_n3_1 n3_1 vss {wire_cap}
Cw_i3_0 i3_0 vss {wire_cap}
Cw_i3_1 i3_1 vss {wire_cap}
Cw_n4_0 n4_0 vss {wire_cap}
Cw_c c vss {wire_cap}
Cw_p p vss {wire_cap}
Cw_off0 off0 vss {wire_cap}
Cw_on0 on0 vss {wire_cap}
Cw_off1 off1 vss {wire_cap}
Cw_on1 on1 vss {wire_cap}
Cw_off2 off2 vss {wire_cap}
Cw_on2 on2 vss {wire_cap}
Cw_off3 off3 vss {wire_cap}
Cw_on3 on3 vss {wire_cap}
Cw_f0 f0 vss {wire_cap}
Cw_f1 f1 vss {wire_cap}
Cw_f2 f2 vss {wire_cap}
Cw_f3 f3 vss {wire_cap}
Cw_f f vss {wire_cap}
Cw_fo fo vss {wire_cap}
Cw_frefb frefb vss {wire_cap}
Cw_g1 g1 vss {wire_cap}
Cw_gp gp vss {wire_cap}
Cw_g2 g2 vss {wire_cap}
.ends dtc
