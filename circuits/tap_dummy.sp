* Phase detector input dummy
.subckt tap_dummy in vdd vss

* buffer input
Ninvn inb in vss vss nmos_lvt nfin=2 l=20n
Ninvp inb in vdd vdd pmos_lvt nfin=3 l=20n

* load with latch gates
* Source and drain go to vss, where they sit in the phase detector once the mask is open.
Nlatchn vss inb vss vss nmos_lvt nfin=1 l=20n
Nlatchp vss inb vss vdd pmos_lvt nfin=1 l=20n

* load with open mask gate
Ngatep1 gatep vss vdd vdd pmos_lvt nfin=3 l=20n
Ngatep2 clock inb gatep vdd pmos_lvt nfin=3 l=20n
Ngaten1 clock inb vss vss nmos_lvt nfin=2 l=20n
Ngaten2 clock vss vss vss nmos_lvt nfin=2 l=20n

* load with flop clock
Nflopp vdd clock vdd vdd pmos_lvt nfin=2 l=20n
Nflopn vss clock vss vss nmos_lvt nfin=2 l=20n

* add wire loads
Cwinb inb vss {0.15f*cfac}
Cwclock clock vss {0.15f*cfac}
.ends tap_dummy
