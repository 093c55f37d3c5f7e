* Edge combiner level
* Pulse generators on taps 0 to 7, a dummy on tap 8, the merge and the divide-by-two.
* The dummy pulse drives a second merge so that its load equals one merge input.
* The output qb needs a load equal to the output buffer, which the top level places.
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 q qb vdd vss
* Pulse generators
Xpulse0 tap0 p0 vdd vss comb_pulse
Xpulse1 tap1 p1 vdd vss comb_pulse
Xpulse2 tap2 p2 vdd vss comb_pulse
Xpulse3 tap3 p3 vdd vss comb_pulse
Xpulse4 tap4 p4 vdd vss comb_pulse
Xpulse5 tap5 p5 vdd vss comb_pulse
Xpulse6 tap6 p6 vdd vss comb_pulse
Xpulse7 tap7 p7 vdd vss comb_pulse
Xpulse8 tap8 p8 vdd vss comb_pulse
* Merge and divider
Xmerge p0 p1 p2 p3 p4 p5 p6 p7 merged vdd vss comb_merge
Xdivider merged q qb vdd vss div2
* Dummy merge input
Xmerge_dummy p8 vss vss vss vss vss vss vss merged_dummy vdd vss comb_merge
* Wires between cells
Cp0 p0 vss {1f*cfac*wfac}
Cp1 p1 vss {1f*cfac*wfac}
Cp2 p2 vss {1f*cfac*wfac}
Cp3 p3 vss {1f*cfac*wfac}
Cp4 p4 vss {1f*cfac*wfac}
Cp5 p5 vss {1f*cfac*wfac}
Cp6 p6 vss {1f*cfac*wfac}
Cp7 p7 vss {1f*cfac*wfac}
Cp8 p8 vss {1f*cfac*wfac}
Cmerged merged vss {1f*cfac*wfac}
Cmerged_dummy merged_dummy vss {0.15f*cfac*wfac}
.ends comb
