* Masked TSPC phase detector
.subckt pfd tap0 tap8 pd_en mode up upb dn dnb vdd vss

* invert mode
Nmodeinvn modeb mode vss vss nmos_lvt nfin=1 l=20n
Nmodeinvp modeb mode vdd vdd pmos_lvt nfin=1 l=20n

* buffer reference input
Nrefinvn refinb tap0 vss vss nmos_lvt nfin=2 l=20n
Nrefinvp refinb tap0 vdd vdd pmos_lvt nfin=3 l=20n

* latch reference mask
* The latch sets only while tap0 is low (refinb high), so a mask that opens while tap0 is high
* cannot make a false rising edge. Mode long arms it at once. Mode short arms it from dn, which
* stays high from the first tap8 edge until the reference side fires.
Nreflatchn1 refopenb refopen reflatchm vss nmos_lvt nfin=1 l=20n
Nreflatchn2 refopenb refinb reflatchk vss nmos_lvt nfin=1 l=20n
Nreflatchn3 reflatchk mode reflatchm vss nmos_lvt nfin=1 l=20n
Nreflatchn4 reflatchk dn reflatchm vss nmos_lvt nfin=1 l=20n
Nreflatchn5 reflatchm pd_en vss vss nmos_lvt nfin=1 l=20n
Nreflatchp1 refopenb pd_en vdd vdd pmos_lvt nfin=1 l=20n
Nreflatchp2 reflatchj refopen vdd vdd pmos_lvt nfin=1 l=20n
Nreflatchp3 refopenb refinb reflatchj vdd pmos_lvt nfin=1 l=20n
Nreflatchp4 reflatchh mode reflatchj vdd pmos_lvt nfin=1 l=20n
Nreflatchp5 refopenb dn reflatchh vdd pmos_lvt nfin=1 l=20n
Nrefopeninvn refopen refopenb vss vss nmos_lvt nfin=1 l=20n
Nrefopeninvp refopen refopenb vdd vdd pmos_lvt nfin=1 l=20n

* gate reference input
Nrefgatep1 refgatep refopenb vdd vdd pmos_lvt nfin=3 l=20n
Nrefgatep2 refclock refinb refgatep vdd pmos_lvt nfin=3 l=20n $ input next to the output, for the rising clock edge
Nrefgaten1 refclock refinb vss vss nmos_lvt nfin=2 l=20n
Nrefgaten2 refclock refopenb vss vss nmos_lvt nfin=2 l=20n

* clock reference flop
Nrefflopp1 refflopa refreset vdd vdd pmos_lvt nfin=2 l=20n
Nrefflopp2 refx refclock refflopa vdd pmos_lvt nfin=2 l=20n
Nrefflopn1 refx refreset vss vss nmos_lvt nfin=2 l=20n
Nrefflopp3 refqb refx vdd vdd pmos_lvt nfin=2 l=20n
Nrefflopn2 refqb refx refflopb vss nmos_lvt nfin=2 l=20n
Nrefflopn3 refflopb refclock vss vss nmos_lvt nfin=2 l=20n
Nrefkeepp refqb up vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper on the dynamic node
Nrefkeepn refqb up vss vss nmos_rvt nfin=1 l=40n

* drive up outputs
Nupinvn up refqb vss vss nmos_lvt nfin=4 l=20n
Nupinvp up refqb vdd vdd pmos_lvt nfin=4 l=20n
Nupbinvn upb up vss vss nmos_lvt nfin=4 l=20n
Nupbinvp upb up vdd vdd pmos_lvt nfin=4 l=20n

* reset reference flop
Nrefnandp1 refnand up vdd vdd pmos_lvt nfin=1 l=20n
Nrefnandp2 refnand dn vdd vdd pmos_lvt nfin=1 l=20n
Nrefnandn1 refnand up refnandm vss nmos_lvt nfin=2 l=20n
Nrefnandn2 refnandm dn vss vss nmos_lvt nfin=2 l=20n
Nrefdelay1n refdelay1 refnand vss vss nmos_lvt nfin=1 l=40n
Nrefdelay1p refdelay1 refnand vdd vdd pmos_lvt nfin=1 l=40n
Nrefdelay2n refdelay2 refdelay1 vss vss nmos_lvt nfin=1 l=40n
Nrefdelay2p refdelay2 refdelay1 vdd vdd pmos_lvt nfin=1 l=40n
Nrefresetp1 refreset refdelay2 vdd vdd pmos_lvt nfin=2 l=20n
Nrefresetp2 refreset pd_en vdd vdd pmos_lvt nfin=2 l=20n
Nrefresetn1 refreset refdelay2 refresetm vss nmos_lvt nfin=3 l=20n
Nrefresetn2 refresetm pd_en vss vss nmos_lvt nfin=3 l=20n

