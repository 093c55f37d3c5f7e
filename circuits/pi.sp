* Phase interpolator
* Taps 0 to 7 of the line in, clk_retime out at the reference rate. The code is 16 sel + weight, and each
* step moves the edge about T/128 later. Mux A takes tap sel and mux B tap sel+1 (mod 8), and the blend
* puts weight/16 on B. Both trees take their leaves from one input inverter a tap, so every tap carries the
* same load whether it is selected or not.
.subckt pi tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 weight0 weight1 weight2 weight3 clk_retime
+ vdd vss

* code complements
Nselb0p selb0 sel0 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives only gates of its tree level
Nselb0n selb0 sel0 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nselb1p selb1 sel1 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives only gates of its tree level
Nselb1n selb1 sel1 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nselb2p selb2 sel2 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives only gates of its tree level
Nselb2n selb2 sel2 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nweightb0p weightb0 weight0 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives the enables of bit 0
Nweightb0n weightb0 weight0 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nweightb1p weightb1 weight1 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives the enables of bit 1
Nweightb1n weightb1 weight1 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nweightb2p weightb2 weight2 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives the enables of bit 2
Nweightb2n weightb2 weight2 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter
Nweightb3p weightb3 weight3 vdd vdd pmos_rvt nfin=1 l=20n $ static, drives the enables of bit 3
Nweightb3n weightb3 weight3 vss vss nmos_rvt nfin=1 l=20n $ static, other half of the inverter

* tap inputs
Nin0p tapb0 tap0 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin0n tapb0 tap0 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin1p tapb1 tap1 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin1n tapb1 tap1 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin2p tapb2 tap2 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin2n tapb2 tap2 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin3p tapb3 tap3 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin3n tapb3 tap3 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin4p tapb4 tap4 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin4n tapb4 tap4 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin5p tapb5 tap5 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin5n tapb5 tap5 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin6p tapb6 tap6 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin6n tapb6 tap6 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin7p tapb7 tap7 vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the tap
Nin7n tapb7 tap7 vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the tap

* mux A, leaf i is tap i
Na10en a10 selb0 tapb0 vss nmos_rvt nfin=1 l=20n $ one fin, the tree drives only the buffer gate
Na10ep a10 sel0 tapb0 vdd pmos_rvt nfin=1 l=20n $ one fin, the tree drives only the buffer gate
Na10on a10 sel0 tapb1 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na10op a10 selb0 tapb1 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na11en a11 selb0 tapb2 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na11ep a11 sel0 tapb2 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na11on a11 sel0 tapb3 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na11op a11 selb0 tapb3 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na12en a12 selb0 tapb4 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na12ep a12 sel0 tapb4 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na12on a12 sel0 tapb5 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na12op a12 selb0 tapb5 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na13en a13 selb0 tapb6 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na13ep a13 sel0 tapb6 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na13on a13 sel0 tapb7 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na13op a13 selb0 tapb7 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na20en a20 selb1 a10 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na20ep a20 sel1 a10 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na20on a20 sel1 a11 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na20op a20 selb1 a11 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na21en a21 selb1 a12 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na21ep a21 sel1 a12 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na21on a21 sel1 a13 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na21op a21 selb1 a13 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na3en treea selb2 a20 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na3ep treea sel2 a20 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Na3on treea sel2 a21 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Na3op treea selb2 a21 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep

* mux B, leaf i is tap i+1 (mod 8)
Nb10en b10 selb0 tapb1 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb10ep b10 sel0 tapb1 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb10on b10 sel0 tapb2 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb10op b10 selb0 tapb2 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb11en b11 selb0 tapb3 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb11ep b11 sel0 tapb3 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb11on b11 sel0 tapb4 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb11op b11 selb0 tapb4 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb12en b12 selb0 tapb5 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb12ep b12 sel0 tapb5 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb12on b12 sel0 tapb6 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb12op b12 selb0 tapb6 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb13en b13 selb0 tapb7 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb13ep b13 sel0 tapb7 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb13on b13 sel0 tapb0 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb13op b13 selb0 tapb0 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb20en b20 selb1 b10 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb20ep b20 sel1 b10 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb20on b20 sel1 b11 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb20op b20 selb1 b11 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb21en b21 selb1 b12 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb21ep b21 sel1 b12 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb21on b21 sel1 b13 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb21op b21 selb1 b13 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb3en treeb selb2 b20 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb3ep treeb sel2 b20 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep
Nb3on treeb sel2 b21 vss nmos_rvt nfin=1 l=20n $ same as Na10en
Nb3op treeb selb2 b21 vdd pmos_rvt nfin=1 l=20n $ same as Na10ep

