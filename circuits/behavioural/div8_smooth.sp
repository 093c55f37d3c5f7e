* Smooth behavioural divide-by-eight
* Three master-slave toggles. Each latch is a B source current, limited by a tanh of the distance to
* its target and gated by a tanh of the clock, into a node capacitance, so no source switches in a
* time step. The logic clock drives nothing inside the top, so only its input load must match.
.subckt toggle_smooth clock state vdd vss
bmaster vss master i = 20u*0.5*(1 - tanh((v(clock) - 0.5*v(vdd))/0.03))
+ * tanh((v(vdd) - v(state) - v(master))/0.05)
cmaster master vss 1f $ with 20 uA, a 35 ps swing, far inside a reference period
bslave vss state i = 20u*0.5*(1 + tanh((v(clock) - 0.5*v(vdd))/0.03)) * tanh((v(master) - v(state))/0.05)
cstate state vss 1f $ same as cmaster
.ends toggle_smooth

.subckt div8_smooth ref clk_logic vdd vss
cin ref vss 0.4f $ gates of the first TSPC stage
x0 ref half vdd vss toggle_smooth
x1 half quarter vdd vss toggle_smooth
x2 quarter clk_logic vdd vss toggle_smooth
.ends div8_smooth
