* Masked TSPC phase detector
.subckt pfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd vss
* Mode has no effect since the enable is retimed on tap 4. It stays a port so the top keeps its interface.

* invert enable
Nenableinvn enableb pd_en vss vss nmos_lvt nfin=1 l=20n $ 1 fin, drives the clear of one flop
Nenableinvp enableb pd_en vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, same as Nenableinvn

* buffer tap 4 input
* Tap 4 sees the same inverter, latch, gate and flop clock loads as tap 0 and tap 8, so no tap needs
* a second dummy for the retiming flop.
Nretimeinvn retimeinb tap4 vss vss nmos_lvt nfin=2 l=20n $ same as Nrefinvn, equal tap load
Nretimeinvp retimeinb tap4 vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefinvp, equal tap load

* load with latch gates
Nretimelatchn vss retimeinb vss vss nmos_lvt nfin=1 l=20n $ copies the latch gate load of Nreflatchn2
Nretimelatchp vss retimeinb vss vdd pmos_lvt nfin=1 l=20n $ copies the latch gate load of Nreflatchp3

* gate tap 4 input, always open
Nretimegatep1 retimegatep vss vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep1, held on
Nretimegatep2 retimeclock retimeinb retimegatep vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep2
Nretimegaten1 retimeclock retimeinb vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten1
Nretimegaten2 retimeclock vss vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten2, held off

* retime enable on tap 4
* A set flop like the phase flops, cleared by pd_en low with no clock. It sets on the first tap 4
* rising edge with pd_en high, so the detector starts half a line away from the edges it compares.
Nretimeflopp1 retimeflopa enableb vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp1
Nretimeflopp2 retimex retimeclock retimeflopa vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp2, equal clock load
Nretimeflopn1 retimex enableb vss vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn1, clears with no clock
Nretimeflopp3 retimeqb retimex vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp3
Nretimeflopn2 retimeqb retimex retimeflopb vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn2
Nretimeflopn3 retimeflopb retimeclock vss vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn3, equal clock load
Nretimekeepp retimeqb enable vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, same as Nrefkeepp
Nretimekeepn retimeqb enable vss vss nmos_rvt nfin=1 l=40n $ weak keeper, same as Nrefkeepn

* drive retimed enable
Nretimeoutn enable retimeqb vss vss nmos_lvt nfin=2 l=20n $ 2 fins, drives 16 fins of latch and reset gates
Nretimeoutp enable retimeqb vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins, fast rise sets the clock-to-output time

* buffer reference input
Nrefinvn refinb tap0 vss vss nmos_lvt nfin=2 l=20n $ 2 fins, drives latch and gate loads
Nrefinvp refinb tap0 vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins, balances the weaker pmos

* latch reference mask
* The retimed enable arms the latch, which then opens only while tap0 is low (refinb high). A mask
* that opened while tap0 is high would pass the rest of the high level as a false rising edge.
Nreflatchn1 refopenb refopen reflatchm vss nmos_lvt nfin=1 l=20n $ 1 fin, latch only holds state
Nreflatchn2 refopenb refinb reflatchm vss nmos_lvt nfin=1 l=20n $ 1 fin, same as Nreflatchn1
Nreflatchn3 reflatchm enable vss vss nmos_lvt nfin=1 l=20n $ 1 fin, enable foot, slow signal
Nreflatchp1 refopenb enable vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, enable pull-up, slow signal
Nreflatchp2 reflatchj refopen vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, latch only holds state
Nreflatchp3 refopenb refinb reflatchj vdd pmos_lvt nfin=1 l=20n $ 1 fin, same as Nreflatchp2
Nrefopeninvn refopen refopenb vss vss nmos_lvt nfin=1 l=20n $ 1 fin, latch feedback only
Nrefopeninvp refopen refopenb vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, latch feedback only

* gate reference input
Nrefgatep1 refgatep refopenb vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins, series pmos stack
Nrefgatep2 refclock refinb refgatep vdd pmos_lvt nfin=3 l=20n $ input next to the output, for the rising clock edge
Nrefgaten1 refclock refinb vss vss nmos_lvt nfin=2 l=20n $ 2 fins, parallel nmos pull-down
Nrefgaten2 refclock refopenb vss vss nmos_lvt nfin=2 l=20n $ 2 fins, same as Nrefgaten1

