* Settling run loads
* Blocks whose outputs the settling run does not judge, reduced to their loads on the taps. The input
* capacitances come from AC runs of the transistor blocks at typical.

.subckt comb_load tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 q qb vdd vss
c0 tap0 vss 1.06f $ input of one pulse generator
c1 tap1 vss 1.06f $ same as c0
c2 tap2 vss 1.06f $ same as c0
c3 tap3 vss 1.06f $ same as c0
c4 tap4 vss 1.06f $ same as c0
c5 tap5 vss 1.06f $ same as c0
c6 tap6 vss 1.06f $ same as c0
c7 tap7 vss 1.06f $ same as c0
c8 tap8 vss 1.06f $ same as c0, the dummy pulse generator
rq q vss 10k $ holds the idle divider output low
rqb qb vss 10k $ same as rq
.ends comb_load

.subckt outbuf_idle q clk_out vdd vss
rout clk_out vss 10k $ holds the idle clock output low
.ends outbuf_idle

.subckt tap_load in vdd vss
cin in vss 0.25f $ input of the PFD input dummy
.ends tap_load

.subckt pi_load tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 weight0 weight1 weight2 weight3 clk_retime
+ vdd vss
c0 tap0 vss 0.11f $ input of the interpolator, charge over the swing at typical
c1 tap1 vss 0.11f $ same as c0
c2 tap2 vss 0.11f $ same as c0
c3 tap3 vss 0.11f $ same as c0
c4 tap4 vss 0.11f $ same as c0
c5 tap5 vss 0.11f $ same as c0
c6 tap6 vss 0.11f $ same as c0
c7 tap7 vss 0.11f $ same as c0
rretime clk_retime vss 10k $ holds the idle retiming clock low
.ends pi_load

.subckt pi_dummy_load in vdd vss
cin in vss 0.11f $ input of the interpolator dummy, as c0 of pi_load
.ends pi_dummy_load
