* Test cell with a device that has no fin count
.subckt cell in out vdd vss
Np1 out in vdd vdd pmos_rvt nfin=2 l=20n
Nn1 out in vss vss nmos_rvt l=20n
Cout out vss 1f
.ends cell