* edge shaping
* The blend is linear only while its input edges are slower than the tap spacing, 125 to 167 ps. A buffer
* into an RC sets the edge, which spreads less over the corners than a starved device's would.
Nbufap drivea treea vdd vdd pmos_rvt nfin=2 l=20n $ strong enough that the resistor sets the edge
Nbufan drivea treea vss vss nmos_rvt nfin=2 l=20n $ strong enough that the resistor sets the edge
Rshapea drivea muxa {20k*rfac} $ with Cshapea, about 200 ps from 20 to 80 % at tt
Cshapea muxa vss {4f*cfac} $ with the slice gates, the time constant of the blend input
Nbufbp driveb treeb vdd vdd pmos_rvt nfin=2 l=20n $ same as Nbufap
Nbufbn driveb treeb vss vss nmos_rvt nfin=2 l=20n $ same as Nbufan
Rshapeb driveb muxb {20k*rfac} $ same as Rshapea
Cshapeb muxb vss {4f*cfac} $ same as Cshapea

* blend slices
* The enables sit at the rails, so an enabled slice holds its inner node at the rail. Bit k has an A and
* a B slice of 2^k fins, and one of them is on. The constant A slice makes the weights add to 16.
Nconstpe constp vss vdd vdd pmos_rvt nfin=1 l=20n $ one unit, always on, so code (k, 15) steps to (k+1, 0) by one unit
Nconstpi blend muxa constp vdd pmos_rvt nfin=1 l=20n $ one unit, always on, so code (k, 15) steps to (k+1, 0) by one unit
Nconstni blend muxa constn vss nmos_rvt nfin=1 l=20n $ one unit, always on, so code (k, 15) steps to (k+1, 0) by one unit
Nconstne constn vdd vss vss nmos_rvt nfin=1 l=20n $ one unit, always on, so code (k, 15) steps to (k+1, 0) by one unit
Ndummype dummyp vdd vdd vdd pmos_rvt nfin=1 l=20n $ always off, gives muxb the load of the constant slice on muxa
Ndummypi blend muxb dummyp vdd pmos_rvt nfin=1 l=20n $ always off, gives muxb the load of the constant slice on muxa
Ndummyni blend muxb dummyn vss nmos_rvt nfin=1 l=20n $ always off, gives muxb the load of the constant slice on muxa
Ndummyne dummyn vss vss vss nmos_rvt nfin=1 l=20n $ always off, gives muxb the load of the constant slice on muxa
Nsa0pe sa0p weight0 vdd vdd pmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is low
Nsa0pi blend muxa sa0p vdd pmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is low
Nsa0ni blend muxa sa0n vss nmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is low
Nsa0ne sa0n weightb0 vss vss nmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is low
Nsb0pe sb0p weightb0 vdd vdd pmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is high
Nsb0pi blend muxb sb0p vdd pmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is high
Nsb0ni blend muxb sb0n vss nmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is high
Nsb0ne sb0n weight0 vss vss nmos_rvt nfin=1 l=20n $ 1 unit, on while weight0 is high
Nsa1pe sa1p weight1 vdd vdd pmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is low
Nsa1pi blend muxa sa1p vdd pmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is low
Nsa1ni blend muxa sa1n vss nmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is low
Nsa1ne sa1n weightb1 vss vss nmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is low
Nsb1pe sb1p weightb1 vdd vdd pmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is high
Nsb1pi blend muxb sb1p vdd pmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is high
Nsb1ni blend muxb sb1n vss nmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is high
Nsb1ne sb1n weight1 vss vss nmos_rvt nfin=2 l=20n $ 2 units, on while weight1 is high
Nsa2pe sa2p weight2 vdd vdd pmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is low
Nsa2pi blend muxa sa2p vdd pmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is low
Nsa2ni blend muxa sa2n vss nmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is low
Nsa2ne sa2n weightb2 vss vss nmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is low
Nsb2pe sb2p weightb2 vdd vdd pmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is high
Nsb2pi blend muxb sb2p vdd pmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is high
Nsb2ni blend muxb sb2n vss nmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is high
Nsb2ne sb2n weight2 vss vss nmos_rvt nfin=4 l=20n $ 4 units, on while weight2 is high
Nsa3pe sa3p weight3 vdd vdd pmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is low
Nsa3pi blend muxa sa3p vdd pmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is low
Nsa3ni blend muxa sa3n vss nmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is low
Nsa3ne sa3n weightb3 vss vss nmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is low
Nsb3pe sb3p weightb3 vdd vdd pmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is high
Nsb3pi blend muxb sb3p vdd pmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is high
Nsb3ni blend muxb sb3n vss nmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is high
Nsb3ne sb3n weight3 vss vss nmos_rvt nfin=8 l=20n $ 8 units, on while weight3 is high
Cblend blend vss {20f*cfac} $ keeps the blend node slower than the spacing of its two inputs

