* Control window detector
.subckt rail_detect vctrl outside vdd vss

* The output is high while vctrl lies below 0.2 V or above vdd - 0.2 V. Two continuous comparators hold
* vctrl against taps of one divider on vdd, so the window follows the supply as the model's does. Only
* gates of the two input pairs touch vctrl, and no clock runs here, so nothing kicks the loop capacitor.

* window references
* The taps sit at 2/7 and 5/7 of vdd, 0.2 V and 0.5 V at 0.7 V.
Rtop vdd vhigh {200k*rfac} $ 2 of 7 parts, 1 uA through the chain at 0.7 V
Rmid vhigh vlow {300k*rfac} $ 3 of 7 parts, the window's span
Rbottom vlow vss {200k*rfac} $ 2 of 7 parts

* tail bias
Rbias vdd nbias {400k*rfac} $ about 1 uA into the diode at 0.7 V
Nbiasdiode nbias nbias vss vss nmos_lvt nfin=1 l=40n $ 1 fin, mirror diode of the N tails and sinks
Npbias pbias nbias vss vss nmos_lvt nfin=1 l=40n $ copies the diode one to one into the P diode
Npbiasdiode pbias pbias vdd vdd pmos_lvt nfin=1 l=40n $ 1 fin, mirror diode of the P tail and source

* high comparator
* NMOS pair, whose sources sit near 0.25 V with inputs near vdd - 0.2 V. The second stage copies the
* mirror diode at the same current, so it trips where the pair balances and the first stage's output
* level adds no offset. The P input of an inverter there moved the threshold by 10 to 30 mV.
* hflagb falls when vctrl exceeds vhigh.
Nhightail htail nbias vss vss nmos_lvt nfin=2 l=40n $ twice the diode, 1 uA a side
Nhighin1 hmirror vctrl htail vss nmos_lvt nfin=4 l=40n $ 4 fins halve the offset of 1 fin, small gate load
Nhighin2 hout vhigh htail vss nmos_lvt nfin=4 l=40n $ same as Nhighin1
Nhighload1 hmirror hmirror vdd vdd pmos_lvt nfin=2 l=40n $ mirror diode, 2 fins
Nhighload2 hout hmirror vdd vdd pmos_lvt nfin=2 l=40n $ same as Nhighload1
Nhighgain hflagb hout vdd vdd pmos_lvt nfin=2 l=40n $ same as Nhighload1, sees its gate voltage at balance
Nhighsink hflagb nbias vss vss nmos_lvt nfin=1 l=40n $ 1 uA, the current of one side of the pair

* low comparator
* PMOS pair, which keeps its tail headroom with inputs near 0.2 V, and the same matched second stage.
* lflagb falls when vctrl falls below vlow.
Nlowtail ltail pbias vdd vdd pmos_lvt nfin=2 l=40n $ twice the P diode, 1 uA a side
Nlowin1 lmirror vlow ltail vdd pmos_lvt nfin=4 l=40n $ 4 fins halve the offset of 1 fin
Nlowin2 lout vctrl ltail vdd pmos_lvt nfin=4 l=40n $ same as Nlowin1, the only device of this half on vctrl
Nlowload1 lmirror lmirror vss vss nmos_lvt nfin=2 l=40n $ mirror diode, 2 fins
Nlowload2 lout lmirror vss vss nmos_lvt nfin=2 l=40n $ same as Nlowload1
Nlowgain lflagb lout vss vss nmos_lvt nfin=2 l=40n $ same as Nlowload1, sees its gate voltage at balance
Nlowsource lflagb pbias vdd vdd pmos_lvt nfin=1 l=40n $ 1 uA, the current of one side of the pair

* combine flags
* outside is the NAND of the two low-active flags, high when either comparator trips.
Nnandp1 outside hflagb vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins, drives the 1 fF port wire and a synchroniser input
Nnandp2 outside lflagb vdd vdd pmos_lvt nfin=2 l=20n $ same as Nnandp1
Nnandn1 outside hflagb nandmid vss nmos_lvt nfin=2 l=20n $ 2 fins in series, about the pull of one
Nnandn2 nandmid lflagb vss vss nmos_lvt nfin=2 l=20n $ same as Nnandn1

* add wire loads
Cwvhigh vhigh vss {0.15f*cfac}
Cwvlow vlow vss {0.15f*cfac}
Cwnbias nbias vss {0.15f*cfac}
Cwpbias pbias vss {0.15f*cfac}
Cwhtail htail vss {0.15f*cfac}
Cwhmirror hmirror vss {0.15f*cfac}
Cwhout hout vss {0.15f*cfac}
Cwltail ltail vss {0.15f*cfac}
Cwlmirror lmirror vss {0.15f*cfac}
Cwlout lout vss {0.15f*cfac}
Cwhflagb hflagb vss {0.15f*cfac}
Cwlflagb lflagb vss {0.15f*cfac}
Cwnandmid nandmid vss {0.15f*cfac}
.ends rail_detect
