* Behavioural tap dummy
* Bring-up only. A plain gate capacitance.
.subckt tap_dummy in vdd vss
cin in vss 0.3f
.ends tap_dummy
