* Behavioural DCO: phase integrator with a linear code-to-frequency map
.subckt dco_model vdd vss en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ prop_en0 prop_en1 prop_en2 prop_en3 prop_en4 prop_en5 prop_en6 prop_en7
+ prop_en8 prop_en9 prop_en10 prop_en11 prop_en12 prop_en13 prop_en14 prop_en15
+ prop_en16 prop_en17 prop_en18 prop_en19 prop_en20 prop_en21 prop_en22 prop_en23
+ pb ckv ckvb params: f0=4.0e9 kband=2.5e7 kfine=4.0e4 kprop=2.0e4

* codes as numbers
Bband band 0 V={(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5)+64*v(band6))/vdd}
Bfine fine 0 V={(v(fine0)+2*v(fine1)+4*v(fine2)+8*v(fine3)+16*v(fine4)+32*v(fine5)+64*v(fine6)
+ +128*v(fine7)+256*v(fine8)+512*v(fine9)+1024*v(fine10)+2048*v(fine11))/vdd}
Bprop prop 0 V={(v(prop_en0)+v(prop_en1)+v(prop_en2)+v(prop_en3)+v(prop_en4)+v(prop_en5)
+ +v(prop_en6)+v(prop_en7)+v(prop_en8)+v(prop_en9)+v(prop_en10)+v(prop_en11)
+ +v(prop_en12)+v(prop_en13)+v(prop_en14)+v(prop_en15)+v(prop_en16)+v(prop_en17)
+ +v(prop_en18)+v(prop_en19)+v(prop_en20)+v(prop_en21)+v(prop_en22)+v(prop_en23))/vdd*v(pb)/vdd}

* frequency in GHz, phase in cycles
Bfreq freq 0 V={(f0 + kband*v(band) + kfine*v(fine) + kprop*v(prop))*1e-9*(v(en) > vdd/2 ? 1 : 0)}
Bphase 0 phase I={v(freq)*1e-3}
Cphase phase 0 1e-12
Rphase phase 0 1e12

Bckv ckv vss V={vdd*(0.5 + 0.5*tanh(sin(6.283185307*v(phase))/0.05))}
Bckvb ckvb vss V={vdd*(0.5 - 0.5*tanh(sin(6.283185307*v(phase))/0.05))}
.ends dco_model
