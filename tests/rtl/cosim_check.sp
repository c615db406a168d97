loop_cosim through d_cosim: presets, edges and codes
* ckr rises at 2 ns + 4 ns k and falls 2 ns later. q changes with the rising
* edge, cnt is held at 5, and rst_n is released while ckr is high.
Vckr ckr 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
Vq q 0 pwl(0 0 1.98n 0.0 2.00n 0.7 5.98n 0.7 6.00n 0.0 9.98n 0.0 10.00n 0.7
+ 17.98n 0.7 18.00n 0.0 25.98n 0.0 26.00n 0.7 29.98n 0.7 30.00n 0.0 41.98n 0.0 42.00n 0.7
+ 53.98n 0.7 54.00n 0.0 57.98n 0.0 58.00n 0.7 61.98n 0.7 62.00n 0.0 69.98n 0.0 70.00n 0.7
+ 77.98n 0.7 78.00n 0.0 81.98n 0.0 82.00n 0.7 85.98n 0.7 86.00n 0.0 93.98n 0.0 94.00n 0.7
+ 97.98n 0.7 98.00n 0.0)
Vrst rst 0 pwl(0 0 11n 0 11.02n 0.7)
Vhi hi 0 0.7
Vlo lo 0 0
Rckr ckr 0 10k
Rq q 0 10k
Rrst rst 0 10k

* din[8:0] = rst_n q ckr cnt[5:0], most significant node first
aadc [rst q ckr lo lo lo hi lo hi] [drst dq dckr dc5 dc4 dc3 dc2 dc1 dc0] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
* written from vlnggen's headers by cosim_nodes.py
.include cosim_nodes.inc
.model logic d_cosim simulation="./loop_cosim.so" delay=10p

.tran 10p 100n
.control
run
eprvcd drst dq dckr pb band6 band5 band4 band3 band2 band1 band0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop_en23 prop_en22 prop_en21 prop_en20 prop_en19 prop_en18 prop_en17 prop_en16
+ prop_en15 prop_en14 prop_en13 prop_en12 prop_en11 prop_en10 prop_en9 prop_en8
+ prop_en7 prop_en6 prop_en5 prop_en4 prop_en3 prop_en2 prop_en1 prop_en0 > cosim_check.vcd
.endc
.end
