* Combiner pulse merge
* Symmetric NOR2, NAND2, NOR2 tree and an output inverter. Each two-input gate splits its series
* devices into two legs with the input order swapped, so both inputs see the same devices.
.subckt comb_merge p0 p1 p2 p3 p4 p5 p6 p7 merged vdd vss
* First level NOR p0 p1
Nn10 a0 p0 vss vss nmos_rvt nfin=3 l=20n $ pulls a0 down on the pulse edge
Nn11 a0 p1 vss vss nmos_rvt nfin=3 l=20n $ pulls a0 down on the pulse edge
Np10 s10 p0 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores a0 between pulses
Np11 a0 p1 s10 vdd pmos_rvt nfin=2 l=20n $ leg one, restores a0 between pulses
Np12 s11 p1 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np13 a0 p0 s11 vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p2 p3
Nn20 a1 p2 vss vss nmos_rvt nfin=3 l=20n $ pulls a1 down on the pulse edge
Nn21 a1 p3 vss vss nmos_rvt nfin=3 l=20n $ pulls a1 down on the pulse edge
Np20 s20 p2 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores a1 between pulses
Np21 a1 p3 s20 vdd pmos_rvt nfin=2 l=20n $ leg one, restores a1 between pulses
Np22 s21 p3 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np23 a1 p2 s21 vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p4 p5
Nn30 a2 p4 vss vss nmos_rvt nfin=3 l=20n $ pulls a2 down on the pulse edge
Nn31 a2 p5 vss vss nmos_rvt nfin=3 l=20n $ pulls a2 down on the pulse edge
Np30 s30 p4 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores a2 between pulses
Np31 a2 p5 s30 vdd pmos_rvt nfin=2 l=20n $ leg one, restores a2 between pulses
Np32 s31 p5 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np33 a2 p4 s31 vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* First level NOR p6 p7
Nn40 a3 p6 vss vss nmos_rvt nfin=3 l=20n $ pulls a3 down on the pulse edge
Nn41 a3 p7 vss vss nmos_rvt nfin=3 l=20n $ pulls a3 down on the pulse edge
Np40 s40 p6 vdd vdd pmos_rvt nfin=2 l=20n $ leg one, restores a3 between pulses
Np41 a3 p7 s40 vdd pmos_rvt nfin=2 l=20n $ leg one, restores a3 between pulses
Np42 s41 p7 vdd vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
Np43 a3 p6 s41 vdd pmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Second level NAND a0 a1
Np50 b0 a0 vdd vdd pmos_rvt nfin=4 l=20n $ raises b0 on the pulse edge
Np51 b0 a1 vdd vdd pmos_rvt nfin=4 l=20n $ raises b0 on the pulse edge
Nn50 t50 a0 vss vss nmos_rvt nfin=2 l=20n $ leg one, restores b0 between pulses
Nn51 b0 a1 t50 vss nmos_rvt nfin=2 l=20n $ leg one, restores b0 between pulses
Nn52 t51 a1 vss vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
Nn53 b0 a0 t51 vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Second level NAND a2 a3
Np60 b1 a2 vdd vdd pmos_rvt nfin=4 l=20n $ raises b1 on the pulse edge
Np61 b1 a3 vdd vdd pmos_rvt nfin=4 l=20n $ raises b1 on the pulse edge
Nn60 t60 a2 vss vss nmos_rvt nfin=2 l=20n $ leg one, restores b1 between pulses
Nn61 b1 a3 t60 vss nmos_rvt nfin=2 l=20n $ leg one, restores b1 between pulses
Nn62 t61 a3 vss vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
Nn63 b1 a2 t61 vss nmos_rvt nfin=2 l=20n $ leg two, input order swapped
* Third level NOR b0 b1
Nn70 c b0 vss vss nmos_rvt nfin=4 l=20n $ pulls c down on the pulse edge
Nn71 c b1 vss vss nmos_rvt nfin=4 l=20n $ pulls c down on the pulse edge
Np70 s70 b0 vdd vdd pmos_rvt nfin=3 l=20n $ leg one, restores c between pulses
Np71 c b1 s70 vdd pmos_rvt nfin=3 l=20n $ leg one, restores c between pulses
Np72 s71 b1 vdd vdd pmos_rvt nfin=3 l=20n $ leg two, input order swapped
Np73 c b0 s71 vdd pmos_rvt nfin=3 l=20n $ leg two, input order swapped
* Output inverter
Np80 merged c vdd vdd pmos_rvt nfin=8 l=20n $ drives the divider clock and the 1 fF wire
Nn80 merged c vss vss nmos_rvt nfin=5 l=20n $ ends the merged pulse
* Local wires
Ca0 a0 vss {0.15f*cfac*wfac}
Ca1 a1 vss {0.15f*cfac*wfac}
Ca2 a2 vss {0.15f*cfac*wfac}
Ca3 a3 vss {0.15f*cfac*wfac}
Cb0 b0 vss {0.15f*cfac*wfac}
Cb1 b1 vss {0.15f*cfac*wfac}
Cc c vss {0.15f*cfac*wfac}
.ends comb_merge
