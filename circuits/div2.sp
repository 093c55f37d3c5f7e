* Combiner divide-by-two
* TSPC toggle flop clocked on each rising edge of the merged pulse train. The node s holds
* NOT of its last sample and feeds back as data. Its start-up state is free.
* Node s floats while the clock is low. A weak keeper holds it when the pulse train stops.
* The operating point can fail to converge on this latch, so a deck sets a nodeset on s.
.subckt div2 merged q qb vdd vss
* Stage one, p latch
Np1 n1 s vdd vdd pmos_rvt nfin=2 l=20n $ data pull-up, series with the clock device
Np2 a merged n1 vdd pmos_rvt nfin=2 l=20n $ opens the stage while the clock is low
Nn1 a s vss vss nmos_rvt nfin=2 l=20n $ data pull-down
* Stage two, precharged
Np3 b merged vdd vdd pmos_rvt nfin=2 l=20n $ precharges b while the clock is low
Nn2 b a n2 vss nmos_rvt nfin=4 l=20n $ discharges b inside the short clock pulse
Nn3 n2 merged vss vss nmos_rvt nfin=4 l=20n $ evaluates on the clock pulse
* Stage three, n latch
Np4 s b vdd vdd pmos_rvt nfin=4 l=20n $ raises s when b discharges
Nn4 s merged n3 vss nmos_rvt nfin=4 l=20n $ evaluates on the clock pulse
Nn5 n3 b vss vss nmos_rvt nfin=4 l=20n $ lowers s while b stays high
* Keeper
Np5 s q vdd vdd pmos_rvt nfin=1 l=60n $ weak, loses to the stage three devices
Nn8 s q vss vss nmos_rvt nfin=1 l=60n $ weak, loses to the stage three devices
* Outputs
Np6 q s vdd vdd pmos_rvt nfin=4 l=20n $ drives the output buffer and 1 fF wire
Nn6 q s vss vss nmos_rvt nfin=4 l=20n $ drives the output buffer and 1 fF wire
Np7 qb q vdd vdd pmos_rvt nfin=4 l=20n $ equal drive for the complement
Nn7 qb q vss vss nmos_rvt nfin=4 l=20n $ equal drive for the complement
* Local wires
Ca a vss {0.15f*cfac*wfac}
Cb b vss {0.15f*cfac*wfac}
Cs s vss {0.15f*cfac*wfac}
Cn1 n1 vss {0.15f*cfac*wfac}
.ends div2
