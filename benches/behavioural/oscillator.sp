* Behavioural DCO fitted at one band: phase integrator, complementary outputs with skew
.subckt oscillator vdd vss en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6
+ pb ckv ckvb
+ params: band=64 fine_a=7680 freq_a=5.5e9 fine_b=8704 freq_b=5.54e9 prop_step=2.5e3
+ skew=0 edge=15e-12 rout=200 cload=1e-15

* codes as numbers
Bband band_code 0 V={(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5)+64*v(band6))/vdd}
Bfine fine_code 0 V={(v(fine0)+2*v(fine1)+4*v(fine2)+8*v(fine3)+16*v(fine4)+32*v(fine5)+64*v(fine6)
+ +128*v(fine7)+256*v(fine8)+512*v(fine9)+1024*v(fine10)+2048*v(fine11)+4096*v(fine12)+8192*v(fine13))/vdd}
Bprop prop_code 0 V={(v(prop0)+2*v(prop1)+4*v(prop2)+8*v(prop3)+16*v(prop4)+32*v(prop5)+64*v(prop6))/vdd*v(pb)/vdd}

* frequency in GHz, straight through the two measured fine points
* The ring stops when the band code leaves the fitted band, so a wrong band shows as a
* failed run rather than a plausible frequency the table never held.
Bfreq freq 0 V={(freq_a + (freq_b - freq_a)*(v(fine_code) - fine_a)/(fine_b - fine_a) + prop_step*v(prop_code))
+ *1e-9*(v(en) > vdd/2 ? 1 : 0)*(abs(v(band_code) - band) < 0.5 ? 1 : 0)}

* phase in cycles; the leak costs a few Hz after a microsecond
Bphase 0 phase I={v(freq)*1e-3}
Cphase phase 0 1e-12
Rphase phase 0 1e15

* outputs with the measured 20-80% edge, through the output stage impedance
Bckv ckv_source vss V={vdd*(0.5 + 0.5*tanh(sin(6.283185307*v(phase))/(edge*6.283185307*freq_a/1.386)))}
Bckvb ckvb_source vss V={vdd*(0.5 - 0.5*tanh(sin(6.283185307*(v(phase) - skew*v(freq)*1e9))
+ /(edge*6.283185307*freq_a/1.386)))}
Rckv ckv_source ckv {rout}
Rckvb ckvb_source ckvb {rout}

* code input gates and local wires
Cvbp vbp vss {cload}
Cpb pb vss {cload}
Cw_ckv ckv vss {wire_cap}
Cw_ckvb ckvb vss {wire_cap}
.ends oscillator