* clock reference flop
Nrefflopp1 refflopa refreset vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins, flop stage drive
Nrefflopp2 refx refclock refflopa vdd pmos_lvt nfin=2 l=20n $ 2 fins, same as Nrefflopp1
Nrefflopn1 refx refreset vss vss nmos_lvt nfin=2 l=20n $ 2 fins, flop stage drive
Nrefflopp3 refqb refx vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins, flop stage drive
Nrefflopn2 refqb refx refflopb vss nmos_lvt nfin=2 l=20n $ 2 fins, same as Nrefflopn3
Nrefflopn3 refflopb refclock vss vss nmos_lvt nfin=2 l=20n $ 2 fins, clocked foot of the stack
Nrefkeepp refqb up vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper on the dynamic node
Nrefkeepn refqb up vss vss nmos_rvt nfin=1 l=40n $ weak keeper, same as Nrefkeepp

* drive up outputs
Nupinvn up refqb vss vss nmos_lvt nfin=4 l=20n $ 4 fins, drives the up output load
Nupinvp up refqb vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins, same as Nupinvn
Nupbinvn upb up vss vss nmos_lvt nfin=4 l=20n $ 4 fins, drives the upb output load
Nupbinvp upb up vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins, same as Nupbinvn

* reset reference flop
Nrefnandp1 refnand up vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, parallel pull-up
Nrefnandp2 refnand dn vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin, same as Nrefnandp1
Nrefnandn1 refnand up refnandm vss nmos_lvt nfin=2 l=20n $ 2 fins, series stack of two
Nrefnandn2 refnandm dn vss vss nmos_lvt nfin=2 l=20n $ 2 fins, same as Nrefnandn1
Nrefdelay1n refdelay1 refnand vss vss nmos_lvt nfin=1 l=40n $ long length sets the reset delay
Nrefdelay1p refdelay1 refnand vdd vdd pmos_lvt nfin=1 l=40n $ long length sets the reset delay
Nrefdelay2n refdelay2 refdelay1 vss vss nmos_lvt nfin=1 l=40n $ same as Nrefdelay1n, reset delay
Nrefdelay2p refdelay2 refdelay1 vdd vdd pmos_lvt nfin=1 l=40n $ same as Nrefdelay1p, reset delay
Nrefresetp1 refreset refdelay2 vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins, parallel pull-up
Nrefresetp2 refreset enable vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins, same as Nrefresetp1
Nrefresetn1 refreset refdelay2 refresetm vss nmos_lvt nfin=3 l=20n $ 3 fins, series stack drives flop reset
Nrefresetn2 refresetm enable vss vss nmos_lvt nfin=3 l=20n $ 3 fins, same as Nrefresetn1

* buffer line input
Nlineinvn lineinb tap8 vss vss nmos_lvt nfin=2 l=20n $ same as Nrefinvn, matched path
Nlineinvp lineinb tap8 vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefinvp, matched path

* latch line mask
Nlinelatchn1 lineopenb lineopen linelatchm vss nmos_lvt nfin=1 l=20n $ same as Nreflatchn1, matched path
Nlinelatchn2 lineopenb lineinb linelatchm vss nmos_lvt nfin=1 l=20n $ same as Nreflatchn2, matched path
Nlinelatchn3 linelatchm enable vss vss nmos_lvt nfin=1 l=20n $ same as Nreflatchn3, matched path
Nlinelatchp1 lineopenb enable vdd vdd pmos_lvt nfin=1 l=20n $ same as Nreflatchp1, matched path
Nlinelatchp2 linelatchj lineopen vdd vdd pmos_lvt nfin=1 l=20n $ same as Nreflatchp2, matched path
Nlinelatchp3 lineopenb lineinb linelatchj vdd pmos_lvt nfin=1 l=20n $ same as Nreflatchp3, matched path
Nlineopeninvn lineopen lineopenb vss vss nmos_lvt nfin=1 l=20n $ same as Nrefopeninvn, matched path
Nlineopeninvp lineopen lineopenb vdd vdd pmos_lvt nfin=1 l=20n $ same as Nrefopeninvp, matched path

* gate line input
Nlinegatep1 linegatep lineopenb vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep1, matched path
Nlinegatep2 lineclock lineinb linegatep vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep2, matched path
Nlinegaten1 lineclock lineinb vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten1, matched path
Nlinegaten2 lineclock lineopenb vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten2, matched path

