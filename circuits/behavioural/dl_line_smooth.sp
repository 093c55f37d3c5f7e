* Smooth behavioural delay line
* Each inverting half stage is a B source current into a node capacitance. The current is a fitted
* function of vbn when it pulls down and of vdd_line - vbp when it pulls up, and a tanh of the input
* chooses the direction, so no source switches within a time step. A tanh of the node's distance to
* its rail ends the swing. The line parameters (smooth_*) come from the loop bench's fit at the corner.
.subckt dl_stage_smooth in out vbn vbp vdd_line vss
bmid vss mid i = {smooth_q}*(0.5*(1 - tanh((v(in) - 0.5*v(vdd_line))/{smooth_width}))
+ * exp({smooth_p0} + {smooth_p1}*(v(vdd_line) - v(vbp) - {smooth_pref}) + {smooth_p2}*(v(vdd_line) - v(vbp) - {smooth_pref})^2)
+ * tanh((v(vdd_line) - v(mid))/{smooth_rail})
+ - 0.5*(1 + tanh((v(in) - 0.5*v(vdd_line))/{smooth_width}))
+ * exp({smooth_n0} + {smooth_n1}*(v(vbn) - {smooth_nref}) + {smooth_n2}*(v(vbn) - {smooth_nref})^2)
+ * tanh(v(mid)/{smooth_rail}))
cmid mid vss {smooth_cmid} $ fitted, sets the delay that the tap edge rate leaves
bout vss out i = {smooth_q}*(0.5*(1 - tanh((v(mid) - 0.5*v(vdd_line))/{smooth_width}))
+ * exp({smooth_p0} + {smooth_p1}*(v(vdd_line) - v(vbp) - {smooth_pref}) + {smooth_p2}*(v(vdd_line) - v(vbp) - {smooth_pref})^2)
+ * tanh((v(vdd_line) - v(out))/{smooth_rail})
+ - 0.5*(1 + tanh((v(mid) - 0.5*v(vdd_line))/{smooth_width}))
+ * exp({smooth_n0} + {smooth_n1}*(v(vbn) - {smooth_nref}) + {smooth_n2}*(v(vbn) - {smooth_nref})^2)
+ * tanh(v(out)/{smooth_rail}))
cout out vss {smooth_cout} $ held by the bench, the fitted current scale sets the tap edge rate on it
.ends dl_stage_smooth

.subckt dl_line_smooth ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3
+ vdd_line vdd vss
x0 ref tap0 vbn vbp vdd_line vss dl_stage_smooth
x1 tap0 tap1 vbn vbp vdd_line vss dl_stage_smooth
x2 tap1 tap2 vbn vbp vdd_line vss dl_stage_smooth
x3 tap2 tap3 vbn vbp vdd_line vss dl_stage_smooth
x4 tap3 tap4 vbn vbp vdd_line vss dl_stage_smooth
x5 tap4 tap5 vbn vbp vdd_line vss dl_stage_smooth
x6 tap5 tap6 vbn vbp vdd_line vss dl_stage_smooth
x7 tap6 tap7 vbn vbp vdd_line vss dl_stage_smooth
x8 tap7 tap8 vbn vbp vdd_line vss dl_stage_smooth
x9 tap8 dummy9 vbn vbp vdd_line vss dl_stage_smooth
x10 dummy9 dummy10 vbn vbp vdd_line vss dl_stage_smooth
* bias loads
* The transistor line hangs sixteen stages on vbn and vbp. An AC run of one transistor stage at typical
* gave 2.0 fF on vbn and 9.0 fF on vbp.
cvbn vbn vss 32f $ sixteen stages of 2.0 fF
cvbp vbp vdd_line 144f $ sixteen stages of 9.0 fF

* band inputs
* The band is fitted into the line parameters, so each input only carries a gate load.
cband0 band0 vss 0.5f $ band complement inverter gate
cband1 band1 vss 0.5f $ same as cband0
cband2 band2 vss 0.5f $ same as cband0
cband3 band3 vss 0.5f $ same as cband0
.ends dl_line_smooth
