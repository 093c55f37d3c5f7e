* Charge pump with replica amplifier
.subckt cp up upb dn dnb vctrl preset_mid preset_fast vdd vss

* set pump current
* Icp is about 20 uA, set by this resistor against the diode's 0.36 V. The loop gain G scales with it.
Rref vdd vbn {17k*rfac} $ sets Icp near 20 uA against the 0.36 V diode
Nref vbn vbn nref vss nmos_lvt nfin=8 l=40n $ same device as the down source
Nrefsw nref vdd vss vss nmos_rvt nfin=4 l=20n $ copy of the down switch, held on
Cvbn vbn vss {50f*cfac} $ holds vbn through switch edges

* sink down current
* The up switch node swings further than the down switch node, so it dumps more charge into vctrl
* after each pulse. Cdntrim balances the two dumps. Its value comes from the PFD block bench at zero
* phase, and it must be rechecked when a switch or source changes size.
Ndnsrc vctrl vbn dnsrc vss nmos_lvt nfin=8 l=40n $ 20 uA with 0.15 V headroom
Ndnsw dnsrc dn vss vss nmos_rvt nfin=4 l=20n $ low on resistance at vctrl 0.2 V
Cdntrim dnsrc vss {0.95f*cfac} $ 0.1 fF moves the null by about 0.6 ps

* source up current
Nupsw upsrc upb vdd vdd pmos_rvt nfin=8 l=20n $ low on resistance at vctrl vdd-0.2 V
Nupsrc vctrl vbp upsrc vdd pmos_lvt nfin=12 l=40n $ wide, so vbp sits near mid supply where the amplifier has gain

* balance switch loads
* The PFD drives up and dnb too, so each of its four outputs sees one switch gate.
Nupdummy vss up vss vss nmos_rvt nfin=4 l=20n $ matches the down switch gate
Ndnbdummy vdd dnb vdd vdd pmos_rvt nfin=8 l=20n $ matches the up switch gate

* copy pump branches
Nrepupsw repup vss vdd vdd pmos_rvt nfin=8 l=20n $ up switch held on
Nrepupsrc rep vbp repup vdd pmos_lvt nfin=12 l=40n $ same as Nupsrc, copies the up source
Nrepdnsrc rep vbn repdn vss nmos_lvt nfin=8 l=40n $ same as Ndnsrc, copies the down source
Nrepdnsw repdn vdd vss vss nmos_rvt nfin=4 l=20n $ down switch held on

* amplify replica error, n half
* Two 5-transistor halves in parallel cover the whole control window. Each half is cut off near
* one end of the window and then adds no current to vbp.
Nntail ntail vbn vss vss nmos_lvt nfin=2 l=40n $ about 5 uA
Nnin1 nmirror rep ntail vss nmos_slvt nfin=2 l=40n $ 2 fins, matched to Nnin2
Nnin2 vbp vctrl ntail vss nmos_slvt nfin=2 l=40n $ same as Nnin1
Nnload1 nmirror nmirror vdd vdd pmos_slvt nfin=2 l=40n $ 2 fins, mirror diode of the n half
Nnload2 vbp nmirror vdd vdd pmos_slvt nfin=2 l=40n $ same as Nnload1

* amplify replica error, p half
Nptailbias vbt vbn vss vss nmos_lvt nfin=2 l=40n $ about 5 uA
Nptaildiode vbt vbt vdd vdd pmos_lvt nfin=1 l=40n $ 1 fin, diode for the p tail mirror
Nptail ptail vbt vdd vdd pmos_lvt nfin=1 l=40n $ same as Nptaildiode, copies 5 uA one to one
Npin1 pmirror rep ptail vdd pmos_slvt nfin=2 l=40n $ 2 fins, matched to Npin2
Npin2 vbp vctrl ptail vdd pmos_slvt nfin=2 l=40n $ same as Npin1
Npload1 pmirror pmirror vss vss nmos_slvt nfin=2 l=40n $ 2 fins, mirror diode of the p half
Npload2 vbp pmirror vss vss nmos_slvt nfin=2 l=40n $ same as Npload1

* compensate amplifier
Cvbp vbp vdd {100f*cfac} $ dominant pole of the replica loop

* hold control voltage
* Cloop is about 200 fF for G = Kdl*Icp/C inside 0.04 to 0.25. Tune it with Rref at loop integration.
Cloop vctrl vss {200f*cfac} $ keeps G inside 0.04 to 0.25 at 20 uA

* preset mid window
Rmidtop vdd midlevel {12k*rfac} $ equal pair sets mid supply, 24k total
Rmidbottom midlevel vss {12k*rfac} $ same as Rmidtop
Nmidinvn midb preset_mid vss vss nmos_lvt nfin=1 l=20n $ 1 fin, drives one switch gate
Nmidinvp midb preset_mid vdd vdd pmos_lvt nfin=1 l=20n $ same as Nmidinvn
Nmidswn vctrl preset_mid midlevel vss nmos_lvt nfin=8 l=20n $ settles 200 fF to 5 mV in 8.3 ns at ss
Nmidswp vctrl midb midlevel vdd pmos_lvt nfin=8 l=20n $ same as Nmidswn, passes the high side

* preset fast end
Rfasttop vdd fastlevel {7.5k*rfac} $ 0.7 vdd stays inside the window at the lowest supply
Rfastbottom fastlevel vss {17.5k*rfac} $ with Rfasttop sets 0.7 vdd, 25k total
Nfastinvn fastb preset_fast vss vss nmos_lvt nfin=1 l=20n $ 1 fin, drives one switch gate
Nfastinvp fastb preset_fast vdd vdd pmos_lvt nfin=1 l=20n $ same as Nfastinvn
Nfastswn vctrl preset_fast fastlevel vss nmos_lvt nfin=8 l=20n $ lvt, both presets leak under 0.1 nA off at ss, 100 C
Nfastswp vctrl fastb fastlevel vdd pmos_lvt nfin=8 l=20n $ same as Nfastswn, passes the high side

* add wire loads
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
