* Test inverter pair, comments and a continuation line
.subckt cell in out vdd vss
Np1 mid in vdd vdd pmos_rvt nfin=4 l=20n $ first inverter
Nn1 mid in vss vss
+ nmos_rvt nfin=1 l=20n
Np2 out mid vdd vdd pmos_rvt nfin=9 l=20n
Nn2 out mid vss vss nmos_rvt nfin=16 l=20n
Rload out far 1k
Cload far vss 1f
.ends cell
