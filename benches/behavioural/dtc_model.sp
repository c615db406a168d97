* Behavioural DTC: ramp started by fref, compared with a code-set threshold
.subckt dtc_model vdd vss fref code0 code1 code2 code3 code4 code5 code6 code7 code8 fref_d
+ params: delay0=60e-12 lsb=0.6e-12

Bcode code 0 V={(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)
+ +64*v(code6)+128*v(code7)+256*v(code8))/vdd}

* ramp of 1 V/ns while fref is high, discharged in about 10 ps while it is low
Bhigh high 0 V={0.5 + 0.5*tanh((v(fref) - vdd/2)/0.01)}
Bramp 0 ramp I={1e-3*v(high) - (1 - v(high))*0.1*v(ramp)}
Cramp ramp 0 1e-12
Bfref_d fref_d vss V={vdd*(0.5 + 0.5*tanh((v(ramp) - (delay0 + lsb*v(code))*1e9)/0.002))}
.ends dtc_model
