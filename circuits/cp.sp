* Charge pump with replica amplifier
.subckt cp up upb dn dnb vctrl preset_mid preset_fast vdd vss

* pump current reference
* Icp is about 20 uA, set by this resistor against the diode's 0.36 V; the loop gain G scales with it.
Rref vdd vbn {17k*rfac}
Nref vbn vbn nref vss nmos_lvt nfin=8 l=40n $ same device as the down source
Nrefsw nref vdd vss vss nmos_rvt nfin=8 l=20n $ copy of the down switch, held on
Cvbn vbn vss {50f*cfac} $ holds vbn through switch edges

* down branch
Ndnsrc vctrl vbn dnsrc vss nmos_lvt nfin=8 l=40n $ 20 uA with 0.15 V headroom
Ndnsw dnsrc dn vss vss nmos_rvt nfin=8 l=20n $ low on resistance at vctrl 0.2 V

* up branch
Nupsw upsrc upb vdd vdd pmos_rvt nfin=8 l=20n $ low on resistance at vctrl vdd-0.2 V
Nupsrc vctrl vbp upsrc vdd pmos_lvt nfin=8 l=40n $ wide, so vbp sits near mid supply where the amplifier has gain

* switch load balance
* The PFD drives up and dnb too, so each of its four outputs sees one switch gate.
Nupdummy vss up vss vss nmos_rvt nfin=8 l=20n $ matches the down switch gate
Ndnbdummy vdd dnb vdd vdd pmos_rvt nfin=8 l=20n $ matches the up switch gate

* replica branch
Nrepupsw repup vss vdd vdd pmos_rvt nfin=8 l=20n $ up switch held on
Nrepupsrc rep vbp repup vdd pmos_lvt nfin=8 l=40n
Nrepdnsrc rep vbn repdn vss nmos_lvt nfin=8 l=40n
Nrepdnsw repdn vdd vss vss nmos_rvt nfin=8 l=20n $ down switch held on

* replica amplifier, n input half
* Two 5-transistor halves in parallel cover the whole control window. Each half is cut off near
* one end of the window and then adds no current to vbp.
Nntail ntail vbn vss vss nmos_lvt nfin=2 l=40n $ about 5 uA
Nnin1 nmirror rep ntail vss nmos_slvt nfin=2 l=40n
Nnin2 vbp vctrl ntail vss nmos_slvt nfin=2 l=40n
Nnload1 nmirror nmirror vdd vdd pmos_slvt nfin=2 l=40n
Nnload2 vbp nmirror vdd vdd pmos_slvt nfin=2 l=40n

* replica amplifier, p input half
Nptailbias vbt vbn vss vss nmos_lvt nfin=2 l=40n $ about 5 uA
Nptaildiode vbt vbt vdd vdd pmos_lvt nfin=1 l=40n
Nptail ptail vbt vdd vdd pmos_lvt nfin=1 l=40n
Npin1 pmirror rep ptail vdd pmos_slvt nfin=2 l=40n
Npin2 vbp vctrl ptail vdd pmos_slvt nfin=2 l=40n
Npload1 pmirror pmirror vss vss nmos_slvt nfin=2 l=40n
Npload2 vbp pmirror vss vss nmos_slvt nfin=2 l=40n

* amplifier compensation
Cvbp vbp vdd {100f*cfac} $ dominant pole of the replica loop

* loop capacitor
* Cloop is about 200 fF for G = Kdl*Icp/C inside 0.04 to 0.25; tune it with Rref at loop integration.
Cloop vctrl vss {200f*cfac}

* mid preset
Rmidtop vdd midlevel {12k*rfac}
Rmidbottom midlevel vss {12k*rfac}
Nmidinvn midb preset_mid vss vss nmos_lvt nfin=1 l=20n
Nmidinvp midb preset_mid vdd vdd pmos_lvt nfin=1 l=20n
Nmidswn vctrl preset_mid midlevel vss nmos_lvt nfin=4 l=20n
Nmidswp vctrl midb midlevel vdd pmos_lvt nfin=4 l=20n

* fast preset
Rfasttop vdd fastlevel {7.5k*rfac} $ 0.7 vdd stays inside the window at the lowest supply
Rfastbottom fastlevel vss {17.5k*rfac}
Nfastinvn fastb preset_fast vss vss nmos_lvt nfin=1 l=20n
Nfastinvp fastb preset_fast vdd vdd pmos_lvt nfin=1 l=20n
Nfastswn vctrl preset_fast fastlevel vss nmos_lvt nfin=4 l=20n
Nfastswp vctrl fastb fastlevel vdd pmos_lvt nfin=4 l=20n

* wire loads
Cwvbn vbn vss {0.15f*cfac}
Cwvbp vbp vss {0.15f*cfac}
Cwnref nref vss {0.15f*cfac}
Cwdnsrc dnsrc vss {0.15f*cfac}
Cwupsrc upsrc vss {0.15f*cfac}
Cwrep rep vss {0.15f*cfac}
Cwrepup repup vss {0.15f*cfac}
Cwrepdn repdn vss {0.15f*cfac}
Cwntail ntail vss {0.15f*cfac}
Cwnmirror nmirror vss {0.15f*cfac}
Cwvbt vbt vss {0.15f*cfac}
Cwptail ptail vss {0.15f*cfac}
Cwpmirror pmirror vss {0.15f*cfac}
Cwmidlevel midlevel vss {0.15f*cfac}
Cwmidb midb vss {0.15f*cfac}
Cwfastlevel fastlevel vss {0.15f*cfac}
Cwfastb fastb vss {0.15f*cfac}
.ends cp
