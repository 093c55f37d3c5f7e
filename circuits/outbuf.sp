* Output spine buffer
* Four inverters tapered by three, so clk_out is in phase with q.
.subckt outbuf q clk_out vdd vss
Np1 o1 q vdd vdd pmos_rvt nfin=2 l=20n $ small input load on the divider
Nn1 o1 q vss vss nmos_rvt nfin=2 l=20n $ small input load on the divider
Np2 o2 o1 vdd vdd pmos_rvt nfin=6 l=20n $ taper three
Nn2 o2 o1 vss vss nmos_rvt nfin=6 l=20n $ taper three
Np3 o3 o2 vdd vdd pmos_rvt nfin=18 l=20n $ taper three
Nn3 o3 o2 vss vss nmos_rvt nfin=18 l=20n $ taper three
Np4 clk_out o3 vdd vdd pmos_rvt nfin=54 l=20n $ about 40 ps edges into the 20 fF spine
Nn4 clk_out o3 vss vss nmos_rvt nfin=54 l=20n $ about 40 ps edges into the 20 fF spine
* Local wires
Co1 o1 vss {0.15f*cfac}
Co2 o2 vss {0.15f*cfac}
Co3 o3 vss {0.15f*cfac}
.ends outbuf