* clock line flop
Nlineflopp1 lineflopa linereset vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp1, matched path
Nlineflopp2 linex lineclock lineflopa vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp2, matched path
Nlineflopn1 linex linereset vss vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn1, matched path
Nlineflopp3 lineqb linex vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp3, matched path
Nlineflopn2 lineqb linex lineflopb vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn2, matched path
Nlineflopn3 lineflopb lineclock vss vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn3, matched path
Nlinekeepp lineqb dn vdd vdd pmos_rvt nfin=1 l=40n $ same as Nrefkeepp, matched path
Nlinekeepn lineqb dn vss vss nmos_rvt nfin=1 l=40n $ same as Nrefkeepn, matched path

* drive down outputs
Ndninvn dn lineqb vss vss nmos_lvt nfin=4 l=20n $ same as Nupinvn, matched output
Ndninvp dn lineqb vdd vdd pmos_lvt nfin=4 l=20n $ same as Nupinvp, matched output
Ndnbinvn dnb dn vss vss nmos_lvt nfin=4 l=20n $ same as Nupbinvn, matched output
Ndnbinvp dnb dn vdd vdd pmos_lvt nfin=4 l=20n $ same as Nupbinvp, matched output

* reset line flop
* The NAND inputs are swapped against the reference path, so up and dn see the same stack position.
Nlinenandp1 linenand dn vdd vdd pmos_lvt nfin=1 l=20n $ same as Nrefnandp1, matched path
Nlinenandp2 linenand up vdd vdd pmos_lvt nfin=1 l=20n $ same as Nrefnandp2, matched path
Nlinenandn1 linenand dn linenandm vss nmos_lvt nfin=2 l=20n $ same as Nrefnandn1, matched path
Nlinenandn2 linenandm up vss vss nmos_lvt nfin=2 l=20n $ same as Nrefnandn2, matched path
Nlinedelay1n linedelay1 linenand vss vss nmos_lvt nfin=1 l=40n $ same as Nrefdelay1n, matched path
Nlinedelay1p linedelay1 linenand vdd vdd pmos_lvt nfin=1 l=40n $ same as Nrefdelay1p, matched path
Nlinedelay2n linedelay2 linedelay1 vss vss nmos_lvt nfin=1 l=40n $ same as Nrefdelay2n, matched path
Nlinedelay2p linedelay2 linedelay1 vdd vdd pmos_lvt nfin=1 l=40n $ same as Nrefdelay2p, matched path
Nlineresetp1 linereset linedelay2 vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefresetp1, matched path
Nlineresetp2 linereset enable vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefresetp2, matched path
Nlineresetn1 linereset linedelay2 lineresetm vss nmos_lvt nfin=3 l=20n $ same as Nrefresetn1, matched path
Nlineresetn2 lineresetm enable vss vss nmos_lvt nfin=3 l=20n $ same as Nrefresetn2, matched path

* add wire loads
Cwenableb enableb vss {0.15f*cfac}
Cwretimeinb retimeinb vss {0.15f*cfac}
Cwretimeclock retimeclock vss {0.15f*cfac}
Cwretimex retimex vss {0.15f*cfac}
Cwretimeqb retimeqb vss {0.15f*cfac}
Cwenable enable vss {0.15f*cfac}
Cwrefinb refinb vss {0.15f*cfac}
Cwrefopenb refopenb vss {0.15f*cfac}
Cwrefopen refopen vss {0.15f*cfac}
Cwrefclock refclock vss {0.15f*cfac}
Cwrefx refx vss {0.15f*cfac}
Cwrefqb refqb vss {0.15f*cfac}
Cwrefnand refnand vss {0.15f*cfac}
Cwrefdelay1 refdelay1 vss {0.15f*cfac}
Cwrefdelay2 refdelay2 vss {0.15f*cfac}
Cwrefreset refreset vss {0.15f*cfac}
Cwlineinb lineinb vss {0.15f*cfac}
Cwlineopenb lineopenb vss {0.15f*cfac}
Cwlineopen lineopen vss {0.15f*cfac}
Cwlineclock lineclock vss {0.15f*cfac}
Cwlinex linex vss {0.15f*cfac}
Cwlineqb lineqb vss {0.15f*cfac}
Cwlinenand linenand vss {0.15f*cfac}
Cwlinedelay1 linedelay1 vss {0.15f*cfac}
Cwlinedelay2 linedelay2 vss {0.15f*cfac}
Cwlinereset linereset vss {0.15f*cfac}
.ends pfd
