* Output spine buffer
* Four inverters tapered by three, so clk_out is in phase with q.
.subckt outbuf q clk_out vdd vss
Np1 stage1 q vdd vdd pmos_rvt nfin=2 l=20n $ small input load on the divider
Nn1 stage1 q vss vss nmos_rvt nfin=2 l=20n $ small input load on the divider
Np2 stage2 stage1 vdd vdd pmos_rvt nfin=6 l=20n $ taper three
Nn2 stage2 stage1 vss vss nmos_rvt nfin=6 l=20n $ taper three
Np3 stage3 stage2 vdd vdd pmos_rvt nfin=18 l=20n $ taper three
Nn3 stage3 stage2 vss vss nmos_rvt nfin=18 l=20n $ taper three
Np4 clk_out stage3 vdd vdd pmos_rvt nfin=54 l=20n $ about 40 ps edges into the 20 fF spine
Nn4 clk_out stage3 vss vss nmos_rvt nfin=54 l=20n $ about 40 ps edges into the 20 fF spine
* Local wires
Cstage1 stage1 vss {0.15f*cfac}
Cstage2 stage2 vss {0.15f*cfac}
Cstage3 stage3 vss {0.15f*cfac}
.ends outbuf
