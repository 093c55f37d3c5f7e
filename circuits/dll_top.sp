* DLL clock multiplier top
.subckt dll_top ref band0 band1 band2 band3 pd_en mode preset_mid preset_fast vctrl clk_out
+ clk_logic word0 word1 word2 word3 word4 word5 early sel0 sel1 sel2 weight0 weight1 weight2 weight3 clk_retime
+ outside vdd vdd_line vss

* delay line and bias
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3 vdd_line vdd vss
+ dl_line
xbias vctrl vbn vbp icp vdd_line vss bias

* phase detector and pump
xpfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl icp preset_mid preset_fast vdd vss cp

* equal PFD loads on the other taps
xdummy1 tap1 vdd vss tap_dummy
xdummy2 tap2 vdd vss tap_dummy
xdummy3 tap3 vdd vss tap_dummy
xdummy5 tap5 vdd vss tap_dummy
xdummy6 tap6 vdd vss tap_dummy
xdummy7 tap7 vdd vss tap_dummy

* false-lock detector
xfld tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 word0 word1 word2 word3 word4 word5 early vdd vss fld

* combiner and output
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 q qb vdd vss comb
xout q clk_out vdd vss outbuf
cspine clk_out vss {20f*cfac}
* qb carries an equal buffer and spine, so the divider's two outputs see the same load
xout_dummy qb clk_dummy vdd vss outbuf
cspine_dummy clk_dummy vss {20f*cfac}

* phase interpolator
* Tap 8 carries the dummy of one interpolator input, as taps 0 to 7 carry the real ones.
xpi tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 weight0 weight1 weight2 weight3 clk_retime vdd vss pi
xpi_dummy8 tap8 vdd vss pi_dummy
* The retiming clock's load stands for the clock inputs of a link's retiming flops and their local wire.
cretime clk_retime vss {4f*cfac}

* control window detector
xrail vctrl outside vdd vss rail_detect

* logic clock
xdiv8 ref clk_logic vdd vss div8

* wires between blocks
* vbn and vbp run along the sixteen stages, so they take the line's wire factor. q and qb run from the
* combiner's divider to the output buffers and take none.
cw_vctrl vctrl vss {1f*cfac}
cw_icp icp vss {1f*cfac}
cw_vbn vbn vss {1f*cfac*wfac}
cw_vbp vbp vss {1f*cfac*wfac}
cw_up up vss {1f*cfac}
cw_upb upb vss {1f*cfac}
cw_dn dn vss {1f*cfac}
cw_dnb dnb vss {1f*cfac}
cw_q q vss {1f*cfac}
cw_qb qb vss {1f*cfac}
cw_ref ref vss {1f*cfac}
cw_logic clk_logic vss {1f*cfac}
cw_word0 word0 vss {1f*cfac}
cw_word1 word1 vss {1f*cfac}
cw_word2 word2 vss {1f*cfac}
cw_word3 word3 vss {1f*cfac}
cw_word4 word4 vss {1f*cfac}
cw_word5 word5 vss {1f*cfac}
cw_early early vss {1f*cfac}
cw_sel0 sel0 vss {1f*cfac}
cw_sel1 sel1 vss {1f*cfac}
cw_sel2 sel2 vss {1f*cfac}
cw_weight0 weight0 vss {1f*cfac}
cw_weight1 weight1 vss {1f*cfac}
cw_weight2 weight2 vss {1f*cfac}
cw_weight3 weight3 vss {1f*cfac}
cw_outside outside vss {1f*cfac}
.ends dll_top
