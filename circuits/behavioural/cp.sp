* Behavioural charge pump
* Bring-up only. The pump is a B source of 20 uA a side into 200 fF, and each preset is a
* conductance to its target.
.subckt cp up upb dn dnb vctrl icp preset_mid preset_fast vdd vss
bpump vss vctrl i = 20u*(v(up) - v(dn))/v(vdd)
cloop vctrl vss {200f*cfac}
ricp icp vss 20k $ stands in for the pump diode that the bias current feeds
bmid vss vctrl i = 1m*(v(vdd)/2 - v(vctrl))*v(preset_mid)/v(vdd)
bfast vss vctrl i = 1m*(v(vdd) - 0.2 - v(vctrl))*v(preset_fast)/v(vdd)
.ends cp
