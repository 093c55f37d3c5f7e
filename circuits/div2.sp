* Combiner divide-by-two
* TSPC toggle flop clocked on each rising edge of the merged pulse train. The node state holds
* NOT of its last sample and feeds back as data. Its start-up state is free.
* Node state floats while the clock is low. A weak keeper holds it when the pulse train stops.
.subckt div2 merged q qb vdd vss
* Stage one, p latch
Np1 pullup state vdd vdd pmos_rvt nfin=2 l=20n $ data pull-up, series with the clock device
Np2 first merged pullup vdd pmos_rvt nfin=2 l=20n $ opens the stage while the clock is low
Nn1 first state vss vss nmos_rvt nfin=2 l=20n $ data pull-down
* Stage two, precharged
Np3 second merged vdd vdd pmos_rvt nfin=2 l=20n $ precharges second while the clock is low
Nn2 second first discharge vss nmos_rvt nfin=4 l=20n $ discharges second inside the short clock pulse
Nn3 discharge merged vss vss nmos_rvt nfin=4 l=20n $ evaluates on the clock pulse
* Stage three, n latch
Np4 state second vdd vdd pmos_rvt nfin=4 l=20n $ raises state when second discharges
Nn4 state merged evaluate vss nmos_rvt nfin=4 l=20n $ evaluates on the clock pulse
Nn5 evaluate second vss vss nmos_rvt nfin=4 l=20n $ lowers state while second stays high
* Keeper
Np5 state q vdd vdd pmos_rvt nfin=1 l=60n $ weak, loses to the stage three devices
Nn8 state q vss vss nmos_rvt nfin=1 l=60n $ weak, loses to the stage three devices
* Outputs
Np6 q state vdd vdd pmos_rvt nfin=4 l=20n $ drives the output buffer and 1 fF wire
Nn6 q state vss vss nmos_rvt nfin=4 l=20n $ drives the output buffer and 1 fF wire
Np7 qb q vdd vdd pmos_rvt nfin=4 l=20n $ equal drive for the complement
Nn7 qb q vss vss nmos_rvt nfin=4 l=20n $ equal drive for the complement
* Local wires
Cfirst first vss {0.15f*cfac*wfac}
Csecond second vss {0.15f*cfac*wfac}
Cstate state vss {0.15f*cfac*wfac}
Cpullup pullup vss {0.15f*cfac*wfac}
.ends div2