* buffer line input
Nlineinvn lineinb tap8 vss vss nmos_lvt nfin=2 l=20n
Nlineinvp lineinb tap8 vdd vdd pmos_lvt nfin=3 l=20n

* latch line mask
Nlinelatchn1 lineopenb lineopen linelatchm vss nmos_lvt nfin=1 l=20n
Nlinelatchn2 lineopenb lineinb linelatchk vss nmos_lvt nfin=1 l=20n
Nlinelatchn3 linelatchk modeb linelatchm vss nmos_lvt nfin=1 l=20n
Nlinelatchn4 linelatchk up linelatchm vss nmos_lvt nfin=1 l=20n
Nlinelatchn5 linelatchm pd_en vss vss nmos_lvt nfin=1 l=20n
Nlinelatchp1 lineopenb pd_en vdd vdd pmos_lvt nfin=1 l=20n
Nlinelatchp2 linelatchj lineopen vdd vdd pmos_lvt nfin=1 l=20n
Nlinelatchp3 lineopenb lineinb linelatchj vdd pmos_lvt nfin=1 l=20n
Nlinelatchp4 linelatchh modeb linelatchj vdd pmos_lvt nfin=1 l=20n
Nlinelatchp5 lineopenb up linelatchh vdd pmos_lvt nfin=1 l=20n
Nlineopeninvn lineopen lineopenb vss vss nmos_lvt nfin=1 l=20n
Nlineopeninvp lineopen lineopenb vdd vdd pmos_lvt nfin=1 l=20n

* gate line input
Nlinegatep1 linegatep lineopenb vdd vdd pmos_lvt nfin=3 l=20n
Nlinegatep2 lineclock lineinb linegatep vdd pmos_lvt nfin=3 l=20n
Nlinegaten1 lineclock lineinb vss vss nmos_lvt nfin=2 l=20n
Nlinegaten2 lineclock lineopenb vss vss nmos_lvt nfin=2 l=20n

* clock line flop
Nlineflopp1 lineflopa linereset vdd vdd pmos_lvt nfin=2 l=20n
Nlineflopp2 linex lineclock lineflopa vdd pmos_lvt nfin=2 l=20n
Nlineflopn1 linex linereset vss vss nmos_lvt nfin=2 l=20n
Nlineflopp3 lineqb linex vdd vdd pmos_lvt nfin=2 l=20n
Nlineflopn2 lineqb linex lineflopb vss nmos_lvt nfin=2 l=20n
Nlineflopn3 lineflopb lineclock vss vss nmos_lvt nfin=2 l=20n
Nlinekeepp lineqb dn vdd vdd pmos_rvt nfin=1 l=40n
Nlinekeepn lineqb dn vss vss nmos_rvt nfin=1 l=40n

* drive down outputs
Ndninvn dn lineqb vss vss nmos_lvt nfin=4 l=20n
Ndninvp dn lineqb vdd vdd pmos_lvt nfin=4 l=20n
Ndnbinvn dnb dn vss vss nmos_lvt nfin=4 l=20n
Ndnbinvp dnb dn vdd vdd pmos_lvt nfin=4 l=20n

* reset line flop
* The NAND inputs are swapped against the reference path, so up and dn see the same stack position.
Nlinenandp1 linenand dn vdd vdd pmos_lvt nfin=1 l=20n
Nlinenandp2 linenand up vdd vdd pmos_lvt nfin=1 l=20n
Nlinenandn1 linenand dn linenandm vss nmos_lvt nfin=2 l=20n
Nlinenandn2 linenandm up vss vss nmos_lvt nfin=2 l=20n
Nlinedelay1n linedelay1 linenand vss vss nmos_lvt nfin=1 l=40n
Nlinedelay1p linedelay1 linenand vdd vdd pmos_lvt nfin=1 l=40n
Nlinedelay2n linedelay2 linedelay1 vss vss nmos_lvt nfin=1 l=40n
Nlinedelay2p linedelay2 linedelay1 vdd vdd pmos_lvt nfin=1 l=40n
Nlineresetp1 linereset linedelay2 vdd vdd pmos_lvt nfin=2 l=20n
Nlineresetp2 linereset pd_en vdd vdd pmos_lvt nfin=2 l=20n
Nlineresetn1 linereset linedelay2 lineresetm vss nmos_lvt nfin=3 l=20n
Nlineresetn2 lineresetm pd_en vss vss nmos_lvt nfin=3 l=20n

* add wire loads
Cwmodeb modeb vss {0.15f*cfac}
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
