* Behavioural sampler: ideal flip-flops at fref_d, retimed on falling ckv
.subckt sampler_model vdd vss ckv ckvb fref_d q ckr
aadc [ckv fref_d] [dckv dfref_d] sampler_model_adc
adec dckv dfref_d null null decision null sampler_model_dff
ainv dckv dckvn sampler_model_inv
aq decision dckvn null null dq null sampler_model_dff
ar1 dfref_d dckvn null null r1 null sampler_model_dff
ar2 r1 dckvn null null dckr null sampler_model_dff
adac [dq dckr] [q ckr] sampler_model_dac
.model sampler_model_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model sampler_model_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sampler_model_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sampler_model_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12 input_load=1e-15)
.ends sampler_model
