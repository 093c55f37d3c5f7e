* Phase detector input dummy
.subckt tap_dummy in vdd vss

* buffer input
Ninvn inb in vss vss nmos_lvt nfin=2 l=20n $ same as Nrefinvn in pfd
Ninvp inb in vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefinvp in pfd

* load with latch gates
* Source and drain go to vss, where they sit in the phase detector once the mask is open.
Nlatchn vss inb vss vss nmos_lvt nfin=1 l=20n $ 1 fin, copies the latch gate load
Nlatchp vss inb vss vdd pmos_lvt nfin=1 l=20n $ 1 fin, copies the latch gate load

* load with open mask gate
Ngatep1 gatep vss vdd vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep1 in pfd
Ngatep2 clock inb gatep vdd pmos_lvt nfin=3 l=20n $ same as Nrefgatep2 in pfd
Ngaten1 clock inb vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten1 in pfd
Ngaten2 clock vss vss vss nmos_lvt nfin=2 l=20n $ same as Nrefgaten2 in pfd

* load with flop clock
Nflopp vdd clock vdd vdd pmos_lvt nfin=2 l=20n $ same as Nrefflopp2, clock load
Nflopn vss clock vss vss nmos_lvt nfin=2 l=20n $ same as Nrefflopn3, clock load

* add wire loads
Cwinb inb vss {0.15f*cfac}
Cwclock clock vss {0.15f*cfac}
.ends tap_dummy
