* Combiner pulse generator
.subckt comb_pulse tap pulse vdd vss
* Input inverter
Np1 x tap vdd vdd pmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
Nn1 x tap vss vss nmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
* Delay chain
Np2 d1 x vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn2 d1 x vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Np3 d2 d1 vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn3 d2 d1 vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Np4 y d2 vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn4 y d2 vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
* Pulse NOR
Np5 m y vdd vdd pmos_rvt nfin=8 l=20n $ on before x falls, so it sits at the supply side
Np6 pulse x m vdd pmos_rvt nfin=8 l=20n $ switching device next to the output for a fast rise
Nn5 pulse x vss vss nmos_rvt nfin=3 l=20n $ holds the pulse low between edges
Nn6 pulse y vss vss nmos_rvt nfin=3 l=20n $ ends the pulse into the wire and merge input
* Local wires
Cx x vss {0.15f*cfac*wfac}
Cd1 d1 vss {0.15f*cfac*wfac}
Cd2 d2 vss {0.15f*cfac*wfac}
Cy y vss {0.15f*cfac*wfac}
Cm m vss {0.15f*cfac*wfac}
.ends comb_pulse
