* Delay line
.subckt dl_line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3
+ vdd_line vdd vss

* band complements
Nbp0 bb0 band0 vdd vdd pmos_rvt nfin=2 l=20n $ static, drives 44 switch gates of its bit
Nbn0 bb0 band0 vss vss nmos_rvt nfin=2 l=20n $ same as Nbp0, other half of the inverter
Nbp1 bb1 band1 vdd vdd pmos_rvt nfin=2 l=20n $ same as Nbp0, one bit each
Nbn1 bb1 band1 vss vss nmos_rvt nfin=2 l=20n $ same as Nbn0, one bit each
Nbp2 bb2 band2 vdd vdd pmos_rvt nfin=2 l=20n $ same as Nbp0, one bit each
Nbn2 bb2 band2 vss vss nmos_rvt nfin=2 l=20n $ same as Nbn0, one bit each
Nbp3 bb3 band3 vdd vdd pmos_rvt nfin=2 l=20n $ same as Nbp0, one bit each
Nbn3 bb3 band3 vss vss nmos_rvt nfin=2 l=20n $ same as Nbn0, one bit each

* replica input stage
x0 ref tap0 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage

* timing stages
x1 tap0 tap1 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x2 tap1 tap2 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x3 tap2 tap3 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x4 tap3 tap4 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x5 tap4 tap5 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x6 tap5 tap6 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x7 tap6 tap7 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x8 tap7 tap8 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage

* dummy stages
* Stage 9 gives tap8 the same next-stage load as every other tap. Stages 10 to 15 make the stages on
* vbn and vbp sixteen, two line periods, so at lock two rising and two falling edges are under way at
* every moment. Each switching stage kicks vbn and vbp through its starving devices, and with eleven
* stages the kicks crowded on a few stages of the cycle and spread the tap spacing by 2.8 ps at tt.
x9 tap8 dummy9 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x10 dummy9 dummy10 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x11 dummy10 dummy11 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x12 dummy11 dummy12 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x13 dummy12 dummy13 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x14 dummy13 dummy14 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage
x15 dummy14 dummy15 vbn vbp band0 band1 band2 band3 bb0 bb1 bb2 bb3 vdd_line vss dl_stage

* tap wires
cw0 tap0 vss {1f*cfac*wfac}
cw1 tap1 vss {1f*cfac*wfac}
cw2 tap2 vss {1f*cfac*wfac}
cw3 tap3 vss {1f*cfac*wfac}
cw4 tap4 vss {1f*cfac*wfac}
cw5 tap5 vss {1f*cfac*wfac}
cw6 tap6 vss {1f*cfac*wfac}
cw7 tap7 vss {1f*cfac*wfac}
cw8 tap8 vss {1f*cfac*wfac}
* Dummy outputs carry the tap load (1 fF wire and about 1.91 fF of combiner, detector, phase detector
* and interpolator gates, the interpolator's 0.11 fF from its input inverter's charge over the swing at
* typical), so each dummy stage takes one stage delay. Stage 15 also makes up the shorter
* delay of stage 0, whose input edge is sharp, so the sixteen stages span two periods. Its extra load
* grew with the stage, five times the first 5.2 fF.
cw9 dummy9 vss {(1f*wfac+1.91f)*cfac}
cw10 dummy10 vss {(1f*wfac+1.91f)*cfac}
cw11 dummy11 vss {(1f*wfac+1.91f)*cfac}
cw12 dummy12 vss {(1f*wfac+1.91f)*cfac}
cw13 dummy13 vss {(1f*wfac+1.91f)*cfac}
cw14 dummy14 vss {(1f*wfac+1.91f)*cfac}
cw15 dummy15 vss {(1f*wfac+27.91f)*cfac}
cwb0 bb0 vss {0.15f*cfac*wfac}
cwb1 bb1 vss {0.15f*cfac*wfac}
cwb2 bb2 vss {0.15f*cfac*wfac}
cwb3 bb3 vss {0.15f*cfac*wfac}
.ends dl_line
