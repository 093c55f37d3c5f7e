* Logic-clock divider
* Three TSPC toggle stages in ripple, each clocked by the buffered output of the one before.
* Each s node holds NOT of its last sample and floats while its clock is low, for up to
* 4 ns in the last stage, so a weak keeper holds it against leakage at 100 C.
.subckt div8 ref clk_logic vdd vss
* Stage 0
Np10 n10 s0 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np20 a0 ref n10 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn10 a0 s0 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np30 b0 ref vdd vdd pmos_rvt nfin=1 l=20n $ precharges b while the clock is low
Nn20 b0 a0 n20 vss nmos_rvt nfin=2 l=20n $ discharges b on the clock edge
Nn30 n20 ref vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np40 s0 b0 vdd vdd pmos_rvt nfin=2 l=20n $ raises s when b discharges
Nn40 s0 ref n30 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn50 n30 b0 vss vss nmos_rvt nfin=2 l=20n $ lowers s while b stays high
Np50 c1 s0 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn60 c1 s0 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np60 s0 c1 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn70 s0 c1 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Ca0 a0 vss {0.15f*cfac}
Cb0 b0 vss {0.15f*cfac}
Cs0 s0 vss {0.15f*cfac}
Cc1 c1 vss {0.15f*cfac}
* Stage 1
Np11 n11 s1 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np21 a1 c1 n11 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn11 a1 s1 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np31 b1 c1 vdd vdd pmos_rvt nfin=1 l=20n $ precharges b while the clock is low
Nn21 b1 a1 n21 vss nmos_rvt nfin=2 l=20n $ discharges b on the clock edge
Nn31 n21 c1 vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np41 s1 b1 vdd vdd pmos_rvt nfin=2 l=20n $ raises s when b discharges
Nn41 s1 c1 n31 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn51 n31 b1 vss vss nmos_rvt nfin=2 l=20n $ lowers s while b stays high
Np51 c2 s1 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn61 c2 s1 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np61 s1 c2 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn71 s1 c2 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Ca1 a1 vss {0.15f*cfac}
Cb1 b1 vss {0.15f*cfac}
Cs1 s1 vss {0.15f*cfac}
Cc2 c2 vss {0.15f*cfac}
* Stage 2
Np12 n12 s2 vdd vdd pmos_rvt nfin=1 l=20n $ data pull-up
Np22 a2 c2 n12 vdd pmos_rvt nfin=1 l=20n $ opens stage one while the clock is low
Nn12 a2 s2 vss vss nmos_rvt nfin=1 l=20n $ data pull-down
Np32 b2 c2 vdd vdd pmos_rvt nfin=1 l=20n $ precharges b while the clock is low
Nn22 b2 a2 n22 vss nmos_rvt nfin=2 l=20n $ discharges b on the clock edge
Nn32 n22 c2 vss vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Np42 s2 b2 vdd vdd pmos_rvt nfin=2 l=20n $ raises s when b discharges
Nn42 s2 c2 n32 vss nmos_rvt nfin=2 l=20n $ evaluates while the clock is high
Nn52 n32 b2 vss vss nmos_rvt nfin=2 l=20n $ lowers s while b stays high
Np52 o3 s2 vdd vdd pmos_rvt nfin=2 l=20n $ clock of the next stage
Nn62 o3 s2 vss vss nmos_rvt nfin=2 l=20n $ clock of the next stage
Np62 s2 o3 vdd vdd pmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Nn72 s2 o3 vss vss nmos_rvt nfin=1 l=60n $ weak keeper, loses to the stage three devices
Ca2 a2 vss {0.15f*cfac}
Cb2 b2 vss {0.15f*cfac}
Cs2 s2 vss {0.15f*cfac}
Co3 o3 vss {0.15f*cfac}
* Output driver
Np7 clk_logic o3 vdd vdd pmos_rvt nfin=3 l=20n $ drives the logic clock wire
Nn8 clk_logic o3 vss vss nmos_rvt nfin=3 l=20n $ drives the logic clock wire
.ends div8
