* Combiner pulse merge
* Symmetric NOR2, NAND2, NOR2 tree and an output inverter. Each two-input gate splits its series
* devices into two legs with the input order swapped, so both inputs see the same devices.
.subckt comb_merge p0 p1 p2 p3 p4 p5 p6 p7 merged vdd vss
* First level NOR p0 p1
Nn10 pair0 p0 vss vss nmos_rvt nfin=3 l=20n $ pulls pair0 down on the pulse edge
Nn11 pair0 p1 vss vss nmos_rvt nfin=3 l=20n $ pulls pair0 down on the pulse edge
Np10 leg1a p0 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair0 between pulses
Np11 pair0 p1 leg1a vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair0 between pulses
Np12 leg1b p1 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np13 pair0 p0 leg1b vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p2 p3
Nn20 pair1 p2 vss vss nmos_rvt nfin=3 l=20n $ pulls pair1 down on the pulse edge
Nn21 pair1 p3 vss vss nmos_rvt nfin=3 l=20n $ pulls pair1 down on the pulse edge
Np20 leg2a p2 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair1 between pulses
Np21 pair1 p3 leg2a vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair1 between pulses
Np22 leg2b p3 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np23 pair1 p2 leg2b vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p4 p5
Nn30 pair2 p4 vss vss nmos_rvt nfin=3 l=20n $ pulls pair2 down on the pulse edge
Nn31 pair2 p5 vss vss nmos_rvt nfin=3 l=20n $ pulls pair2 down on the pulse edge
Np30 leg3a p4 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair2 between pulses
Np31 pair2 p5 leg3a vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair2 between pulses
Np32 leg3b p5 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np33 pair2 p4 leg3b vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p6 p7
Nn40 pair3 p6 vss vss nmos_rvt nfin=3 l=20n $ pulls pair3 down on the pulse edge
Nn41 pair3 p7 vss vss nmos_rvt nfin=3 l=20n $ pulls pair3 down on the pulse edge
Np40 leg4a p6 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair3 between pulses
Np41 pair3 p7 leg4a vdd pmos_rvt nfin=2 l=20n $ leg one, restores pair3 between pulses
Np42 leg4b p7 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np43 pair3 p6 leg4b vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Second level NAND pair0 pair1
Np50 quad0 pair0 vdd vdd pmos_rvt nfin=4 l=20n $ raises quad0 on the pulse edge
Np51 quad0 pair1 vdd vdd pmos_rvt nfin=4 l=20n $ raises quad0 on the pulse edge
Nn50 leg5a pair0 vss vss nmos_rvt nfin=2 l=20n $ leg one, restores quad0 between pulses
Nn51 quad0 pair1 leg5a vss nmos_rvt nfin=2 l=20n $ leg one, restores quad0 between pulses
Nn52 leg5b pair1 vss vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
Nn53 quad0 pair0 leg5b vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Second level NAND pair2 pair3
Np60 quad1 pair2 vdd vdd pmos_rvt nfin=4 l=20n $ raises quad1 on the pulse edge
Np61 quad1 pair3 vdd vdd pmos_rvt nfin=4 l=20n $ raises quad1 on the pulse edge
Nn60 leg6a pair2 vss vss nmos_rvt nfin=2 l=20n $ leg one, restores quad1 between pulses
Nn61 quad1 pair3 leg6a vss nmos_rvt nfin=2 l=20n $ leg one, restores quad1 between pulses
Nn62 leg6b pair3 vss vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
Nn63 quad1 pair2 leg6b vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Third level NOR quad0 quad1
Nn70 mergedb quad0 vss vss nmos_rvt nfin=4 l=20n $ pulls mergedb down on the pulse edge
Nn71 mergedb quad1 vss vss nmos_rvt nfin=4 l=20n $ pulls mergedb down on the pulse edge
Np70 leg7a quad0 vdd vdd pmos_rvt nfin=3 l=20n $ leg one, restores mergedb between pulses
Np71 mergedb quad1 leg7a vdd pmos_rvt nfin=3 l=20n $ leg one, restores mergedb between pulses
Np72 leg7b quad1 vdd vdd pmos_rvt nfin=3 l=20n $ leg two, input order swapped
Np73 mergedb quad0 leg7b vdd pmos_rvt nfin=3 l=20n $ leg two, input order swapped
* Output inverter
Np80 merged mergedb vdd vdd pmos_rvt nfin=8 l=20n $ drives the divider clock and the 1 fF wire
Nn80 merged mergedb vss vss nmos_rvt nfin=5 l=20n $ ends the merged pulse
* Local wires
Cpair0 pair0 vss {0.15f*cfac*wfac}
Cpair1 pair1 vss {0.15f*cfac*wfac}
Cpair2 pair2 vss {0.15f*cfac*wfac}
Cpair3 pair3 vss {0.15f*cfac*wfac}
Cquad0 quad0 vss {0.15f*cfac*wfac}
Cquad1 quad1 vss {0.15f*cfac*wfac}
Cmergedb mergedb vss {0.15f*cfac*wfac}
.ends comb_merge
