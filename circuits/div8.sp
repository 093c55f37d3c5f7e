* Logic-clock divider
* Three TSPC toggle stages in ripple, each clocked by the buffered output of the one before.
* Each state node holds NOT of its last sample and floats while its clock is low, for up to
* 2.7 ns in the last stage, so a weak keeper holds it against leakage at 100 C.
.subckt div8 ref clk_logic vdd vss
* Stage 0
Np10 pullup0 state0 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np20 first0 ref pullup0 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn10 first0 state0 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np30 second0 ref vdd vdd pmos_rvt nfin=1 l=20n $ precharges second while the clock is low
Nn20 second0 first0 discharge0 vss nmos_rvt nfin=2 l=20n $ discharges second on the clock edge
Nn30 discharge0 ref vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np40 state0 second0 vdd vdd pmos_rvt nfin=2 l=20n $ raises state when second discharges
Nn40 state0 ref evaluate0 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn50 evaluate0 second0 vss vss nmos_rvt nfin=2 l=20n $ lowers state while second stays high
Np50 clock1 state0 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn60 clock1 state0 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np60 state0 clock1 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn70 state0 clock1 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Cfirst0 first0 vss {0.15f*cfac}
Csecond0 second0 vss {0.15f*cfac}
Cstate0 state0 vss {0.15f*cfac}
Cclock1 clock1 vss {0.15f*cfac}
* Stage 1
Np11 pullup1 state1 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np21 first1 clock1 pullup1 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn11 first1 state1 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np31 second1 clock1 vdd vdd pmos_rvt nfin=1 l=20n $ precharges second while the clock is low
Nn21 second1 first1 discharge1 vss nmos_rvt nfin=2 l=20n $ discharges second on the clock edge
Nn31 discharge1 clock1 vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np41 state1 second1 vdd vdd pmos_rvt nfin=2 l=20n $ raises state when second discharges
Nn41 state1 clock1 evaluate1 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn51 evaluate1 second1 vss vss nmos_rvt nfin=2 l=20n $ lowers state while second stays high
Np51 clock2 state1 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn61 clock2 state1 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np61 state1 clock2 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn71 state1 clock2 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Cfirst1 first1 vss {0.15f*cfac}
Csecond1 second1 vss {0.15f*cfac}
Cstate1 state1 vss {0.15f*cfac}
Cclock2 clock2 vss {0.15f*cfac}
* Stage 2
Np12 pullup2 state2 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np22 first2 clock2 pullup2 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn12 first2 state2 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np32 second2 clock2 vdd vdd pmos_rvt nfin=1 l=20n $ precharges second while the clock is low
Nn22 second2 first2 discharge2 vss nmos_rvt nfin=2 l=20n $ discharges second on the clock edge
Nn32 discharge2 clock2 vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np42 state2 second2 vdd vdd pmos_rvt nfin=2 l=20n $ raises state when second discharges
Nn42 state2 clock2 evaluate2 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn52 evaluate2 second2 vss vss nmos_rvt nfin=2 l=20n $ lowers state while second stays high
Np52 clock3 state2 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn62 clock3 state2 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np62 state2 clock3 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn72 state2 clock3 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Cfirst2 first2 vss {0.15f*cfac}
Csecond2 second2 vss {0.15f*cfac}
Cstate2 state2 vss {0.15f*cfac}
Cclock3 clock3 vss {0.15f*cfac}
* Output driver
Np7 clk_logic clock3 vdd vdd pmos_rvt nfin=3 l=20n $ drives the logic clock wire
Nn8 clk_logic clock3 vss vss nmos_rvt nfin=3 l=20n $ drives the logic clock wire
.ends div8
