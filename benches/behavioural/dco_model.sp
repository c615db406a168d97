* Behavioural DCO: phase integrator with a linear code-to-frequency map
.subckt dco_model vdd vss en vbp band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 pb ckv ckvb
+ params: f0=4.0e9 kband=2.5e7 kfine=4.0e4 kprop=2.5e3

* codes as numbers
Bband band 0 V={(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5)+64*v(band6))/vdd}
Bfine fine 0 V={(v(fine0)+2*v(fine1)+4*v(fine2)+8*v(fine3)+16*v(fine4)+32*v(fine5)+64*v(fine6)
+ +128*v(fine7)+256*v(fine8)+512*v(fine9)+1024*v(fine10)+2048*v(fine11)+4096*v(fine12)+8192*v(fine13))/vdd}

* kprop is one prop unit per decision, so pb moves f by plus or minus kprop*prop about the mean
Bprop prop 0 V={(v(prop0)+2*v(prop1)+4*v(prop2)+8*v(prop3)+16*v(prop4)+32*v(prop5)+64*v(prop6))/vdd
+ *(2*v(pb)/vdd-1)}

* frequency in GHz, phase in cycles
Bfreq freq 0 V={(f0 + kband*v(band) + kfine*v(fine) + kprop*v(prop))*1e-9*(v(en) > vdd/2 ? 1 : 0)}
Bphase 0 phase I={v(freq)*1e-3}
Cphase phase 0 1e-12
Rphase phase 0 1e12

Bckv ckv vss V={vdd*(0.5 + 0.5*tanh(sin(6.283185307*v(phase))/0.05))}
Bckvb ckvb vss V={vdd*(0.5 - 0.5*tanh(sin(6.283185307*v(phase))/0.05))}
.ends dco_model
