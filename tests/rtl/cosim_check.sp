sesdtc_cosim through d_cosim: presets, edges and codes
* ckr rises at 2 ns + 4 ns k and falls 2 ns later, FREF rises at 4 ns k and
* ckv8 runs at 625 MHz. q changes with the rising ckr edge, and cnt follows
* floor(R_R) from the alignment edge at 20 ns, so that e_I stays zero. rst_n is
* released while ckr is high.
Vckr ckr 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
Vfref fref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
Vckv8 ckv8 0 pulse(0 0.7 0.3n 20p 20p 0.78n 1.6n)
Vq q 0 pwl(0 0 1.98n 0.0 2.00n 0.7 5.98n 0.7 6.00n 0.0 9.98n 0.0 10.00n 0.7
+ 17.98n 0.7 18.00n 0.0 25.98n 0.0 26.00n 0.7 29.98n 0.7 30.00n 0.0 41.98n 0.0 42.00n 0.7
+ 53.98n 0.7 54.00n 0.0 57.98n 0.0 58.00n 0.7 61.98n 0.7 62.00n 0.0 69.98n 0.0 70.00n 0.7
+ 77.98n 0.7 78.00n 0.0 81.98n 0.0 82.00n 0.7 85.98n 0.7 86.00n 0.0 93.98n 0.0 94.00n 0.7
+ 97.98n 0.7 98.00n 0.0)
Vc0 c0 0 pwl(0 0.7 49.98n 0.7 50.00n 0 81.98n 0 82.00n 0.7)
Vc1 c1 0 pwl(0 0 21.98n 0 22.00n 0.7 25.98n 0.7 26.00n 0 29.98n 0 30.00n 0.7 33.98n 0.7 34.00n 0
+ 37.98n 0 38.00n 0.7 41.98n 0.7 42.00n 0 45.98n 0 46.00n 0.7 53.98n 0.7 54.00n 0 57.98n 0 58.00n
+ 0.7 61.98n 0.7 62.00n 0 65.98n 0 66.00n 0.7 69.98n 0.7 70.00n 0 73.98n 0 74.00n 0.7 77.98n 0.7
+ 78.00n 0 81.98n 0 82.00n 0.7 85.98n 0.7 86.00n 0 89.98n 0 90.00n 0.7 93.98n 0.7 94.00n 0 97.98n 0
+ 98.00n 0.7 101.98n 0.7 102.00n 0 105.98n 0 106.00n 0.7 109.98n 0.7 110.00n 0)
Vc2 c2 0 pwl(0 0.7 21.98n 0.7 22.00n 0 29.98n 0 30.00n 0.7 37.98n 0.7 38.00n 0 45.98n 0 46.00n 0.7
+ 57.98n 0.7 58.00n 0 65.98n 0 66.00n 0.7 73.98n 0.7 74.00n 0 81.98n 0 82.00n 0.7 89.98n 0.7 90.00n
+ 0 97.98n 0 98.00n 0.7 105.98n 0.7 106.00n 0)
Vc3 c3 0 pwl(0 0 21.98n 0 22.00n 0.7 25.98n 0.7 26.00n 0 33.98n 0 34.00n 0.7 37.98n 0.7 38.00n 0
+ 41.98n 0 42.00n 0.7 49.98n 0.7 50.00n 0 53.98n 0 54.00n 0.7 57.98n 0.7 58.00n 0 61.98n 0 62.00n
+ 0.7 69.98n 0.7 70.00n 0 73.98n 0 74.00n 0.7 77.98n 0.7 78.00n 0 85.98n 0 86.00n 0.7 89.98n 0.7
+ 90.00n 0 93.98n 0 94.00n 0.7 101.98n 0.7 102.00n 0 105.98n 0 106.00n 0.7 109.98n 0.7 110.00n 0)
Vc4 c4 0 pwl(0 0 21.98n 0 22.00n 0.7 29.98n 0.7 30.00n 0 33.98n 0 34.00n 0.7 41.98n 0.7 42.00n 0
+ 45.98n 0 46.00n 0.7 53.98n 0.7 54.00n 0 61.98n 0 62.00n 0.7 65.98n 0.7 66.00n 0 73.98n 0 74.00n
+ 0.7 81.98n 0.7 82.00n 0 85.98n 0 86.00n 0.7 93.98n 0.7 94.00n 0 97.98n 0 98.00n 0.7 105.98n 0.7
+ 106.00n 0)
Vc5 c5 0 pwl(0 0 25.98n 0 26.00n 0.7 29.98n 0.7 30.00n 0 37.98n 0 38.00n 0.7 41.98n 0.7 42.00n 0
+ 49.98n 0 50.00n 0.7 53.98n 0.7 54.00n 0 57.98n 0 58.00n 0.7 65.98n 0.7 66.00n 0 69.98n 0 70.00n
+ 0.7 77.98n 0.7 78.00n 0 81.98n 0 82.00n 0.7 89.98n 0.7 90.00n 0 93.98n 0 94.00n 0.7 101.98n 0.7
+ 102.00n 0 105.98n 0 106.00n 0.7 109.98n 0.7 110.00n 0)
Vrst rst 0 pwl(0 0 11n 0 11.02n 0.7)
Rckr ckr 0 10k
Rq q 0 10k
Rrst rst 0 10k

* din[10:0] = ckv8 fref rst_n q ckr cnt[5:0], most significant node first
aadc [ckv8 fref rst q ckr c5 c4 c3 c2 c1 c0] [dckv8 dfref drst dq dckr dc5 dc4 dc3 dc2 dc1 dc0] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
* written from vlnggen's headers by cosim_nodes.py
.include cosim_nodes.inc
.model logic d_cosim simulation="./sesdtc_cosim.so" delay=10p

.tran 10p 100n
.control
run
eprvcd drst dq dckr dfref dckv8 dc5 dc4 dc3 dc2 dc1 dc0 code8 code7 code6 code5 code4 code3 code2 code1 code0 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop6 prop5 prop4 prop3 prop2
+ prop1 prop0 pb band6 band5 band4 band3 band2 band1 band0 dco_en out_en lor locked > cosim_check.vcd
.endc
.end
