* Delay stage
.subckt dl_stage in out vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd_line vss

* Every device and band capacitor is five times its first size and every resistor a fifth, which
* divides the delay sigma from threshold offsets by the square root of five at five times the current.
* The tap loads and wire loads do not grow with the stage, so the 3 fF stand-in for them on mid stays.
* The fixed loads take up what the tap loads no longer give, so the delays and the band plan stay as before
* the scale. With the tap loads' share alone, band 8 at mid-window read 0.783 ns at ff, too short for the
* detector to read at 0.75 GHz and 40 % duty, and the band search failed (search at the fast corner note).

* inverter 1
Rp0 vdd_line sp0 {200*rfac} $ degeneration, cuts the starving device's mismatch about two times
Npa0 pa0 vbp sp0 vdd_line pmos_slvt nfin=240 l=40n $ mirror of the bias P diode, 2.5 times, long for flicker noise
Npi0 mid in pa0 vdd_line pmos_slvt nfin=80 l=20n $ strong switch, so the starving device sets the current
Nni0 mid in na0 vss nmos_slvt nfin=80 l=20n $ strong switch, so the starving device sets the current
Nna0 na0 vbn sn0 vss nmos_slvt nfin=80 l=40n $ mirror of the bias N diode, 2.5 times, long for flicker noise
Rn0 sn0 vss {200*rfac} $ degeneration, cuts the starving device's mismatch about two times
Cf0 mid vss {44.7f*cfac} $ the fixed load of out, plus 3 fF that stands in for the tap loads

* band capacitors on mid
Nsn00 mid b0 c00 vss nmos_rvt nfin=5 l=20n $ transmission gate, equal on both edges
Nsp00 mid bb0 c00 vdd_line pmos_rvt nfin=5 l=20n $ same as Nsn00, other half of the gate
Nsr00 c00 bb0 vss vss nmos_rvt nfin=5 l=20n $ holds an unused capacitor at vss, so it never floats
Cb00 c00 vss {6.5f*cfac} $ band step 6.5 fF a node, about 10 % of the band 0 delay
Nsn01 mid b1 c01 vss nmos_rvt nfin=10 l=20n $ 10 fins for twice the bit 0 capacitor
Nsp01 mid bb1 c01 vdd_line pmos_rvt nfin=10 l=20n $ same as Nsn01
Nsr01 c01 bb1 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr00
Cb01 c01 vss {13f*cfac} $ 2 times Cb00, binary weight
Nsn02 mid b2 c02 vss nmos_rvt nfin=15 l=20n $ 15 fins, fast enough for 26 fF
Nsp02 mid bb2 c02 vdd_line pmos_rvt nfin=15 l=20n $ same as Nsn02
Nsr02 c02 bb2 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr00
Cb02 c02 vss {26f*cfac} $ 4 times Cb00, binary weight
Nsn03 mid b3 c03 vss nmos_rvt nfin=30 l=20n $ 30 fins, fast enough for 52 fF
Nsp03 mid bb3 c03 vdd_line pmos_rvt nfin=30 l=20n $ same as Nsn03
Nsr03 c03 bb3 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr00
Cb03 c03 vss {52f*cfac} $ 8 times Cb00, binary weight

* inverter 2
Rp1 vdd_line sp1 {200*rfac} $ degeneration, cuts the starving device's mismatch about two times
Npa1 pa1 vbp sp1 vdd_line pmos_slvt nfin=240 l=40n $ mirror of the bias P diode, 2.5 times, long for flicker noise
Npi1 out mid pa1 vdd_line pmos_slvt nfin=80 l=20n $ strong switch, so the starving device sets the current
Nni1 out mid na1 vss nmos_slvt nfin=80 l=20n $ strong switch, so the starving device sets the current
Nna1 na1 vbn sn1 vss nmos_slvt nfin=80 l=40n $ mirror of the bias N diode, 2.5 times, long for flicker noise
Rn1 sn1 vss {200*rfac} $ degeneration, cuts the starving device's mismatch about two times
Cf1 out vss {41.7f*cfac} $ five times the first 6.1 fF and its 2.8 fF of tap load, less that tap load, keeps the first band plan

* band capacitors on out
Nsn10 out b0 c10 vss nmos_rvt nfin=5 l=20n $ transmission gate, equal on both edges
Nsp10 out bb0 c10 vdd_line pmos_rvt nfin=5 l=20n $ same as Nsp00
Nsr10 c10 bb0 vss vss nmos_rvt nfin=5 l=20n $ holds an unused capacitor at vss, so it never floats
Cb10 c10 vss {6.5f*cfac} $ same as Cb00
Nsn11 out b1 c11 vss nmos_rvt nfin=10 l=20n $ same as Nsn01
Nsp11 out bb1 c11 vdd_line pmos_rvt nfin=10 l=20n $ same as Nsp01
Nsr11 c11 bb1 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr10
Cb11 c11 vss {13f*cfac} $ same as Cb01
Nsn12 out b2 c12 vss nmos_rvt nfin=15 l=20n $ same as Nsn02
Nsp12 out bb2 c12 vdd_line pmos_rvt nfin=15 l=20n $ same as Nsp02
Nsr12 c12 bb2 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr10
Cb12 c12 vss {26f*cfac} $ same as Cb02
Nsn13 out b3 c13 vss nmos_rvt nfin=30 l=20n $ same as Nsn03
Nsp13 out bb3 c13 vdd_line pmos_rvt nfin=30 l=20n $ same as Nsp03
Nsr13 c13 bb3 vss vss nmos_rvt nfin=5 l=20n $ same as Nsr10
Cb13 c13 vss {52f*cfac} $ same as Cb03

* local wires
Cwsp0 sp0 vss {0.15f*cfac*wfac}
Cwpa0 pa0 vss {0.15f*cfac*wfac}
Cwna0 na0 vss {0.15f*cfac*wfac}
Cwsn0 sn0 vss {0.15f*cfac*wfac}
Cwc00 c00 vss {0.15f*cfac*wfac}
Cwc01 c01 vss {0.15f*cfac*wfac}
Cwc02 c02 vss {0.15f*cfac*wfac}
Cwc03 c03 vss {0.15f*cfac*wfac}
Cwsp1 sp1 vss {0.15f*cfac*wfac}
Cwpa1 pa1 vss {0.15f*cfac*wfac}
Cwna1 na1 vss {0.15f*cfac*wfac}
Cwsn1 sn1 vss {0.15f*cfac*wfac}
Cwc10 c10 vss {0.15f*cfac*wfac}
Cwc11 c11 vss {0.15f*cfac*wfac}
Cwc12 c12 vss {0.15f*cfac*wfac}
Cwc13 c13 vss {0.15f*cfac*wfac}
Cwmid mid vss {0.15f*cfac*wfac}
.ends dl_stage
