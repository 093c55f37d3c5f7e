* Delay line bias
.subckt bias vctrl vbn vbp icp vdd_line vss

* Every device but the pump copy is four times as wide as in the first cut and every resistor a quarter
* of its value, so each leg carries four times the current at the same voltages. The bias noise reaches all
* eight stages at once, and this halves its noise voltage on vbn and vbp (bias noise note).

* control input
Nin n1 vctrl deg vss nmos_slvt nfin=16 l=40n $ low threshold, so the current rises from the bottom of the window
Rdeg deg vss {2k*rfac} $ degeneration, keeps the line gain Kdl/D nearly flat over the window

* supply leg
* This leg also sets the minimum current, so the line keeps running with vctrl at 0 V.
Rsup n1 vss {8.25k*rfac} $ current grows with vdd_line, sets the supply sensitivity near -0.35

* input mirror
Np1 n1 n1 vdd_line vdd_line pmos_slvt nfin=96 l=40n $ wide, so the copies keep headroom at 0.665 V
Np2 vbn n1 vdd_line vdd_line pmos_slvt nfin=192 l=40n $ twice the input current
Np3 n3 n1 vdd_line vdd_line pmos_slvt nfin=192 l=40n $ twice the input current

* pump reference
* The pump copies the total input current, minimum-current leg included, so the line current cancels
* from the loop gain and the pump still runs at the slow rail.
Np4 icp n1 vdd_line vdd_line pmos_slvt nfin=18 l=40n $ 0.19 of the input current, about 20 uA at mid window

* N starving reference
Nnd vbn vbn snd vss nmos_slvt nfin=32 l=40n $ each stage's starving device copies it at 2.5 times
Rnd snd vss {500*rfac} $ 2.5 times the stage degeneration, the same voltage drop

* P starving reference
Nx n3 n3 vss vss nmos_slvt nfin=192 l=40n $ diode for Nn3, copied one to one
Nn3 vbp n3 vss vss nmos_slvt nfin=192 l=40n $ no degeneration, leaves headroom for the P diode
Npd vbp vbp spd vdd_line pmos_slvt nfin=96 l=40n $ each stage's starving device copies it at 2.5 times
Rpd vdd_line spd {500*rfac} $ 2.5 times the stage degeneration, the same voltage drop

* local wires
Cwdeg deg vss {0.15f*cfac}
Cwn1 n1 vss {0.15f*cfac}
Cwn3 n3 vss {0.15f*cfac}
Cwsnd snd vss {0.15f*cfac}
Cwspd spd vss {0.15f*cfac}
.ends bias
