* Behavioural PFD
* Bring-up only. XSPICE gates with explicit 5 ps delays (their default is 1 ns), the same two-mode
* masks as the transistor PFD, and a 30 ps reset.
.subckt pfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd vss
aadc [tap0 tap8 pd_en mode] [d_tap0 d_tap8 d_en d_mode] adc_in
ahigh d_one pullup
aneg_en d_en d_reset_masks inverter
aneg_mode d_mode d_mode_b inverter

* arming edges
aarm0 d_one d_tap8 null d_reset_masks d_armed_by8 null flop
aarm8 d_one d_tap0 null d_reset_masks d_armed_by0 null flop
aen_mode [d_mode d_en] d_long_en and2
aen_mode_b [d_mode_b d_en] d_short_en and2
aarm_by8 [d_mode_b d_armed_by8] d_arm0_short and2
aarm_by0 [d_mode d_armed_by0] d_arm8_long and2
aarm0_or [d_long_en d_arm0_short] d_arm0 or2
aarm8_or [d_short_en d_arm8_long] d_arm8 or2

* masks open only while their input is low
aneg0 d_tap0 d_tap0_b inverter
aneg8 d_tap8 d_tap8_b inverter
alatch0 d_arm0 d_tap0_b null d_reset_masks d_open0 null latch
alatch8 d_arm8 d_tap8_b null d_reset_masks d_open8 null latch
agate0 [d_tap0 d_open0] d_gated0 and2
agate8 [d_tap8 d_open8] d_gated8 and2

* phase flops and reset
aup d_one d_gated0 null d_reset d_up d_upb flop
adn d_one d_gated8 null d_reset d_dn d_dnb flop
aboth [d_up d_dn] d_both and2_slow
areset [d_both d_reset_masks] d_reset or2
adac [d_up d_upb d_dn d_dnb] [up upb dn dnb] dac_out
ctap4 tap4 vss 0.5f $ tap 4 only loads the model, which does not retime the enable

.model adc_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model pullup d_pullup
.model inverter d_inverter(rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
.model and2_slow d_and(rise_delay=30p fall_delay=30p)
.model or2 d_or(rise_delay=5p fall_delay=5p)
.model flop d_dff(clk_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p)
.model latch d_dlatch(data_delay=5p enable_delay=5p reset_delay=5p rise_delay=2p fall_delay=2p)
.ends pfd
