* Behavioural false-lock detector
* Bring-up only. XSPICE flops on taps 1, 2, 3, 5, 6, 7 and 8, clocked by tap 0.
.subckt fld tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 word0 word1 word2 word3 word4 word5 early vdd vss
aadc [tap0 tap1 tap2 tap3 tap5 tap6 tap7 tap8] [d0 d1 d2 d3 d5 d6 d7 d8] adc_in
aw0 d1 d0 null null w0 null flop
aw1 d2 d0 null null w1 null flop
aw2 d3 d0 null null w2 null flop
aw3 d5 d0 null null w3 null flop
aw4 d6 d0 null null w4 null flop
aw5 d7 d0 null null w5 null flop
aw6 d8 d0 null null w6 null flop
adac [w0 w1 w2 w3 w4 w5 w6] [word0 word1 word2 word3 word4 word5 early] dac_out
ctap4 tap4 vss 0.5f
.model adc_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model flop d_dff(clk_delay=5p rise_delay=2p fall_delay=2p)
.ends fld
