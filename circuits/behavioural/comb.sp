* Behavioural combiner
* Bring-up only. Each tap's rising edge makes a 30 ps pulse, the pulses are ORed, and a flop toggles
* on each merged pulse.
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 q qb vdd vss
aadc [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7] [d0 d1 d2 d3 d4 d5 d6 d7] adc_in
aslow0 d0 s0 slow_inverter
aslow1 d1 s1 slow_inverter
aslow2 d2 s2 slow_inverter
aslow3 d3 s3 slow_inverter
aslow4 d4 s4 slow_inverter
aslow5 d5 s5 slow_inverter
aslow6 d6 s6 slow_inverter
aslow7 d7 s7 slow_inverter
ap0 [d0 s0] p0 and2
ap1 [d1 s1] p1 and2
ap2 [d2 s2] p2 and2
ap3 [d3 s3] p3 and2
ap4 [d4 s4] p4 and2
ap5 [d5 s5] p5 and2
ap6 [d6 s6] p6 and2
ap7 [d7 s7] p7 and2
amerge [p0 p1 p2 p3 p4 p5 p6 p7] merged or8
atoggle dqb merged null null dq dqb flop
adac [dq dqb] [q qb] dac_out
ctap8 tap8 vss 0.5f
.model adc_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model slow_inverter d_inverter(rise_delay=30p fall_delay=30p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
.model or8 d_or(rise_delay=5p fall_delay=5p)
.model flop d_dff(clk_delay=5p rise_delay=2p fall_delay=2p)
.ends comb
