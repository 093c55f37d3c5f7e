* Interpolator input dummy
* The load of one tap on the interpolator: its input inverter and the two tree leaves that it drives,
* here switched off. Source and drain of the leaves go to vss where the cell has a tree node.
.subckt pi_dummy in vdd vss
Ninp inb in vdd vdd pmos_rvt nfin=1 l=20n $ same as Nin0p in pi
Ninn inb in vss vss nmos_rvt nfin=1 l=20n $ same as Nin0n in pi
Nleafan vss vss inb vss nmos_rvt nfin=1 l=20n $ same as Na10en in pi, off
Nleafap vss vdd inb vdd pmos_rvt nfin=1 l=20n $ same as Na10ep in pi, off
Nleafbn vss vss inb vss nmos_rvt nfin=1 l=20n $ same as Nb13on in pi, off
Nleafbp vss vdd inb vdd pmos_rvt nfin=1 l=20n $ same as Nb13op in pi, off
Cwinb inb vss {0.15f*cfac}
.ends pi_dummy
