* Charge pump with replica amplifier
.subckt cp up upb dn dnb vctrl icp preset_mid preset_fast vdd vss

* set pump current
* The bias sources its reference current into icp, so Icp follows the line's bias current.
Nref icp icp nref vss nmos_lvt nfin=8 l=40n $ same device as the down source
Nrefsw nref vdd vss vss nmos_rvt nfin=7 l=20n $ copy of the down switch, held on
Cicp icp vss {50f*cfac} $ holds icp through switch edges

* sink down current
* Each switch node dumps charge into vctrl after a pulse, and the pump current now changes twofold
* over the window. The null therefore has a part that falls as 1/Icp, set by the dumps and trimmed by
* Ndntrim, and a constant part set by each switch node's capacitance times its switch resistance,
* trimmed by the width of Ndnsw. Recheck both with the pump bench null after any size change here.
* The trim is a gate capacitance, so it tracks the device capacitance of the up node. An ideal
* capacitor here moved with cfac and shifted the null by up to 2 ps at ss with low passives.
Ndnsrc vctrl icp dnsrc vss nmos_lvt nfin=8 l=40n $ 20 uA with 0.15 V headroom
Ndnsw dnsrc dn vss vss nmos_rvt nfin=7 l=20n $ 7 fins centre the constant part of the null
Ndntrim vss dnsrc vss vss nmos_lvt nfin=19 l=20n $ balances the switch node dumps, one fin moves the null about 0.2 ps

* source up current
Nupsw upsrc upb vdd vdd pmos_rvt nfin=8 l=20n $ low on resistance at vctrl vdd-0.2 V
Nupsrc vctrl vbp upsrc vdd pmos_lvt nfin=12 l=40n $ wide, so vbp sits near mid supply where the amplifier has gain

* balance switch loads
* The PFD drives up and dnb too, so each of its four outputs sees one switch gate.
Nupdummy vss up vss vss nmos_rvt nfin=7 l=20n $ matches the down switch gate
Ndnbdummy vdd dnb vdd vdd pmos_rvt nfin=8 l=20n $ matches the up switch gate

* copy pump branches
Nrepupsw repup vss vdd vdd pmos_rvt nfin=8 l=20n $ up switch held on
Nrepupsrc rep vbp repup vdd pmos_lvt nfin=12 l=40n $ same as Nupsrc, copies the up source
Nrepdnsrc rep icp repdn vss nmos_lvt nfin=8 l=40n $ same as Ndnsrc, copies the down source
Nrepdnsw repdn vdd vss vss nmos_rvt nfin=7 l=20n $ down switch held on

* amplify replica error, n half
* Two 5-transistor halves in parallel cover the whole control window. Each half is cut off near
* one end of the window and then adds no current to vbp.
Nntail ntail icp vss vss nmos_lvt nfin=2 l=40n $ a quarter of Icp, 3 to 9 uA over the window
Nnin1 nmirror rep ntail vss nmos_slvt nfin=2 l=40n $ 2 fins, matched to Nnin2
Nnin2 vbp vctrl ntail vss nmos_slvt nfin=2 l=40n $ same as Nnin1
Nnload1 nmirror nmirror vdd vdd pmos_slvt nfin=2 l=40n $ 2 fins, mirror diode of the n half
Nnload2 vbp nmirror vdd vdd pmos_slvt nfin=2 l=40n $ same as Nnload1

* amplify replica error, p half
Nptailbias vbt icp vss vss nmos_lvt nfin=2 l=40n $ a quarter of Icp, 3 to 9 uA over the window
Nptaildiode vbt vbt vdd vdd pmos_lvt nfin=1 l=40n $ 1 fin, diode for the p tail mirror
Nptail ptail vbt vdd vdd pmos_lvt nfin=1 l=40n $ same as Nptaildiode, copies its tail one to one
Npin1 pmirror rep ptail vdd pmos_slvt nfin=2 l=40n $ 2 fins, matched to Npin2
Npin2 vbp vctrl ptail vdd pmos_slvt nfin=2 l=40n $ same as Npin1
Npload1 pmirror pmirror vss vss nmos_slvt nfin=2 l=40n $ 2 fins, mirror diode of the p half
Npload2 vbp pmirror vss vss nmos_slvt nfin=2 l=40n $ same as Npload1

* compensate amplifier
Cvbp vbp vdd {100f*cfac} $ dominant pole of the replica loop

* hold control voltage
* The bandwidth is k*gm/(2*pi*C) with gm of the bias input, so Cloop and the copy ratio of Np4 in the
* bias set it together. Both must change together.
Cloop vctrl vss {400f*cfac} $ 12 to 36 MHz over the middle 60 % of the window at tt, ss and ff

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
Cwicp icp vss {0.15f*cfac}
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
