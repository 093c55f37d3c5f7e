* Phase detector input dummy
.subckt tap_dummy in vdd vss

* input buffer
Ninvn inb in vss vss nmos_lvt nfin=2 l=20n
Ninvp inb in vdd vdd pmos_lvt nfin=3 l=20n

* mask latch gates on inb
* Source and drain go to vss, where they sit in the phase detector once the mask is open.
Nlatchn vss inb vss vss nmos_lvt nfin=1 l=20n
Nlatchp vss inb vss vdd pmos_lvt nfin=1 l=20n

* mask gate, held open
Ngatep1 gatep vss vdd vdd pmos_lvt nfin=3 l=20n
Ngatep2 clock inb gatep vdd pmos_lvt nfin=3 l=20n
Ngaten1 clock inb vss vss nmos_lvt nfin=2 l=20n
Ngaten2 clock vss vss vss nmos_lvt nfin=2 l=20n

* flop clock gates
Nflopp vdd clock vdd vdd pmos_lvt nfin=2 l=20n
Nflopn vss clock vss vss nmos_lvt nfin=2 l=20n

* wire loads
Cwinb inb vss {0.15f*cfac}
Cwclock clock vss {0.15f*cfac}
.ends tap_dummy
