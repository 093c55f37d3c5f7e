* Behavioural divide-by-eight
* Bring-up only.
.subckt div8 ref clk_logic vdd vss
aadc [ref] [dref] adc_in
adiv dref dout divider
adac [dout] [clk_logic] dac_out
.model adc_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model divider d_fdiv(div_factor=8 high_cycles=4 rise_delay=5p fall_delay=5p)
.ends div8
