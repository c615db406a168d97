* Behavioural counter: toggle flip-flops in ripple, sampled on ckr, with the counter bench's delays
.subckt counter_model vdd vss ckv ckr rst_n cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8
+ params: ckv8_delay=100e-12 cnt_delay=300e-12 edge=15e-12 cload=0.3e-15

* The ripple runs at 1 ps a stage and ckv8 is delayed on its own. A ripple as slow as the
* transistor stages (up to 40 ps each) sampled at ckr itself took a half-done carry into the
* count, because the transistor counter samples each bit on its own replica-delayed ckr.
aadc [ckv ckr rst_n] [dckv dckr drst_n] counter_model_adc
ainv drst_n drst counter_model_inv
abit0 one dckv null drst b0 nb0 counter_model_tff
abit1 one nb0 null drst b1 nb1 counter_model_tff
abit2 one nb1 null drst b2 nb2 counter_model_tff
abit3 one nb2 null drst b3 nb3 counter_model_tff
abit4 one nb3 null drst b4 nb4 counter_model_tff
abit5 one nb4 null drst b5 nb5 counter_model_tff
aone one counter_model_one
as0 b0 dckr null null s0 null counter_model_dff
as1 b1 dckr null null s1 null counter_model_dff
as2 b2 dckr null null s2 null counter_model_dff
as3 b3 dckr null null s3 null counter_model_dff
as4 b4 dckr null null s4 null counter_model_dff
as5 b5 dckr null null s5 null counter_model_dff
adivide b2 d_ckv8 counter_model_delay
adac [s0 s1 s2 s3 s4 s5 d_ckv8] [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8] counter_model_dac

* The fitted delays run from input to output at vdd/2, so the 1 ps bridges, the flops' own
* 1 ps output delays and half the output edge are taken off them.
.model counter_model_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model counter_model_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model counter_model_tff d_tff(clk_delay=1e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model counter_model_delay d_buffer(rise_delay={max(ckv8_delay - 7e-12 - edge/2, 1e-12)}
+ fall_delay={max(ckv8_delay - 7e-12 - edge/2, 1e-12)})
.model counter_model_dff d_dff(clk_delay={max(cnt_delay - 2e-12 - edge/2, 1e-12)} set_delay=5e-12
+ reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model counter_model_one d_pullup(load=1e-15)
.model counter_model_dac dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge} input_load=1e-15)

* clock input gates and local wires
Cckv ckv vss {cload}
Cckr ckr vss {cload}
Cw_ckv ckv vss {wire_cap}
Cw_ckr ckr vss {wire_cap}
.ends counter_model
