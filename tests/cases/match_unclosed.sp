* Test cell with no .ends line
.subckt cell in out vdd vss
Np1 out in vdd vdd pmos_rvt nfin=2 l=20n
Nn1 out in vss vss nmos_rvt nfin=2 l=20n
