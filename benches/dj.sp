* Deterministic jitter bench deck
*
* One run of the dj bench at typical: the delay line with its bias, the combiner and the output buffer on
* its 20 fF spine, with every real tap load, one mismatch sample and the bench's null loop. The bench
* copies this deck into each run folder beside the files it includes, and runs it there unchanged, so you
* can run any run folder again with `ngspice -b dj.sp`.
*
*   corner.inc    models and corner parameters, $SIGNOFF_HEADER under signoff
*   cells.inc     leaf cells, $SIGNOFF_NETLIST under signoff, and the detector's tap buffers
*   drawn.inc     a copy of each drawn cell for each instance, each device with delvtrand={dv_...}
*   sample.param  the threshold offset of every drawn device, one .param a device
*   run.param     reference end, band, start control, null loop, supply sine and run length
*   hold.inc      the bias hold at the start control's operating point, following the loop's control

.include corner.inc
.include cells.inc
.include drawn.inc
.include sample.param
.include run.param
.include hold.inc
.options method=trap rshunt=1e10

* Supplies and band
Vvdd vdd 0 {vdd}
Vline vdd_line 0 SIN({vdd} {supply_peak} {supply_frequency} 0 0 0)
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vband3 band3 0 {band3*vdd}

* Reference through the source resistance, and the divide-by-eight on it
Vref ref_source 0 PULSE(0 {vdd} {ref_launch} {ref_edge} {ref_edge} {ref_high} {ref_period})
Rref ref_source ref 50
Cref ref 0 {1f*cfac}
Xdiv8 ref clk_logic vdd 0 div8
Clogic clk_logic 0 {1f*cfac}

* Null loop of the bench, a stand-in for the DLL's own loop
* While loopgate is high, the current integrates the rising-edge gap from tap 0 to tap 8 (the gap from
* tap 8 to the next tap 0 with its sign changed) into vloop. Tap 6 is high across every rising edge of
* taps 0 and 8 and low across their falling edges at both duties, so the falling edges add nothing. Each
* tap passes through a tanh of the width loop_width about half the supply, which keeps the current smooth
* beside the kit's transistors. loop_target is the gap the loop aims for, spread over the gate.
* loopgate2 takes a later launch after the release for a second, small step at its own rate and target.
.func above(v) {0.5+0.5*tanh((v-vdd/2)/loop_width)}
Vloopgate loopgate 0 pwl(0 0 {loop_on} 0 {loop_on+loop_ramp} 1 {loop_off} 1 {loop_off+loop_ramp} 0)
Vloopgate2 loopgate2 0 pwl(0 0 {loop2_on} 0 {loop2_on+loop_ramp} 1 {loop2_off} 1 {loop2_off+loop_ramp} 0)
Cloop vloop 0 1p ic={vstart}
Bloop 0 vloop i={1p*loop_rate*v(loopgate)*(above(v(tap6))*(above(v(tap0))-above(v(tap8)))+loop_target/(loop_off-loop_on))
+ +1p*loop2_rate*v(loopgate2)*(above(v(tap6))*(above(v(tap0))-above(v(tap8)))+loop2_target/(loop2_off-loop2_on))}
Ectrl vctrl 0 vloop 0 1
* Trim of the control: a current into vloop, zero but where the bench continues a sample's run through
* ngspice's pipe and ramps the control to its null (the bench's note, Continued runs)
Itrim 0 vloop dc 0

* Line and bias
Xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band0 band1 band2 band3 vdd_line vdd 0 dl_line_drawn
Xbias vctrl vbn vbp icp vdd_line 0 bias
Vicp icp 0 0
Cvbn vbn 0 {1f*cfac*wfac}
Cvbp vbp 0 {1f*cfac*wfac}

* Detector buffers and what they drive, flops left out
Xdetector0 tap0 vdd 0 detector_input0
Xdetector1 tap1 vdd 0 detector_input1
Xdetector2 tap2 vdd 0 detector_input1
Xdetector3 tap3 vdd 0 detector_input1
Xdetector4 tap4 vdd 0 detector_input1
Xdetector5 tap5 vdd 0 detector_input1
Xdetector6 tap6 vdd 0 detector_input1
Xdetector7 tap7 vdd 0 detector_input1
Xdetector8 tap8 vdd 0 detector_input1

* Phase detector enabled, as at lock, and its dummies
Xpfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd 0 pfd
Vpden pd_en 0 {vdd}
Vmode mode 0 {mode*vdd}
Cup up 0 {1f*cfac}
Cupb upb 0 {1f*cfac}
Cdn dn 0 {1f*cfac}
Cdnb dnb 0 {1f*cfac}
Xdummy1 tap1 vdd 0 tap_dummy
Xdummy2 tap2 vdd 0 tap_dummy
Xdummy3 tap3 vdd 0 tap_dummy
Xdummy5 tap5 vdd 0 tap_dummy
Xdummy6 tap6 vdd 0 tap_dummy
Xdummy7 tap7 vdd 0 tap_dummy

* Interpolator on taps 0 to 7 at code 0, its input dummy on tap 8, and its output load
Xpi tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 0 0 0 0 0 0 clk_retime vdd 0 pi
Xpi_dummy tap8 vdd 0 pi_dummy
Cretime clk_retime 0 {4f*cfac}

* Combiner, output buffer and spine, equal buffer on qb
Xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 q qb vdd 0 comb_drawn
Cq q 0 {1f*cfac}
Cqb qb 0 {1f*cfac}
Xbuffer q clk_out vdd 0 outbuf_outbuf_buffer
Cspine clk_out 0 {20f*cfac}
Xbuffer_dummy qb clk_dummy vdd 0 outbuf_outbuf_buffer_dummy
Cspine_dummy clk_dummy 0 {20f*cfac}

* Run length and the largest step, 200 steps an output cycle
.csparam tstop={run_stop}
.csparam tmax={run_step}

* Vectors kept, only those that wrdata writes, as ngspice otherwise keeps every node voltage and current
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(clk_out) v(xcomb.merged) v(q) v(vloop)

.control
tran 1p $&tstop 0 $&tmax uic
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(clk_out) v(xcomb.merged) v(q) v(vloop)
echo run_complete_marker
.endc
.end
