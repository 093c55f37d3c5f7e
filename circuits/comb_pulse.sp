* Combiner pulse generator
* The pulse begins when inverted falls and ends when delayed rises. Only the devices that drive that
* edge down the chain set the width. The others reset the chain while the tap is low.
* Gate loads on delay1, delay2 and delayed set the width, so the 0.15 fF wire is a small share of
* each node. A gate load also tracks the devices over the corners, where a capacitor would follow cfac.
.subckt comb_pulse tap pulse vdd vss
* Input inverter
Np1 inverted tap vdd vdd pmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
Nn1 inverted tap vss vss nmos_rvt nfin=12 l=20n $ 12 fins keep the threshold spread near 0.5 ps on a slow tap edge
* Delay chain
Np2 delay1 inverted vdd vdd pmos_rvt nfin=2 l=20n $ raises delay1, with Nn2 no more gate on inverted than before
Nn2 delay1 inverted vss vss nmos_rvt nfin=1 l=20n $ reset only, one fin keeps the load on inverted light
Np3 delay2 delay1 vdd vdd pmos_rvt nfin=2 l=20n $ reset only, two fins clear the chain well inside the tap's low time
Nn3 delay2 delay1 vss vss nmos_rvt nfin=8 l=20n $ lowers delay2 into its 24-fin gate load
Np4 delayed delay2 vdd vdd pmos_rvt nfin=8 l=20n $ raises delayed into the NOR gates and its gate load
Nn4 delayed delay2 vss vss nmos_rvt nfin=2 l=20n $ reset only, two fins clear delayed before the next tap edge
* Gate loads
Nload1n vss delay1 vss vss nmos_rvt nfin=4 l=60n $ sets the first delay with Np2
Nload1p vdd delay1 vdd vdd pmos_rvt nfin=4 l=60n $ pairs with Nload1n so the load holds over the whole swing
Nload2n vss delay2 vss vss nmos_rvt nfin=24 l=60n $ sets the second delay with Nn3, the largest share of the width
Nload2p vdd delay2 vdd vdd pmos_rvt nfin=24 l=60n $ pairs with Nload2n so the load holds over the whole swing
Nload3n vss delayed vss vss nmos_rvt nfin=6 l=60n $ sets the last delay with Np4 beside the NOR gates
Nload3p vdd delayed vdd vdd pmos_rvt nfin=6 l=60n $ pairs with Nload3n so the load holds over the whole swing
* Pulse NOR
Np5 stack delayed vdd vdd pmos_rvt nfin=8 l=20n $ on before inverted falls, so it sits at the supply side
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