* output
Nout1p out1 blend vdd vdd pmos_rvt nfin=1 l=20n $ one fin, the least load on the slow blend node
Nout1n out1 blend vss vss nmos_rvt nfin=1 l=20n $ one fin, the least load on the slow blend node
Nout2p out2 out1 vdd vdd pmos_rvt nfin=1 l=20n $ restores the edge
Nout2n out2 out1 vss vss nmos_rvt nfin=1 l=20n $ restores the edge
Nout3p clk_retime out2 vdd vdd pmos_rvt nfin=2 l=20n $ about 45 ps edges at tt into 1 fF of wire and the 4 fF load
Nout3n clk_retime out2 vss vss nmos_rvt nfin=2 l=20n $ about 45 ps edges at tt into 1 fF of wire and the 4 fF load

* local wires
Cwselb0 selb0 vss {0.15f*cfac}
Cwselb1 selb1 vss {0.15f*cfac}
Cwselb2 selb2 vss {0.15f*cfac}
Cwweightb0 weightb0 vss {0.15f*cfac}
Cwweightb1 weightb1 vss {0.15f*cfac}
Cwweightb2 weightb2 vss {0.15f*cfac}
Cwweightb3 weightb3 vss {0.15f*cfac}
Cwtapb0 tapb0 vss {0.15f*cfac}
Cwtapb1 tapb1 vss {0.15f*cfac}
Cwtapb2 tapb2 vss {0.15f*cfac}
Cwtapb3 tapb3 vss {0.15f*cfac}
Cwtapb4 tapb4 vss {0.15f*cfac}
Cwtapb5 tapb5 vss {0.15f*cfac}
Cwtapb6 tapb6 vss {0.15f*cfac}
Cwtapb7 tapb7 vss {0.15f*cfac}
Cwa10 a10 vss {0.15f*cfac}
Cwa11 a11 vss {0.15f*cfac}
Cwa12 a12 vss {0.15f*cfac}
Cwa13 a13 vss {0.15f*cfac}
Cwa20 a20 vss {0.15f*cfac}
Cwa21 a21 vss {0.15f*cfac}
Cwtreea treea vss {0.15f*cfac}
Cwdrivea drivea vss {0.15f*cfac}
Cwmuxa muxa vss {0.15f*cfac}
Cwb10 b10 vss {0.15f*cfac}
Cwb11 b11 vss {0.15f*cfac}
Cwb12 b12 vss {0.15f*cfac}
Cwb13 b13 vss {0.15f*cfac}
Cwb20 b20 vss {0.15f*cfac}
Cwb21 b21 vss {0.15f*cfac}
Cwtreeb treeb vss {0.15f*cfac}
Cwdriveb driveb vss {0.15f*cfac}
Cwmuxb muxb vss {0.15f*cfac}
Cwconstp constp vss {0.15f*cfac}
Cwconstn constn vss {0.15f*cfac}
Cwdummyp dummyp vss {0.15f*cfac}
Cwdummyn dummyn vss {0.15f*cfac}
Cwsa0p sa0p vss {0.15f*cfac}
Cwsa0n sa0n vss {0.15f*cfac}
Cwsb0p sb0p vss {0.15f*cfac}
Cwsb0n sb0n vss {0.15f*cfac}
Cwsa1p sa1p vss {0.15f*cfac}
Cwsa1n sa1n vss {0.15f*cfac}
Cwsb1p sb1p vss {0.15f*cfac}
Cwsb1n sb1n vss {0.15f*cfac}
Cwsa2p sa2p vss {0.15f*cfac}
Cwsa2n sa2n vss {0.15f*cfac}
Cwsb2p sb2p vss {0.15f*cfac}
Cwsb2n sb2n vss {0.15f*cfac}
Cwsa3p sa3p vss {0.15f*cfac}
Cwsa3n sa3n vss {0.15f*cfac}
Cwsb3p sb3p vss {0.15f*cfac}
Cwsb3n sb3n vss {0.15f*cfac}
Cwblend blend vss {0.15f*cfac}
Cwout1 out1 vss {0.15f*cfac}
Cwout2 out2 vss {0.15f*cfac}
Cwclk_retime clk_retime vss {1f*cfac}
.ends pi
