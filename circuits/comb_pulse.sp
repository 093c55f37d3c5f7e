* Combiner pulse generator
.subckt comb_pulse tap pulse vdd vss
* Input inverter
Np1 inverted tap vdd vdd pmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
Nn1 inverted tap vss vss nmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
* Delay chain
Np2 delay1 inverted vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn2 delay1 inverted vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Np3 delay2 delay1 vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn3 delay2 delay1 vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Np4 delayed delay2 vdd vdd pmos_rvt nfin=1 l=40n $ long channel sets the pulse width
Nn4 delayed delay2 vss vss nmos_rvt nfin=1 l=40n $ long channel sets the pulse width
* Pulse NOR
Np5 stack delayed vdd vdd pmos_rvt nfin=8 l=20n $ on before x falls, so it sits at the supply side
Np6 pulse inverted stack vdd pmos_rvt nfin=8 l=20n $ switching device next to the output for a fast rise
Nn5 pulse inverted vss vss nmos_rvt nfin=3 l=20n $ holds the pulse low between edges
Nn6 pulse delayed vss vss nmos_rvt nfin=3 l=20n $ ends the pulse into the wire and merge input
* Local wires
Cinverted inverted vss {0.15f*cfac*wfac}
Cdelay1 delay1 vss {0.15f*cfac*wfac}
Cdelay2 delay2 vss {0.15f*cfac*wfac}
Cdelayed delayed vss {0.15f*cfac*wfac}
Cstack stack vss {0.15f*cfac*wfac}
.ends comb_pulse
