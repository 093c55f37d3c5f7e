# Deterministic jitter bench

## What the bench does

The `dj` bench gives the rows on deterministic and supply jitter at typical. It runs the delay line with
its bias, the combiner and the output buffer on its 20 fF spine, with every real tap load, and holds the
control where the line spans one reference period. Sixteen fixed-seed mismatch samples run at 1.0 GHz
(4.0 GHz out) and at 0.75 GHz (3.0 GHz out), and a supply run puts a 5 mV peak, 100 MHz sine on vdd_line
with nominal devices. The bench covers the design review's finding 8, the threshold spread of the gates
that each slow tap edge drives, because every input device of every pulse generator gets its own offset
along with the line, the merge, the divider and the output buffer.

| Step | Runs | What it gives |
|---|---|---|
| Lock points | the match bench's search on the short line, all bands at the mid preset at a 1 ps step, then secant steps | the band the search keeps and a first control at each end |
| Nominal null | runs with nominal devices and the bench's null loop on, the first from the lock point, the next from near the null, until the closing error is within 0.5 ps | the null control, the line gain, the loop's share, the offsets of the launches that the loop reads, the nominal spacing and period spread |
| Samples | for each seed and end one run from the nominal null with the loop on, through ngspice's pipe. Where it misses, the same run goes on with the control ramped to where its gap puts the null and measures again two launches later (see Continued runs). A second run with the control held follows only where that misses too | the null error, the period pk-pk on each edge and the closing period of each sample |
| Supply run | one run with the control held at the nominal null at 1.0 GHz, ten measured reference cycles | the period pk-pk on each edge with the sine |

At ss and ff the bench reads the drawn devices from the netlist, prints that its rows are set at typical,
and measures nothing.

## How you run it

| Command | What it does |
|---|---|
| `signoff sim signoff/dll.toml dj --corner tt` | the bench on the committed netlists |
| `build/venv/bin/python benches/dj.py` | the same by hand, eight runs at a time |
| `build/venv/bin/python benches/dj.py --samples 1 --workers 4` | the nominal nulls, the supply run and the first sample, four runs at a time |
| `build/venv/bin/python benches/dj.py --samples 3 --cycles 4` | the first three samples with four measured cycles a run, printing the spread over the first one to four cycles |

Set `SPICE_SLOT_FOLDER` to the shared slot folder first when other work trees run benches on the same
machine. Every ngspice run holds one processor slot and runs one thread. `--samples` and `--cycles` are
for runs by hand, and the bench refuses them under signoff.

## Deck

The deck is `benches/dj.sp`, a plain ngspice deck. The bench copies it unchanged into each run folder
(`build/runs/dj/END/RUN/dj.sp` by hand, or the same under signoff's run folder) beside the files it
includes, which the bench writes for that run. You can open any run folder and run it again with
`ngspice -b dj.sp`. A sample's first run goes through ngspice's pipe from `dj_pipe.sp`, the same deck with no analysis
in its control block, and there `ngspice -b dj.sp` runs it to the halt where the bench measured it. The
waves of its continued part, where it went on, are in `continued.txt`.

| File | What it holds |
|---|---|
| `corner.inc` | the models and corner parameters, `.include $SIGNOFF_HEADER` under signoff |
| `cells.inc` | the leaf cells, `.include $SIGNOFF_NETLIST` under signoff, and the detector's tap buffers |
| `drawn.inc` | a copy of each drawn cell for each instance, each device with `delvtrand={dv_...}` |
| `sample.param` | one `.param` a drawn device, its threshold offset, all zero for nominal devices |
| `run.param` | the reference end, band, start control, the loop's rate, target and gate, the supply sine and the run length |
| `hold.inc` | the bias hold and the bias nodes' start voltages, generated because the bias's own nodes come from its netlist |

Each file but `drawn.inc` begins with a comment line that names `benches/dj.py` as its generator. None of them is
committed.

| Part | What the deck holds |
|---|---|
| Reference | a pulse source through 50 Ω with 20 ps edges, 40 % duty at 1.0 GHz, 60 % duty at 0.75 GHz (1333 ps, on the picosecond grid), and the divide-by-eight on it |
| Line | `dl_line` with stage 0, the eight timing stages and the seven dummies, the band set by ideal sources, its bias with vctrl driven by an ideal source from the loop's control |
| Null loop | the bench's stand-in for the DLL's own loop, which acts only on the control source (see below) |
| Detector | the detector's own buffer on each of taps 0 to 8, with the gates and pass devices that each buffered tap drives held at their bulk, as in the model bench's short line. Its flops are left out |
| Phase detector | the phase detector enabled on taps 0, 4 and 8, and its input dummies on taps 1, 2, 3, 5, 6 and 7 |
| Combiner and output | `comb` with its nine pulse generators, the merge, the dummy merge and the divider, the output buffer on its 20 fF spine and an equal buffer and spine on qb |
| Interpolator | the interpolator on taps 0 to 7 at code 0 with 4 fF on clk_retime beside its own wire, and its input dummy on tap 8, so every tap carries one interpolator input. It stays nominal |

The deck holds about 1000 transistors. A run uses `method=trap`, 200 time steps an output cycle (1.25 ps
at 1.0 GHz and 1.67 ps at 0.75 GHz) and `rshunt=1e10` as the model bench does. Its `.save` line keeps only
the vectors that its `wrdata` writes, which the bench checks against its own list of probes before each run, so
ngspice does not hold every node voltage and current of every time point.

## Mismatch

The bench builds one copy of each leaf cell for each instance in the line, the combiner and the two
output buffers, named after the instance (for example `dl_stage_dl_line_x3` or `comb_pulse_comb_xpulse5`),
and levels `dl_line_drawn` and `comb_drawn` that use them. Every device line of a copy, and the band
complement inverters of the line, carry `delvtrand={dv_PATH}`, where PATH is the instance path and device
name with dots turned into underscores (for example `dv_dl_line_x3_nsn`). The 801 devices are drawn
in netlist order with NumPy's `default_rng(seed).standard_normal`, times 20 mV over the square root of the
device's fins, and written into the sample's `sample.param` in mV. The seeds are 1601 to 1616, and a
sample keeps its offsets at both ends. The bias, the
detector buffers, the phase detector and its dummies and the divide-by-eight stay nominal.

## Start of the runs

Each run starts from `uic`. The bias nodes (vbn, vbp and the bias's own nodes) start at the bias's
operating point at the run's start control and are held through 10 Ω by a B source whose conductance
falls to zero along a raised cosine, as in the loop bench. The held voltage of each node follows the
loop's control, at the node's change per volt between two operating points of the bias alone 5 mV apart,
so the line answers the loop's step at once while the hold lasts. The release ends at launch 1.5, after
which no source touches the bias. A run measures from launch 3 at 1.0 GHz and from launch 5 at 0.75 GHz,
where the loop's second step reads launch 2 (see Null loop), and the supply run from launch 3.

The table gives the closing error of each launch, in ps, in runs by hand at tt with nominal devices and
the control held at the null, the hold released at launch 1.5. The 1.0 GHz run was the former deck at
0.328 V with the loop's control source added, on the work tree before commit a33e39d. The 0.75 GHz run
was the deck of commit a33e39d at 0.3421 V with the loop at rest and the bias nodes written out.

| End | Launch 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 1.0 GHz, band 4 | -0.22 | +0.95 | +0.49 | +0.18 | +0.22 | +0.20 | +0.21 |
| 0.75 GHz, band 9 | +4.46 | +3.69 | +2.11 | +0.10 | -0.24 | -0.32 | |

At 1.0 GHz launch 3 lies within 0.03 ps of the settled gap. At 0.75 GHz the held line is about 4.8 ps
shorter than the free one, and launch 4 lies within about 0.1 ps of it, as in the former bench, which
measured from launch 4 at both ends. The mean voltages of vbn, vbp and the bias's own nodes over launches
3 and 4 of the 0.75 GHz run agreed with their held values within 0.06 mV, so the difference comes from
the ripple that the switching stages put on vbn and vbp, which the 10 Ω hold takes away.

The earlier table below is from runs by hand of the bench's deck at tt and 1.0 GHz, band 4, 0.318 V,
nominal devices, before commit 9476438 and with the earlier pulse generator, each launch minus launch 8
of the first run (-20.84 ps), in ps. It shows why the bias is held.

| Start | Launch 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| `uic`, bias preset by `.ic` only | -20.69 | -8.49 | -2.12 | -0.34 | -0.09 | -0.02 |
| bias held, released at launch 2 | -2.06 | 0.45 | 0.07 | 0.01 | 0.01 | 0.00 |
| bias held, released at launch 1.5 | 0.03 | 0.55 | 0.06 | 0.02 | 0.01 | 0.00 |

## Null loop

The loop is the bench's stand-in for the DLL's own loop. It is not part of the design and acts only on
the bench's control source. It steps the control once, during the hold, so that tap 8 of each launch
lands on the next tap 0 once the line has settled. At 0.75 GHz it steps a second time, after the
release, on the gap of launch 2 (see Second step at 0.75 GHz).

| Element | What it does |
|---|---|
| `vloop` | a 1 pF node that holds the control, started at the run's start control. vctrl follows it through an ideal source |
| `Bloop` | a current into vloop of loop_rate times the gate times `above(tap6) * (above(tap0) - above(tap8))`, plus the target term, where `above` is a tanh of 20 mV width about half the supply |
| `loopgate` | a gate that opens 0.6 of a period after the first reference edge and closes at 1.4 periods, with 100 ps ramps, so it takes the rising edges of tap 8 of launch 0 and tap 0 of launch 1 alone |
| Target | `loop_target / (loop_off - loop_on)` under the gate, which adds loop_target seconds of gap |
| `loopgate2` | the same gate two periods later, from 2.6 to 3.4 periods, with its own rate and target, loop2_rate and loop2_target. Its rate is zero at 1.0 GHz and in every held run |
| `Itrim` | a current into vloop, zero but where the bench continues a run (see Continued runs) |

The product integrates, over the gate, the time from the rising edge of tap 0 to that of tap 8, which is
the closing error of launch 0 with its sign changed. Tap 6 is high across every rising edge of taps 0 and
8 and low across their falling edges at both duties, so the falling edges add nothing. The tanh keeps the
current smooth beside the kit's transistors, and no run stopped on its time step.

Launch 0 runs on the held bias, so its gap differs from the gap that the line settles to at the same
control by an offset, -0.41 ps at 1.0 GHz and +4.75 ps at 0.75 GHz for nominal devices. The nominal runs
measure three numbers, and every sample's loop is set from them. The figures below come from the run by
hand in the section on measured cycles (schematic, tt).

| Number | From | 1.0 GHz, 0.75 GHz |
|---|---|---|
| Loop share, the part of the gap that the loop integrates | the first nominal run's step against its first gap | 1.000, 1.000 |
| Offset of the first launch | a run from near the null: its first gap less its settled gap at the start control | -0.41 ps, +4.75 ps |
| Line gain | the first nominal run's step, with that offset | 2.162 and 2.807 ps a mV |

With a rate of 1 / (share × gain) and a target of share × offset, one step brings the settled gap to zero.
The offset differs from sample to sample by up to about 0.7 ps, because launch 0 runs through stages
whose own nodes start from rest, and because the held line lacks the ripple of the free one. In the run by
hand the loop met the null for seeds 1601 and 1603 at 1.0 GHz and for 1603 at 0.75 GHz, and left +0.69,
-0.99 and -0.98 ps for 1602 at 1.0 GHz and for 1601 and 1602 at 0.75 GHz. A sample that the loop leaves
outside 0.5 ps runs a second time with the control held where its first run's gap and the line gain put
the null, which is the former bench's measured run, and those three came to +0.04, -0.01 and -0.01 ps.
The bench now continues the first run in place of that second run (see Continued runs).

### Second step at 0.75 GHz

The held second runs of the run on commit 321dfed (see Results) start at a control that they keep, so
they show how far each launch's gap lies from the settled one at the same control, for 5 samples at
1.0 GHz and 8 at 0.75 GHz. The table gives the range over those samples, in ps, read from the waveforms
that run left (schematic, tt). The settled gap is launch 3 at 1.0 GHz and the mean of launches 4 and 5
at 0.75 GHz.

| End | Launch 0 | Launch 1 | Launch 2 | Launch 3 |
|---|---|---|---|---|
| 1.0 GHz, 5 held runs | -1.06 to +0.60 | +0.26 to +1.10 | +0.22 to +0.33 | settled |
| 0.75 GHz, 8 held runs | +3.47 to +6.48 | +3.41 to +4.16 | +2.28 to +2.43 | +0.35 to +0.40 |

Launch 0, which the first step reads, spreads by 3 ps from sample to sample at 0.75 GHz, and launch 2
by 0.15 ps. The loop at 0.75 GHz therefore steps a second time on the gap of launch 2, with the nominal
offset of launch 2 as its target, at the same rate. The first step brings the gap within about 2 ps, so
the second step is small. It comes after the release, where the bias follows a step of the control over
more than a nanosecond (see What failed on the way), so the run measures from launch 5, two periods after
it, in place of launch 4. In the first nominal run from the lock point the second step moved the gap by
+2.67 ps and the measured launches read 0.13 ps short of the whole step, about 5 %.

The nominal runs take the offset of launch 2 as its gap less the settled gap at the control between the
two steps, from the same numbers as the first launch's offset. At 1.0 GHz the loop keeps one step. There
launch 2 would need the run to measure from launch 5 in place of 3, 40 % more time a run, against 5 held
runs of 16 in the run on commit 321dfed.

### Continued runs

A sample's first run goes through ngspice's pipe (`ngspice -p`), as the loop bench's settling runs do. It
halts at its stop, where ngspice writes the waves and the bench measures them. Where the sample lies within
0.5 ps of its null the run ends there. The halt is the stop of the batch run, so the run takes the same
time points and gives the same figures. Where the sample misses, the same run goes on in place of a new
run from time zero.

| Step | Where, in periods from the first reference edge | What it does |
|---|---|---|
| Halt | 0.46 after the reference edge of launch fill + cycles, the stop of the batch run | the measurement of the first part, and the control where its closing error and the nominal line gain put the null, as for the held run |
| Ramp | 100 ps from the halt | `Itrim` carries 1 pF times the step over 100 ps into vloop, and then returns to zero, so the control ramps to its null and stays there |
| Measured cycles | from launch fill + cycles + 2, launch 6 at 1.0 GHz and 9 at 0.75 GHz | the end's own cycles. The control check starts a period before the first measured launch, 0.44 of a period after the ramp |
| Stop | 0.46 after the reference edge of the launch after the measured ones | as in a batch run |

A continued run at 1.0 GHz spans 7.76 ns in place of 4.76 ns, 3 ns more against the 4.76 ns of a held run.
A continued part that still misses is followed by a held run from time zero, at the control that its own
gap puts at the null.

The table compares the continued part with the held run for the 5 samples that missed at 1.0 GHz in the
reference CI run at bb372ca, in ps. The continued runs are that CI run's own run folders of the first runs,
run again through the pipe by a script by hand on this machine (work tree of branch cost-dj before its
commit, schematic, tt) with the control ramped to the held run's start control, and measured from
launches 6, 7 and 8. Each took 262 to 279 CPU seconds for 9.76 ns. Up to its halt each gave every time
point and value of the CI run's first run.

| Seed | First run | Held run, null error | Held run, rise, fall pk-pk | Continued, launch 6, null error | Rise, fall pk-pk | Worse edge against the held run | Worse edge, launches 7 and 8 |
|---|---|---|---|---|---|---|---|
| 1602 | +0.681 | +0.037 | 1.919, 5.620 | +0.074 | 1.900, 5.648 | +0.028 | 5.640, 5.642 |
| 1604 | -0.538 | -0.015 | 4.894, 4.565 | -0.001 | 4.900, 4.559 | +0.006 | 4.901, 4.893 |
| 1609 | -0.935 | -0.031 | 2.331, 6.633 | -0.022 | 2.354, 6.640 | +0.008 | 6.636, 6.625 |
| 1610 | -0.578 | -0.010 | 2.355, 5.631 | -0.011 | 2.385, 5.666 | +0.035 | 5.663, 5.672 |
| 1616 | -0.505 | -0.007 | 7.170, 2.989 | -0.008 | 7.163, 3.002 | -0.007 | 7.162, 7.162 |

The control landed within 0.5 µV of the held run's control in each (about 0.001 ps of line), and moved
by less than 0.1 µV over the measured launches. The worse edge of launch 6 lies within 0.015 ps of
launches 7 and 8, so the line has settled from the ramp by launch 6. Against the held runs the continued runs read 0.04 ps or less
apart, the difference between a line that settled from a step after the release and one held from the
start at the same control.

## Measured cycles

Each end measures as few reference cycles as keep each sample's period spread within 0.1 ps of its
four-cycle figure. The table gives the larger pk-pk of the two edges over the first one to four measured
cycles of the same run, in ps, from `build/venv/bin/python benches/dj.py --samples 3 --cycles 4 --workers 8`
at tt (schematic), run on the work tree of commit 8c8f765 just before that commit with the same bench code.
It cost 2992 CPU seconds in 1505 s beside other benches.

| Run | Seed | 1 cycle | 2 cycles | 3 cycles | 4 cycles |
|---|---|---|---|---|---|
| 1.0 GHz nominal | | 0.229 | 0.276 | 0.276 | 0.276 |
| 1.0 GHz sample 0 | 1601 | 5.900 | 5.900 | 5.900 | 5.900 |
| 1.0 GHz sample 1 | 1602 | 5.593 | 5.638 | 5.638 | 5.638 |
| 1.0 GHz sample 2 | 1603 | 6.538 | 6.590 | 6.593 | 6.594 |
| 0.75 GHz nominal | | 0.426 | 0.494 | 0.497 | 0.503 |
| 0.75 GHz sample 0 | 1601 | 7.470 | 7.582 | 7.591 | 7.599 |
| 0.75 GHz sample 1 | 1602 | 5.669 | 5.669 | 5.669 | 5.669 |
| 0.75 GHz sample 2 | 1603 | 7.746 | 7.746 | 7.750 | 7.750 |

At 1.0 GHz one cycle stays within 0.06 ps of four, so the bench measures one cycle there. At 0.75 GHz one
cycle of seed 1601 read 0.13 ps under four, and two cycles stay within 0.03 ps, so the bench measures two
cycles there. The spread grows with the cycles where the line still moves a little after the fill, most at
0.75 GHz. The second runs of seed 1602 at 1.0 GHz and of seeds 1601 and 1602 at 0.75 GHz are the held
runs. In the run on commit e9c67e3 (see Results with the second step at 0.75 GHz), which measures from
launch 5 at 0.75 GHz, two cycles read at most 0.021 ps above one for the nominal null and every sample.
Four cycles from launch 5 were not run.

## What failed on the way

| Try | What was seen | Cause | What the bench does |
|---|---|---|---|
| A start from the operating point | gmin stepping, source stepping and the transient operating point failed at tt, with `rshunt=1e10` | the kit's model returns no operating point for this deck, as the note on the start of the ten-cycle runs found for the whole top | starts from `uic` |
| A start from `uic` with only `.ic` on the bias | vbp averaged about 0.6 V in place of 0.32 V over the first 0.3 ns, and the line settled by about 0.3 a cycle, 2.1 ps off at launch 3 | at a `uic` start the kit's devices take their first charges from 0 V and draw that charge from the nodes, most from the wide starving gates on vbn and vbp | holds the bias through 10 Ω until launch 1.5 |
| A start from every node's voltage at a moment of an earlier run, set by `.ic` | the stages stalled in the first 100 ps and the line took four launches to recover | the same charge drawn at the `uic` start, which a test of one inverter showed as 0.200 V set by `.ic` reading 0.192 V at the first point | not used |
| A loop that stepped at launches 2 and 3, after the release, at 1.0 GHz from 10 mV above the null | launch 2 still read +9.1 ps of the +20.9 ps gap, and the second step overshot, leaving -8.0 ps, still moving 0.08 ps a launch | after the release the bias follows a step of the control over more than a nanosecond, so the next launch reads a step half done | steps once, while the held bias follows the control |
| The same loop stepping once, on the gap of launch 2 | +1.6 ps left, still moving 0.55 ps over launches 4 to 7 | the same slow tail of the bias | as above |
| A release of the hold at launch 0.7, or from 0.3 to 1.1 ns, at 1.0 GHz | launch 1 read about +7.2 ps against the settled gap, and launch 3 still +0.09 ps | the bias takes several launches of switching to reach its running state | releases at launch 1.5 as before |
| Two steps in the hold, at launches 1 and 2, with the release after launch 2 | the step at launch 2 read launch 1, which the first step had split, and the settled gap was -0.41 ps | a step moves the stages of the launch in flight, so the next launch's gap holds part of the step | one step, from launch 0 |
| The lock search's deck of every band at the mid preset at the short line's 7 ps step, at tt | it stopped on its time step at 10.9 ns of 35.2 ns, and at 2 ps at 24.9 ns, before it ran through at 1 ps, in the run on commit 321dfed | not traced. ngspice named node ref at 7 ps and the branch of band source vbb3 at 2 ps. The one-band decks of the search run through at 7 ps | starts that deck at 1 ps, the step it runs through. Its lock points do not move |
| One step from launch 0 at 0.75 GHz for sample 0 (seed 1601), offset from the nominal runs | -1.0 ps left, and the same again from a start 0.35 mV higher | the first launch's offset of that sample was about 0.8 ps larger than the nominal one, and a loop run returns to the same point from any start near it | a second run with the control held |

## Measurement

The measurement code is in `model/jitter.py` with its tests in `tests/test_jitter.py`.

| Figure | Meaning |
|---|---|
| Null error | mean over the measured launches of the next tap 0 edge minus the tap 8 edge, positive for a short line. A sample counts only within 0.5 ps |
| First gap | the same gap for launch 0, which the loop reads |
| Control | the loop's control from a period before the first measured launch to the end of the last, which must move by no more than 20 µV (about 0.04 ps of line) |
| Output path | each tap edge's clk_out edge, found through the merged pulse and the divider output, each link within 0.9 of a stage |
| Output window | clk_out edges from half a stage before the first edge after the first measured launch, four a cycle and one more in each direction, 5 rising and 5 falling edges for one reference cycle |
| Period pk-pk | pk-pk of the periods of each direction, four a cycle, and the figure of a sample is the larger of the two |
| Closing period | the periods of each direction that end on an edge made by tap 0 or tap 1 of a launch after the first measured one, the launch after the last included, so that they hold the gap from tap 7 to the next tap 0, minus the mean period of that direction. One measured cycle holds one closing period of each direction |
| Spread over fewer cycles | with more than one measured cycle, the larger pk-pk of the two directions over the first one, two and more cycles, printed for the comparison below |
| Worst sample | the sample with the largest figure at each end, the first one on a tie |

A swapped, missing or extra tap edge, a line more than half a stage from one period, a lost output edge,
a waveform that ends early and a failed ngspice run each stop the bench with exit code 1.

## Figures

| Figure | Meaning |
|---|---|
| `pp_4g_ps`, `pp_3g_ps` | worst sample's period pk-pk at 1.0 and 0.75 GHz (rows dj_4g and dj_3g) |
| `samples` | samples measured at both ends (row dj_samples) |
| `sigma_vt_1fin_mv` | threshold sigma of one fin (row dj_sigma) |
| `supply_pp_ps`, `supply_cycles` | period pk-pk with the sine, the larger of the two edges, and the reference cycles measured (row supply_jitter) |
| `pp_rise_4g_s03_ps` and the like | each sample's pk-pk on each edge, its null error, closing periods and seed |
| `runs_4g_s03` and the like | ngspice runs of each sample, 1 where the loop met the null or the continued run did, and 2 where a held run followed |
| `continued_4g_s03` and the like | 1 where the sample's first run went on with the control ramped to its null (see Continued runs), 0 where it did not |
| `pp_rise_nominal_4g_ps` and the like | the nominal null's figures, the spread that finding 21 asks for beside the samples |
| `line_gain_4g_ps_per_mv`, `loop_share_4g`, `first_launch_offset_4g_ps`, `nominal_runs_4g` and the same for 3g | the numbers that set every sample's loop, and the nominal runs. The line gain is printed only where the first nominal run stepped 2 mV or more |
| `second_launch_offset_3g_ps` | the offset of launch 2 that sets the second step at 0.75 GHz |
| `cpu_seconds` | every ngspice run of the bench |

## Results with the second step at 0.75 GHz

Both runs are schematic figures at typical from `signoff sim signoff/dll.toml dj --corner tt` on this
machine, each beside other benches of other work trees on the shared processor slots. The run before is
the run on commit 321dfed below. The run after ran the bench of commit e9c67e3 (the second step at
0.75 GHz and the lock search's deck at 1 ps), in 1399 s of wall time. Null errors and pk-pk are in ps.

| Figure | Limit | Before, 321dfed | After, e9c67e3 |
|---|---|---|---|
| `pp_4g_ps`, worst of 16 at 4.0 GHz | 12 ps | 7.25 ps (seed 1613) | 7.25 ps (seed 1613) |
| `pp_3g_ps`, worst of 16 at 3.0 GHz | 16 ps | 8.19 ps (seed 1616) | 8.18 ps (seed 1616) |
| Median of the 16 at 4.0 and 3.0 GHz | | 5.59 and 6.58 ps | 5.59 and 6.73 ps |
| `supply_pp_ps`, 10 cycles, 40 periods an edge | 10 ps | 3.77 ps | 3.77 ps |
| Nominal period pk-pk at 3.0 GHz, rise and fall | | 0.36 and 0.51 ps | 0.47 and 0.58 ps |
| Nominal null control and null error at 0.75 GHz | | 0.34214 V, -0.19 ps | 0.34212 V, -0.30 ps |
| Line gain at 0.75 GHz, closing error a mV | | 2.81 ps | 2.74 ps |
| First launch's offset at 0.75 GHz, and launch 2's | | +4.72 ps | +4.44 and +2.54 ps |
| Held second runs at 1.0 and 0.75 GHz | | 5 and 8 | 5 and 0 |
| `cpu_seconds` | | 6820 (113.7 minutes) | 5520 (92.0 minutes) |

At 1.0 GHz the runs did not change but for the second gate, which stays at rest there, and every figure of the 16 samples, the nominal null and the supply
run agreed with the run before within 0.005 ps, with the same 5 held second runs (seeds 1602, 1604, 1609,
1610 and 1616). The lock points came out the same, band 4 at 0.31855 V and band 9 at 0.33612 V.

At 0.75 GHz every sample met the null in one run, within -0.13 to +0.28 ps, and the nominal null took 2
runs in place of 3. The worst sample stays seed 1616, 0.01 ps lower. As in the run before, the pk-pk of a
sample moves by about as much as its null error where its closing period sets the pk-pk. Seed 1610 moved
from -0.10 to +0.24 ps and its falling pk-pk, whose closing period is the longest period, rose by 0.27 ps.
Seed 1613 moved from -0.00 to -0.13 ps, and its falling pk-pk, whose closing period is also the longest, fell by 0.21 ps, and seeds 1601, 1604 and 1607 moved by +0.13 to
+0.16 ps and fell by 0.17 to 0.19 ps, with the shortest period closing on their rising edges. The 8 samples that the run before
measured in a held run lay within 0.01 ps of the null there, so for those the figure before is the nearer
one. The median rose by 0.15 ps with these moves. The nominal pk-pk at 3.0 GHz rose with its null error
from -0.19 to -0.30 ps, and its tap spacing pk-pk by 0.11 ps, the same change. Every sample lies within
0.3 ps of its null, and the worst of 16 at each end moved by 0.01 ps or less.

At 0.75 GHz (3.0 GHz out)

| Sample | Seed | Runs before | Null error before | Worse edge before | Runs after | Null error after | Rise, fall pk-pk after | Worse edge after | Change |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | 2 | -0.01 | 7.60 | 1 | +0.12 | 7.44, 1.20 | 7.44 | -0.17 |
| 1 | 1602 | 2 | -0.01 | 5.64 | 1 | -0.00 | 3.54, 5.60 | 5.60 | -0.04 |
| 2 | 1603 | 1 | -0.07 | 7.75 | 1 | +0.13 | 4.92, 7.74 | 7.74 | -0.00 |
| 3 | 1604 | 1 | +0.13 | 7.10 | 1 | +0.28 | 6.91, 4.44 | 6.91 | -0.18 |
| 4 | 1605 | 1 | -0.34 | 4.92 | 1 | -0.06 | 2.32, 4.87 | 4.87 | -0.05 |
| 5 | 1606 | 1 | -0.24 | 5.24 | 1 | +0.16 | 5.28, 4.67 | 5.28 | +0.04 |
| 6 | 1607 | 2 | -0.01 | 6.26 | 1 | +0.15 | 6.07, 4.91 | 6.07 | -0.19 |
| 7 | 1608 | 1 | -0.38 | 2.31 | 1 | +0.15 | 1.97, 2.38 | 2.38 | +0.08 |
| 8 | 1609 | 1 | +0.10 | 8.03 | 1 | +0.21 | 5.82, 7.90 | 7.90 | -0.13 |
| 9 | 1610 | 1 | -0.10 | 6.37 | 1 | +0.24 | 3.57, 6.64 | 6.64 | +0.27 |
| 10 | 1611 | 2 | +0.00 | 6.42 | 1 | +0.03 | 0.66, 6.38 | 6.38 | -0.04 |
| 11 | 1612 | 2 | +0.00 | 6.74 | 1 | -0.10 | 6.82, 6.70 | 6.82 | +0.07 |
| 12 | 1613 | 2 | -0.00 | 7.79 | 1 | -0.13 | 2.45, 7.58 | 7.58 | -0.21 |
| 13 | 1614 | 2 | +0.01 | 5.60 | 1 | +0.00 | 5.59, 5.26 | 5.59 | -0.02 |
| 14 | 1615 | 1 | +0.13 | 7.28 | 1 | +0.04 | 7.25, 4.95 | 7.25 | -0.03 |
| 15 | 1616 | 2 | +0.01 | 8.19 | 1 | +0.17 | 8.18, 3.28 | 8.18 | -0.01 |

## Results before and after the null loop

Both runs are schematic figures at typical from `signoff sim signoff/dll.toml dj --corner tt` on this
machine, each beside other benches of other work trees on the shared processor slots. The run before ran
the bench of commit aa19c10 (two or three runs a sample and end, four measured cycles from launch 4). The
run after ran the bench of commit 321dfed. Null errors and pk-pk are in ps.

| Figure | Limit | Before, aa19c10 | After, 321dfed |
|---|---|---|---|
| `pp_4g_ps`, worst of 16 at 4.0 GHz | 12 ps | 7.38 ps (seed 1613) | 7.25 ps (seed 1613) |
| `pp_3g_ps`, worst of 16 at 3.0 GHz | 16 ps | 8.52 ps (seed 1609) | 8.19 ps (seed 1616) |
| Median of the 16 at 4.0 and 3.0 GHz | | 5.49 and 6.54 ps | 5.59 and 6.58 ps |
| `supply_pp_ps`, 10 cycles, 40 periods an edge | 10 ps | 3.78 ps | 3.77 ps |
| Nominal period pk-pk at 4.0 GHz, rise and fall | | 0.11 and 0.17 ps | 0.23 and 0.22 ps |
| Nominal period pk-pk at 3.0 GHz, rise and fall | | 0.34 and 0.46 ps | 0.36 and 0.51 ps |
| Nominal null control and null error at 1.0 GHz | | 0.32795 V, +0.10 ps | 0.32810 V, +0.39 ps |
| Nominal null control and null error at 0.75 GHz | | 0.34228 V, +0.17 ps | 0.34214 V, -0.19 ps |
| Line gain at 1.0 and 0.75 GHz, closing error a mV | | 2.16 and 2.89 ps | 2.16 and 2.81 ps |
| ngspice runs of the nominal nulls, samples and supply | | 70 | 51 (5 nominal, 32 loop runs, 13 held runs, 1 supply) |
| `cpu_seconds` | | 10749 (179.2 minutes), 2654 s of wall time | 6820 (113.7 minutes), 1957 s of wall time |

Every sample lies within 0.5 ps of its null in both runs. The worst sample at 4.0 GHz stays seed 1613,
0.13 ps lower. At 3.0 GHz seed 1609 reads 8.03 ps after against 8.52 ps before, 0.49 ps lower, so seed
1616 at 8.19 ps (8.19 ps before too) becomes the worst. The null error explains the change of seed 1609.
The closing period of a sample holds the gap from tap 8 to the next tap 0, and a larger gap lengthens
the closing period. Where the closing period sets the pk-pk, the pk-pk moves by about as much as the null
error, up where the closing period is the longest period and down where it is the shortest. Seed 1609 sat at -0.35 ps before
and +0.10 ps after, a change of 0.45 ps against 0.49 ps in its falling pk-pk, and seed 1601 at 4.0 GHz
moved from +0.33 to -0.10 ps with its rising pk-pk from 5.43 to 5.88 ps. The figure after is the truer
one, because it lies 0.10 ps from the null against 0.35 ps. The nominal spread at 4.0 GHz rose from 0.11
and 0.17 ps to 0.23 and 0.22 ps, from one measured cycle at launch 3 and a nominal null error of +0.39 ps
against four cycles from launch 4 at +0.10 ps.

Seed 1613 at 4.0 GHz, whose long closing period sets its pk-pk, moved from +0.50 to +0.40 ps and from 7.38
to 7.25 ps. The other changes of the table were not traced one by one.

At 1.0 GHz (4.0 GHz out)

| Sample | Seed | Null error before | Rise, fall pk-pk before | Worse edge before | Runs after | Null error after | Rise, fall pk-pk after | Worse edge after | Change |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | +0.33 | 5.43, 0.69 | 5.43 | 1 | -0.10 | 5.88, 0.34 | 5.88 | +0.45 |
| 1 | 1602 | +0.11 | 1.90, 5.70 | 5.70 | 2 | +0.04 | 1.92, 5.62 | 5.62 | -0.08 |
| 2 | 1603 | -0.07 | 5.28, 6.61 | 6.61 | 1 | +0.46 | 4.69, 6.54 | 6.54 | -0.07 |
| 3 | 1604 | -0.08 | 4.98, 4.65 | 4.98 | 2 | -0.01 | 4.89, 4.57 | 4.89 | -0.09 |
| 4 | 1605 | +0.34 | 2.93, 3.94 | 3.94 | 1 | +0.02 | 2.61, 3.94 | 3.94 | -0.00 |
| 5 | 1606 | -0.11 | 3.91, 2.11 | 3.91 | 1 | -0.42 | 3.91, 2.07 | 3.91 | -0.00 |
| 6 | 1607 | -0.10 | 4.27, 3.63 | 4.27 | 1 | +0.08 | 4.11, 3.63 | 4.11 | -0.16 |
| 7 | 1608 | -0.12 | 1.44, 1.64 | 1.64 | 1 | -0.04 | 1.41, 1.63 | 1.63 | -0.01 |
| 8 | 1609 | +0.03 | 2.35, 6.59 | 6.59 | 2 | -0.03 | 2.33, 6.63 | 6.63 | +0.04 |
| 9 | 1610 | -0.15 | 2.39, 5.55 | 5.55 | 2 | -0.01 | 2.35, 5.63 | 5.63 | +0.08 |
| 10 | 1611 | +0.14 | 0.54, 4.77 | 4.77 | 1 | +0.15 | 0.52, 4.74 | 4.74 | -0.03 |
| 11 | 1612 | +0.21 | 3.97, 5.76 | 5.76 | 1 | +0.38 | 3.82, 5.57 | 5.57 | -0.19 |
| 12 | 1613 | +0.50 | 2.50, 7.38 | 7.38 | 1 | +0.40 | 2.41, 7.25 | 7.25 | -0.13 |
| 13 | 1614 | +0.38 | 5.11, 4.48 | 5.11 | 1 | +0.09 | 5.09, 4.43 | 5.09 | -0.02 |
| 14 | 1615 | +0.06 | 6.20, 4.43 | 6.20 | 1 | +0.02 | 6.17, 4.45 | 6.17 | -0.02 |
| 15 | 1616 | -0.10 | 7.16, 3.01 | 7.16 | 2 | -0.01 | 7.17, 2.99 | 7.17 | +0.01 |

At 0.75 GHz (3.0 GHz out)

| Sample | Seed | Null error before | Rise, fall pk-pk before | Worse edge before | Runs after | Null error after | Rise, fall pk-pk after | Worse edge after | Change |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | +0.26 | 7.32, 1.44 | 7.32 | 2 | -0.01 | 7.61, 1.12 | 7.61 | +0.28 |
| 1 | 1602 | -0.25 | 3.57, 5.41 | 5.41 | 2 | -0.01 | 3.55, 5.64 | 5.64 | +0.23 |
| 2 | 1603 | -0.12 | 5.22, 7.75 | 7.75 | 1 | -0.07 | 5.18, 7.75 | 7.75 | -0.00 |
| 3 | 1604 | -0.15 | 7.33, 4.79 | 7.33 | 1 | +0.13 | 7.09, 4.60 | 7.09 | -0.24 |
| 4 | 1605 | +0.22 | 2.71, 4.91 | 4.91 | 1 | -0.34 | 2.20, 4.92 | 4.92 | +0.01 |
| 5 | 1606 | -0.13 | 5.26, 4.69 | 5.26 | 1 | -0.24 | 5.24, 4.67 | 5.24 | -0.02 |
| 6 | 1607 | -0.12 | 6.37, 4.94 | 6.37 | 2 | -0.01 | 6.26, 4.93 | 6.26 | -0.11 |
| 7 | 1608 | -0.10 | 1.99, 2.38 | 2.38 | 1 | -0.38 | 1.95, 2.31 | 2.31 | -0.07 |
| 8 | 1609 | -0.35 | 5.83, 8.52 | 8.52 | 1 | +0.10 | 5.84, 8.03 | 8.03 | -0.49 |
| 9 | 1610 | -0.11 | 3.59, 6.37 | 6.37 | 1 | -0.10 | 3.59, 6.37 | 6.37 | -0.01 |
| 10 | 1611 | +0.11 | 0.68, 6.57 | 6.57 | 2 | +0.00 | 0.67, 6.42 | 6.42 | -0.16 |
| 11 | 1612 | +0.22 | 6.50, 6.39 | 6.50 | 2 | +0.00 | 6.75, 6.64 | 6.75 | +0.25 |
| 12 | 1613 | -0.02 | 2.63, 7.80 | 7.80 | 2 | -0.00 | 2.62, 7.79 | 7.79 | -0.01 |
| 13 | 1614 | -0.13 | 5.61, 5.26 | 5.61 | 2 | +0.01 | 5.61, 5.29 | 5.61 | -0.01 |
| 14 | 1615 | +0.04 | 7.28, 4.98 | 7.28 | 1 | +0.13 | 7.28, 4.89 | 7.28 | -0.00 |
| 15 | 1616 | +0.00 | 8.19, 3.26 | 8.19 | 2 | +0.01 | 8.19, 3.25 | 8.19 | -0.01 |

## Earlier runs

Both runs below are schematic figures at typical from `signoff sim signoff/dll.toml dj --corner tt`. The
first ran on commit a4056ac, before the interpolator was in the deck. The second ran on commit 8cc38d8,
which adds the interpolator's loads, from a clone of the work tree at that commit.

| Figure | Limit | Without the interpolator | With the interpolator |
|---|---|---|---|
| `pp_4g_ps`, worst of 16 at 4.0 GHz | 12 ps | 10.09 ps (seed 1603) | 10.08 ps (seed 1603) |
| `pp_3g_ps`, worst of 16 at 3.0 GHz | 16 ps | 12.57 ps (seed 1603) | 12.56 ps (seed 1603) |
| Median of the 16 at 4.0 and 3.0 GHz | | 5.12 and 6.33 ps | 5.11 and 6.34 ps |
| `supply_pp_ps`, 10 cycles, 40 periods an edge | 10 ps | 3.78 ps | 3.77 ps |
| Nominal period pk-pk at 4.0 GHz, rise and fall | | 0.07 and 0.09 ps | 0.06 and 0.10 ps |
| Nominal period pk-pk at 3.0 GHz, rise and fall | | 0.35 and 0.47 ps | 0.36 and 0.47 ps |
| Null control at 1.0 and 0.75 GHz (band 4 and 9) | | 0.3277 and 0.3420 V | 0.3280 and 0.3423 V |
| Line gain at the null, closing error a mV | | 2.17 and 2.90 ps | 2.17 and 2.90 ps |
| Runs, of which third runs | | 71, 2 | 71, 2 |
| `cpu_seconds` | | 12194 (203 minutes), 40 minutes of wall time | 13480 (225 minutes), 55 minutes of wall time |

The plan put the worst of 16 at 8 to 9.7 ps at 4.0 GHz from a stage sigma of 0.73 % and a combiner share
of 0.72 %, and the match bench's draw from its measured sigmas at a median of 8.2 ps and a 90th
percentile of 9.9 ps. The worst sample here, seed 1603, reads 10.09 ps on the falling edges, with its
closing period 5.9 ps short of the mean, and 2.36 ps on the rising edges. The two edges of the divided
clock take different pairs of taps, and each sample's worse edge differs.

The interpolator's loads made the line 0.6 ps longer at the same control and moved no sample's pk-pk
by more than 0.03 ps. The tables give each sample of the first run in ps. The closing period is given against the mean period
of its edge.

At 1.0 GHz (4.0 GHz out)

| Sample | Seed | Runs | Null error | Rise pk-pk | Fall pk-pk | Closing, rise | Closing, fall |
|---|---|---|---|---|---|---|---|
| 0 | 1601 | 2 | +0.40 | 6.24 | 3.23 | -0.82 | +1.78 |
| 1 | 1602 | 2 | +0.12 | 2.99 | 2.66 | +0.87 | +1.01 |
| 2 | 1603 | 2 | -0.07 | 2.36 | 10.09 | -0.79 | -5.89 |
| 3 | 1604 | 2 | -0.08 | 3.10 | 4.09 | -1.14 | +0.69 |
| 4 | 1605 | 2 | +0.36 | 7.89 | 2.46 | -0.74 | -0.92 |
| 5 | 1606 | 2 | -0.11 | 2.93 | 3.42 | -1.88 | -0.25 |
| 6 | 1607 | 2 | -0.10 | 8.77 | 4.94 | -3.34 | +1.46 |
| 7 | 1608 | 2 | -0.11 | 2.44 | 3.30 | -0.83 | -1.70 |
| 8 | 1609 | 2 | +0.03 | 5.64 | 6.15 | +0.76 | -2.36 |
| 9 | 1610 | 2 | -0.15 | 1.60 | 6.89 | -0.04 | +2.69 |
| 10 | 1611 | 2 | +0.15 | 3.77 | 3.34 | -1.27 | +0.57 |
| 11 | 1612 | 2 | +0.22 | 7.04 | 4.43 | +0.23 | -2.89 |
| 12 | 1613 | 3 | -0.02 | 2.80 | 4.02 | +1.49 | -1.60 |
| 13 | 1614 | 2 | +0.42 | 3.96 | 2.50 | +1.60 | +0.21 |
| 14 | 1615 | 2 | +0.07 | 6.30 | 4.17 | +0.57 | -1.73 |
| 15 | 1616 | 2 | -0.10 | 3.69 | 3.08 | +0.02 | +0.83 |

At 0.75 GHz (3.0 GHz out)

| Sample | Seed | Runs | Null error | Rise pk-pk | Fall pk-pk | Closing, rise | Closing, fall |
|---|---|---|---|---|---|---|---|
| 0 | 1601 | 2 | +0.26 | 8.70 | 4.09 | -1.42 | +2.35 |
| 1 | 1602 | 2 | -0.27 | 3.89 | 4.58 | +0.80 | +0.96 |
| 2 | 1603 | 2 | -0.12 | 3.61 | 12.57 | -0.19 | -6.75 |
| 3 | 1604 | 2 | -0.15 | 5.41 | 3.48 | -2.25 | +0.71 |
| 4 | 1605 | 2 | +0.22 | 7.97 | 3.57 | -1.15 | -1.03 |
| 5 | 1606 | 2 | -0.13 | 3.58 | 4.91 | -2.47 | +0.84 |
| 6 | 1607 | 2 | -0.12 | 11.00 | 6.04 | -4.59 | +2.31 |
| 7 | 1608 | 2 | -0.10 | 2.91 | 3.56 | -1.00 | -1.92 |
| 8 | 1609 | 2 | -0.33 | 6.98 | 8.42 | -0.19 | -2.83 |
| 9 | 1610 | 2 | -0.11 | 2.00 | 8.05 | +0.96 | +2.95 |
| 10 | 1611 | 2 | +0.11 | 3.97 | 4.12 | -1.21 | +1.06 |
| 11 | 1612 | 2 | +0.22 | 9.09 | 5.12 | -1.18 | -3.27 |
| 12 | 1613 | 3 | -0.02 | 2.82 | 5.42 | +1.70 | -2.38 |
| 13 | 1614 | 2 | -0.13 | 4.73 | 3.57 | +1.56 | -0.18 |
| 14 | 1615 | 2 | +0.03 | 7.25 | 4.87 | -0.35 | -1.87 |
| 15 | 1616 | 2 | -0.00 | 4.42 | 3.22 | +0.02 | -0.12 |

## Cost

The plan's share for this bench is 45 CPU minutes on the developers' machine, with one run a sample and
end and the null reached inside it. The bench now costs 92.0 CPU minutes in the run on commit e9c67e3,
against 113.7 in the run on commit 321dfed and 179.2 for the former bench, each on the same shared
machine. The former bench took 130.1 CPU minutes in the CI run with the cores to itself, so the same
ratio would put the bench near 67 CPU minutes there, an estimate. The share of 45 is not met.

| Runs | Runs on 321dfed | CPU seconds on 321dfed | Runs on e9c67e3 | CPU seconds on e9c67e3 |
|---|---|---|---|---|
| Lock points of the short line | | 158 | | 98 |
| Nominal nulls at 1.0 and 0.75 GHz | 2 and 3 | 200 and 432 | 2 and 2 | 204 and 324 |
| Samples with the loop at 1.0 and 0.75 GHz | 16 and 16 | 1645 and 2386 | 16 and 16 | 1554 and 2546 |
| Held second runs at 1.0 and 0.75 GHz | 5 and 8 | 507 and 1233 | 5 and 0 | 489 and 0 |
| Supply run | 1 | 258 | 1 | 307 |
| Whole bench | 51 | 6820 in 1957 s | 42 | 5520 in 1399 s |

The CPU seconds are those that each run's log line gives. The runs at 1.0 GHz did not change between the
two runs but for the second gate at rest, and they took 4 % less CPU in the second, and the supply run 19 % more, which is the
spread that the shared machine adds. At 0.75 GHz a loop run took 159 CPU seconds against 149, for a run
15 % longer, and the 8 held second runs and one nominal run are gone, 1181 CPU seconds less. The lock
points took 60 CPU seconds less, with no stopped tries.

A run at 1.0 GHz spans 0.3 ns and 4.46 periods, three launches of fill, one measured cycle and a tail of
0.52 of a period (0.6 before commit 98cdcde). A run at 0.75 GHz spans 0.3 ns and 7.46 periods, five
launches of fill and two measured cycles. The fill is set by the start of the bias (see Start of the runs) and at 0.75 GHz by the second
step, and the held second runs at 1.0 GHz by the spread of the first launch's offset from sample to
sample (see Null loop), which the fifth round on the cost turns into continued runs. What is left is below.

| Way to a lower cost | What it takes |
|---|---|
| The second step at 1.0 GHz too, on launch 2 (+0.22 to +0.33 ps from the settled gap in the held runs) | a run measured from launch 5, 40 % longer, for 5 held runs of 16. It would cost more, and has not been run |
| A hold that keeps the ripple of vbn and vbp, so that the held line matches the free one at 0.75 GHz | a shorter fill at 0.75 GHz and a smaller offset. It has not been tried |

Neither the operating point nor a start from saved node voltages could shorten the fill (see above).

## CI run after the pulse generator change

The CI run at commit beb559d (`.ci/run` on a clean clone, schematic) ran the bench after the pulse
generator took gate loads for its width. It gave a worst of 16 of 7.38 ps at 4.0 GHz (seed 1613) and
8.52 ps at 3.0 GHz (seed 1609), medians of 5.49 and 6.54 ps, and 3.78 ps over ten reference cycles in
the supply run, in 130.1 CPU minutes with the cores to itself. The runs by hand above used the earlier
pulse generator.

## CI run with the null loop

The CI run at commit f0109c1 (`.ci/run` on a clean clone with an empty HOME, schematic) ran the bench in
42 ngspice runs and 97.8 CPU minutes. It gave a worst of 16 of 7.25 ps at 4.0 GHz (seed 1613) and 8.18 ps
at 3.0 GHz (seed 1616), medians of 5.59 and 6.73 ps, and 3.77 ps over ten reference cycles in the supply
run. These are the figures of the run on commit e9c67e3 above. The bench's runs waited for free processor
slots behind the loop bench's chain for most of the run's first half.

A CI run at commit b3aedb4 before it stopped in this bench. Two samples asked for the same bias point at
once, both runs used one run folder, and one ngspice run read the `.spiceinit` while the other rewrote it,
so it ran without the kit's models and failed. Each bias point now runs once under its own lock, and a
test with a stand-in for ngspice checks that six requests for one point make one run.

## Third round on the cost, tried and not kept

The runs below were made by hand at tt (schematic) on the work tree of commit 6fc4efa, each by a script
that wrote the bench's own run files with one change, nominal devices, the control held at the nominal
null and the loop at rest, eight launches a run. The bench's code stays as it was, because the whole
bench was not run on the cheaper form in the time given. Gaps are the closing error of each launch in ps.

| Try | 1.0 GHz, launches 0 to 6 | 0.75 GHz, launches 0 to 6 | What it shows |
|---|---|---|---|
| The bench's hold, released over 200 ps at launch 1.5 | -0.01 +1.16 +0.69 +0.38 +0.42 +0.40 +0.41 | +4.14 +3.49 +2.11 +0.13 -0.21 -0.29 -0.29 | the table of Start of the runs again |
| The bias's own nodes released at launch 0, vbn and vbp held to 1.5 | -0.01 +1.28 +0.72 +0.39 +0.42 +0.40 +0.41 | +4.14 +3.50 +2.12 +0.13 -0.21 -0.29 -0.29 | the hold of the bias's own nodes does not matter |
| vbn and vbp free from the start, `.ic` only | no whole launch, vbp at 0.69 V after 20 ps | the same | the start draws charge from vbp, which recovers over about 1.5 ns |
| vbn and vbp held through a low-pass servo of 5 or 10 mS from 150 ps, so the ripple stays | +2.79 +3.97 +1.12 +0.44 +0.44 +0.41 +0.41 | +5.24 +4.09 +1.98 +0.11 -0.21 -0.29 -0.29 | worse. vbp moved by 17 to 21 mV pk-pk over launch 0, the tail of the start |
| Release over one whole period from launch 1.5 | -0.01 -1.30 -0.36 +0.43 +0.41 +0.40 +0.41 | +4.14 -3.44 -0.62 -0.36 -0.30 -0.30 -0.29 | no dip of vbp at the release, and launch 4 within 0.01 ps at 0.75 GHz, but launch 2 lies inside the release |

The held bias runs without the ripple of vbn and vbp, which is 6 mV pk-pk on each at 0.75 GHz when free
and 1 to 3.5 mV when held. The fast release left vbp 1.3 mV low over launch 1 at 0.75 GHz, and the bias
took about three launches to recover, which sets the fill there.

With the release over a whole period, the bench's own runs (`build/venv/bin/python benches/dj.py
--samples 3 --cycles 3 --workers 8`, 0.75 GHz measured from launch 4) stopped on the held-control check,
because the second step at launch 2 ends 0.6 of a period before launch 4 and the check starts a period
before it. The nominal run from the lock point at 1.0 GHz then read +0.47, +0.54 and +0.54 ps over
launches 3 to 5, 0.07 ps off at launch 3 against 0.03 ps with the fast release. The longer release saves
no launch at either end, so it was not kept.

A start of the reference at 150 ps in place of 300 ps (`build/exp` script with the bench's own nominal
null, 1.0 GHz) broke the nominal null. The first launch read -3.4 ps in place of -20.7 ps from the lock
point, and three runs did not reach the null. At 150 ps the falling wave that the `uic` start sends down
the line has not passed taps 4 to 8 (tap 5 at 0.60 V), so it meets launch 0.

Three changes that remove time points without a coarser step were measured and then run together in the
bench by hand (`build/venv/bin/python benches/dj.py --samples 3 --workers 8`, commit 5d3306c, on a
machine with no other runs). Every figure of the nominal nulls, the three samples at both ends and the
supply run came out as in the CI run at f0109c1 within 0.001 ps, the supply run 3.772 against 3.77 ps,
and it took 1368 CPU seconds in 533 s.

| Change | Cost | Result |
|---|---|---|
| `.options klu` in the deck (the deck runs no .noise) | 125 and 127 CPU seconds against 131 and 137 at 1.0 GHz, 126 and 137 against 140 and 146 at 0.75 GHz, four runs side by side | the same iterations and time points, every gap equal within 0.001 ps, about 7 % less CPU |
| A run tail of 0.52 periods in place of 0.6 | 0.08 of a period a run, about 1.7 % | the clk_out window that the measurement reads ends 0.41 of a period after the reference edge of the launch after the measured ones, its last edge 0.35, and the run stops 0.46 after it (see Fourth round on the cost) |
| The supply run filled for three launches in place of four | 1 ns of 14.8 ns | 3.772 ps against 3.77 ps |

Together these would take about 10 % off the bench, near 83 CPU minutes on the CI run's 97.8, an
estimate. The whole bench was not run on them, so they are not in the bench. The fill sets about two
thirds of each run, and the loop cannot read the first gap before launch 1 starts, so even a hold with no
release transient and measured launches from launch 2 at both ends would leave the bench near 57 CPU
minutes by the same rates, an estimate. The share of 45 needs a cheaper time point or fewer runs.

## Fourth round on the cost, the shorter tail and supply fill

The bench of commit 98cdcde takes two changes of the third round. A run ends 0.52 of a period after its
measured cycles in place of 0.6, and the supply run measures from launch 3 in place of launch 4. The deck
keeps the Sparse 1.3 solver, because the kit notes say not to select KLU.

The shorter tail still holds every edge that the measurement reads. The table gives the latest times of
the 42 runs of the run below, in periods after the reference edge of the launch after the measured ones,
from a script that reads each run folder with the bench's own measurement functions. The measurement stops
the bench when a waveform ends before its clk_out window does.

| End | Last clk_out edge read (tap 1 of that launch) | End of the clk_out window | End of the run | Time left after the window |
|---|---|---|---|---|
| 1.0 GHz, 23 runs and the supply run | 0.349 | 0.408 | 0.458 | 50 ps |
| 0.75 GHz, 18 runs | 0.323 | 0.384 | 0.457 | 97 ps |

At the other end the window opens 0.15 to 0.16 of a period after the reference edge of the first measured
launch at 1.0 GHz and 0.13 at 0.75 GHz, which the tail does not move.

The supply run now measures from launch 3, which lies within 0.03 ps of the settled gap with the control
held (see Start of the runs), as the samples at 1.0 GHz do. Its ten measured cycles start at 3.24 ns in
place of 4.24 ns, so they fall on a stretch of the 100 MHz sine 1 ns earlier. They still span one whole
period of the sine.

### Results

The run is a schematic figure at typical from `signoff sim signoff/dll.toml dj --corner tt` on commit
98cdcde, beside other benches of other work trees on the shared processor slots. The load average read 8.0
both times it was looked at during the run. The CI run at f0109c1 gave the worst of 16, the medians and the
supply figure of the run on commit e9c67e3 (see CI run with the null loop), and this note holds no seed
table of the CI run itself. The CI columns below therefore hold the figures of the run on commit e9c67e3.
At 1.0 GHz they come from the table of Results before and after the null loop, which the run on e9c67e3
repeated within 0.005 ps, and at 0.75 GHz from the table of Results with the second step at 0.75 GHz.

| Figure | Limit | CI run at f0109c1 | Run on 98cdcde |
|---|---|---|---|
| `pp_4g_ps`, worst of 16 at 4.0 GHz | 12 ps | 7.25 ps (seed 1613) | 7.249 ps (seed 1613) |
| `pp_3g_ps`, worst of 16 at 3.0 GHz | 16 ps | 8.18 ps (seed 1616) | 8.176 ps (seed 1616) |
| Median of the 16 at 4.0 and 3.0 GHz | | 5.59 and 6.73 ps | 5.594 and 6.729 ps |
| `supply_pp_ps`, 10 cycles, 40 periods an edge | 10 ps | 3.77 ps | 3.772 ps |
| ngspice runs of the nominal nulls, samples and supply | | 42 | 42 (4 nominal, 32 loop runs, 5 held runs, 1 supply) |
| `cpu_seconds` | | 97.8 CPU minutes | 6021 (100.3 CPU minutes) in 1354 s of wall time |

Every sample's null error and pk-pk agrees with the CI columns within 0.01 ps, the rounding of those
tables, and the worse edge of every sample within 0.005 ps. No sample moved by more than 0.05 ps. The
nominal nulls, lock points, line gains, launch offsets and the 5 held runs at 1.0 GHz (seeds 1602, 1604,
1609, 1610 and 1616) came out as in the run on e9c67e3.

In the log of this run the figure line of `null_error_3g_s03_ps` shares its line with a log line of another
run, because the figure lines and the runs' log lines come from different threads. Its value, 0.280195 ps,
is whole and agrees with the sample's own printed line. The benches now write every line whole (note on figure lines joined to
log lines).

At 1.0 GHz (4.0 GHz out)

| Sample | Seed | Runs, CI | Null error, CI | Rise, fall pk-pk, CI | Worse edge, CI | Runs | Null error | Rise, fall pk-pk | Worse edge | Change |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | 1 | -0.10 | 5.88, 0.34 | 5.88 | 1 | -0.10 | 5.88, 0.34 | 5.88 | 0.00 |
| 1 | 1602 | 2 | +0.04 | 1.92, 5.62 | 5.62 | 2 | +0.04 | 1.92, 5.62 | 5.62 | 0.00 |
| 2 | 1603 | 1 | +0.46 | 4.69, 6.54 | 6.54 | 1 | +0.46 | 4.69, 6.54 | 6.54 | 0.00 |
| 3 | 1604 | 2 | -0.01 | 4.89, 4.57 | 4.89 | 2 | -0.02 | 4.89, 4.56 | 4.89 | 0.00 |
| 4 | 1605 | 1 | +0.02 | 2.61, 3.94 | 3.94 | 1 | +0.02 | 2.61, 3.94 | 3.94 | 0.00 |
| 5 | 1606 | 1 | -0.42 | 3.91, 2.07 | 3.91 | 1 | -0.42 | 3.91, 2.07 | 3.91 | 0.00 |
| 6 | 1607 | 1 | +0.08 | 4.11, 3.63 | 4.11 | 1 | +0.08 | 4.11, 3.63 | 4.11 | 0.00 |
| 7 | 1608 | 1 | -0.04 | 1.41, 1.63 | 1.63 | 1 | -0.04 | 1.41, 1.63 | 1.63 | 0.00 |
| 8 | 1609 | 2 | -0.03 | 2.33, 6.63 | 6.63 | 2 | -0.03 | 2.33, 6.63 | 6.63 | 0.00 |
| 9 | 1610 | 2 | -0.01 | 2.35, 5.63 | 5.63 | 2 | -0.01 | 2.35, 5.63 | 5.63 | 0.00 |
| 10 | 1611 | 1 | +0.15 | 0.52, 4.74 | 4.74 | 1 | +0.15 | 0.51, 4.74 | 4.74 | 0.00 |
| 11 | 1612 | 1 | +0.38 | 3.82, 5.57 | 5.57 | 1 | +0.38 | 3.82, 5.57 | 5.57 | 0.00 |
| 12 | 1613 | 1 | +0.40 | 2.41, 7.25 | 7.25 | 1 | +0.40 | 2.41, 7.25 | 7.25 | 0.00 |
| 13 | 1614 | 1 | +0.09 | 5.09, 4.43 | 5.09 | 1 | +0.09 | 5.09, 4.43 | 5.09 | 0.00 |
| 14 | 1615 | 1 | +0.02 | 6.17, 4.45 | 6.17 | 1 | +0.02 | 6.17, 4.45 | 6.17 | 0.00 |
| 15 | 1616 | 2 | -0.01 | 7.17, 2.99 | 7.17 | 2 | -0.01 | 7.17, 2.99 | 7.17 | 0.00 |

At 0.75 GHz (3.0 GHz out)

| Sample | Seed | Runs, CI | Null error, CI | Rise, fall pk-pk, CI | Worse edge, CI | Runs | Null error | Rise, fall pk-pk | Worse edge | Change |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | 1 | +0.12 | 7.44, 1.20 | 7.44 | 1 | +0.12 | 7.44, 1.20 | 7.44 | 0.00 |
| 1 | 1602 | 1 | -0.00 | 3.54, 5.60 | 5.60 | 1 | -0.00 | 3.54, 5.60 | 5.60 | 0.00 |
| 2 | 1603 | 1 | +0.13 | 4.92, 7.74 | 7.74 | 1 | +0.13 | 4.92, 7.74 | 7.74 | 0.00 |
| 3 | 1604 | 1 | +0.28 | 6.91, 4.44 | 6.91 | 1 | +0.28 | 6.91, 4.44 | 6.91 | 0.00 |
| 4 | 1605 | 1 | -0.06 | 2.32, 4.87 | 4.87 | 1 | -0.06 | 2.32, 4.87 | 4.87 | 0.00 |
| 5 | 1606 | 1 | +0.16 | 5.28, 4.67 | 5.28 | 1 | +0.16 | 5.28, 4.67 | 5.28 | 0.00 |
| 6 | 1607 | 1 | +0.15 | 6.07, 4.91 | 6.07 | 1 | +0.15 | 6.07, 4.91 | 6.07 | 0.00 |
| 7 | 1608 | 1 | +0.15 | 1.97, 2.38 | 2.38 | 1 | +0.15 | 1.97, 2.38 | 2.38 | 0.00 |
| 8 | 1609 | 1 | +0.21 | 5.82, 7.90 | 7.90 | 1 | +0.21 | 5.82, 7.90 | 7.90 | 0.00 |
| 9 | 1610 | 1 | +0.24 | 3.57, 6.64 | 6.64 | 1 | +0.24 | 3.57, 6.64 | 6.64 | 0.00 |
| 10 | 1611 | 1 | +0.03 | 0.66, 6.38 | 6.38 | 1 | +0.03 | 0.66, 6.38 | 6.38 | 0.00 |
| 11 | 1612 | 1 | -0.10 | 6.82, 6.70 | 6.82 | 1 | -0.10 | 6.82, 6.70 | 6.82 | 0.00 |
| 12 | 1613 | 1 | -0.13 | 2.45, 7.58 | 7.58 | 1 | -0.13 | 2.45, 7.58 | 7.58 | 0.00 |
| 13 | 1614 | 1 | +0.00 | 5.59, 5.26 | 5.59 | 1 | +0.00 | 5.59, 5.26 | 5.59 | 0.00 |
| 14 | 1615 | 1 | +0.04 | 7.25, 4.95 | 7.25 | 1 | +0.04 | 7.25, 4.95 | 7.25 | 0.00 |
| 15 | 1616 | 1 | +0.17 | 8.18, 3.28 | 8.18 | 1 | +0.17 | 8.18, 3.28 | 8.18 | 0.00 |

### Cost

The CPU seconds are those that each run's log line gives. This note does not hold the CI run's CPU
seconds by group, so the table sets this run beside the run on commit e9c67e3 (see Cost), which also
shared the machine with other benches.

| Runs | Runs on e9c67e3 | CPU seconds on e9c67e3 | Runs on 98cdcde | CPU seconds on 98cdcde |
|---|---|---|---|---|
| Lock points of the short line | | 98 | | 97 |
| Nominal nulls at 1.0 and 0.75 GHz | 2 and 2 | 204 and 324 | 2 and 2 | 184 and 296 |
| Samples with the loop at 1.0 and 0.75 GHz | 16 and 16 | 1554 and 2546 | 16 and 16 | 1727 and 2860 |
| Held second runs at 1.0 and 0.75 GHz | 5 and 0 | 489 and 0 | 5 and 0 | 544 and 0 |
| Supply run | 1 | 307 | 1 | 314 |
| Whole bench | 42 | 5520 in 1399 s | 42 | 6021 in 1354 s |

The bench took 100.3 CPU minutes against 97.8 in the CI run and 92.0 in the run on e9c67e3. The two
changes take about 4.8 ns of 312 ns of simulated time off the bench, about 1.5 %, which is less than the
spread that the shared machine adds. A loop run at 1.0 GHz took 108 CPU seconds here against 97 on
e9c67e3 for a run 1.7 % shorter. The 42 runs took 214770 time points. The share of 45 CPU minutes is not
met.

## Fifth round on the cost, continued runs

The bench of commit 6bba09d continues a sample's first run through ngspice's pipe where the loop left the
sample outside the 0.5 ps null tolerance, in place of a held second run from time zero (see Continued
runs). The deck gains `Itrim`, a current source into vloop that stays at zero in every batch run. The time
step, the 200 steps an output cycle, the null tolerance, the control check (LOOP_HELD), the measured
cycles, the 16 seeds, every load of the deck and the Sparse 1.3 solver stay as they were.

The nominal runs, the supply run, every first run up to its halt and any held run that remains take the
same time points and give the same figures as before. Only a sample that goes on moves, by the difference
between its held run and its continued part.

### Check by hand

The run `SPICE_SLOT_FOLDER=/work/slots build/venv/bin/python benches/dj.py --samples 3 --workers 6` on the
work tree just before commit 6bba09d, with the same bench code, took 2299 CPU seconds in 886 s of wall time
(schematic, tt). Its lock points, nominal nulls, supply run (3.7721 ps), samples 0 and 2 at both ends and
sample 1 at 0.75 GHz gave every printed figure of the CI run at bb372ca. Seed 1602 at 1.0 GHz went on from
+0.681 ps at 0.32746 V to 0.32714 V and read +0.073 ps, with 1.900 and 5.648 ps on the rising and falling
edges, against +0.037 ps, 1.919 and 5.620 ps in the held run of the CI run. Its one run took 236 CPU
seconds against 162 and 165 for the two runs of the CI run.

### Fewer launches at 0.75 GHz, not kept

The table gives the gap of launches 3 to 6 in the 16 first runs at 0.75 GHz of the CI run at bb372ca, read
from its run folders with the bench's own measurement functions, in ps.

| Launch | 3 | 4 | 5 | 6 |
|---|---|---|---|---|
| Range over the 16 samples | -0.430 to +0.886 | -0.125 to +0.346 | -0.133 to +0.281 | -0.123 to +0.279 |
| Launch less the mean of launches 5 and 6 | -0.30 to +0.72 | +0.003 to +0.100 | | |

Launch 4 lies within 0.1 ps of the two measured launches, so a run measured over launches 4 and 5 would
give nearly the same figures a period sooner, 13 % of a run at 0.75 GHz. It cannot pass the control
check. The second step reads the gap that ends on tap 0 of launch 3, and the control check of a run
measured from launch 4 starts a period before tap 0 of launch 4, on that same edge, so the second step
always lies inside it. Without the second step the first launch's offset spreads over 3.86 to 6.64 ps
from sample to sample in the same runs, and most samples would go on for four more launches. Neither
form was run.

At 1.0 GHz the bench could decide on launch 2, a launch sooner, and measure a continued part from launch
5. Launch 2 less launch 3 spread over +0.16 to +0.35 ps in the same CI run's first runs, larger where the
first step was larger, so launch 2 with the nominal run's +0.31 ps would have put seed 1603 (+0.463 ps) outside the tolerance and seed
1616 (-0.505 ps) inside it. The bench therefore decides on the measured closing error, as the held runs
did.

### Results

The run is a schematic figure at typical from `SPICE_SLOT_FOLDER=/work/slots signoff sim signoff/dll.toml dj
--corner tt` on commit 6bba09d, beside other work on the shared processor slots (load average 8 while
it ran), in 1768 s of wall time. The CI run is the run at bb372ca with the cores halved, read from its
log.

| Figure | Limit | CI run at bb372ca | Run on 6bba09d |
|---|---|---|---|
| `pp_4g_ps`, worst of 16 at 4.0 GHz | 12 ps | 7.249 ps (seed 1613) | 7.249 ps (seed 1613) |
| `pp_3g_ps`, worst of 16 at 3.0 GHz | 16 ps | 8.176 ps (seed 1616) | 8.176 ps (seed 1616) |
| Median of the 16 at 4.0 and 3.0 GHz | | 5.594 and 6.729 ps | 5.609 and 6.729 ps |
| `supply_pp_ps`, 10 cycles, 40 periods an edge | 10 ps | 3.772 ps | 3.772 ps |
| ngspice runs of the nominal nulls, samples and supply | | 42 (4 nominal, 32 loop runs, 5 held runs, 1 supply) | 37 (4 nominal, 32 loop runs of which 5 continued, 1 supply) |
| `cpu_seconds` | | 8794 (146.6 CPU minutes) in 3446 s | 7270 (121.2 CPU minutes) in 1768 s |

The lock points, the nominal nulls with their line gains and launch offsets, the supply run, all 16
samples at 0.75 GHz and the 11 samples at 1.0 GHz that met the null in their first run gave every
printed figure of the CI run. The 5 samples that missed at 1.0 GHz went on in their first run, as in the
check of Continued runs, and each moved by 0.036 ps or less. Seed 1602 at +0.028 ps is the ninth of the
16 at 4.0 GHz, so the median moved by half of that. The worst of 16 at both ends did not move.

At 1.0 GHz (4.0 GHz out)

| Sample | Seed | Runs, CI | Null error, CI | Rise, fall pk-pk, CI | Worse edge, CI | Runs | Continued | Null error | Rise, fall pk-pk | Worse edge | Change |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1601 | 1 | -0.10 | 5.88, 0.34 | 5.88 | 1 | no | -0.10 | 5.88, 0.34 | 5.88 | 0.000 |
| 1 | 1602 | 2 | +0.04 | 1.92, 5.62 | 5.62 | 1 | yes | +0.07 | 1.90, 5.65 | 5.65 | +0.028 |
| 2 | 1603 | 1 | +0.46 | 4.69, 6.54 | 6.54 | 1 | no | +0.46 | 4.69, 6.54 | 6.54 | 0.000 |
| 3 | 1604 | 2 | -0.01 | 4.89, 4.57 | 4.89 | 1 | yes | -0.00 | 4.90, 4.56 | 4.90 | +0.006 |
| 4 | 1605 | 1 | +0.02 | 2.61, 3.94 | 3.94 | 1 | no | +0.02 | 2.61, 3.94 | 3.94 | 0.000 |
| 5 | 1606 | 1 | -0.42 | 3.91, 2.07 | 3.91 | 1 | no | -0.42 | 3.91, 2.07 | 3.91 | 0.000 |
| 6 | 1607 | 1 | +0.08 | 4.11, 3.63 | 4.11 | 1 | no | +0.08 | 4.11, 3.63 | 4.11 | 0.000 |
| 7 | 1608 | 1 | -0.04 | 1.41, 1.63 | 1.63 | 1 | no | -0.04 | 1.41, 1.63 | 1.63 | 0.000 |
| 8 | 1609 | 2 | -0.03 | 2.33, 6.63 | 6.63 | 1 | yes | -0.02 | 2.35, 6.64 | 6.64 | +0.008 |
| 9 | 1610 | 2 | -0.01 | 2.35, 5.63 | 5.63 | 1 | yes | -0.01 | 2.38, 5.67 | 5.67 | +0.036 |
| 10 | 1611 | 1 | +0.15 | 0.51, 4.74 | 4.74 | 1 | no | +0.15 | 0.51, 4.74 | 4.74 | 0.000 |
| 11 | 1612 | 1 | +0.38 | 3.82, 5.57 | 5.57 | 1 | no | +0.38 | 3.82, 5.57 | 5.57 | 0.000 |
| 12 | 1613 | 1 | +0.40 | 2.41, 7.25 | 7.25 | 1 | no | +0.40 | 2.41, 7.25 | 7.25 | 0.000 |
| 13 | 1614 | 1 | +0.09 | 5.09, 4.43 | 5.09 | 1 | no | +0.09 | 5.09, 4.43 | 5.09 | 0.000 |
| 14 | 1615 | 1 | +0.02 | 6.17, 4.45 | 6.17 | 1 | no | +0.02 | 6.17, 4.45 | 6.17 | 0.000 |
| 15 | 1616 | 2 | -0.01 | 7.17, 2.99 | 7.17 | 1 | yes | -0.01 | 7.16, 3.00 | 7.16 | -0.007 |

Each continued sample landed where its held run had, within 0.7 µV of control (about 0.002 ps of line),
and its control moved by less than 0.1 µV over its measured launches. Its change follows its closing
period. Seed 1602 read +0.07 ps against +0.04 ps, and its falling pk-pk,
whose closing period is the longest period (+3.03 ps against the mean), rose by about as much. Seed 1610
read the same null error, and its falling pk-pk rose by 0.035 ps, the difference between a line settled
from the ramp after the release and one held from the start, which the table of Continued runs also
shows for that seed.

### Cost

The CPU seconds are those that each run's log line gives. This run's machine ran the unchanged runs
faster than the CI run did, the 11 first runs at 1.0 GHz that met the null in 1484 against 1757 CPU
seconds and the 0.75 GHz runs in 3889 against 4578, both 0.85 of the CI run.

| Runs | Runs, CI at bb372ca | CPU seconds, CI | Runs on 6bba09d | CPU seconds on 6bba09d |
|---|---|---|---|---|
| Lock points of the short line | | 154 | | 142 |
| Nominal nulls at 1.0 and 0.75 GHz | 2 and 2 | 262 and 435 | 2 and 2 | 238 and 401 |
| First runs at 1.0 GHz that met the null | 11 | 1757 | 11 | 1484 |
| Samples that missed at 1.0 GHz | 5 first runs and 5 held runs | 759 and 806 | 5 continued runs | 1110 |
| Samples at 0.75 GHz | 16 | 4143 | 16 | 3488 |
| Supply run | 1 | 478 | 1 | 408 |
| Whole bench | 42 | 8794 in 3446 s | 37 | 7270 in 1768 s |

The 5 samples that missed took 1110 CPU seconds against 1565 in the CI run. At the 0.85 of this run's
machine the CI run's 1565 would read about 1330, so the change itself saves about 220 CPU seconds here,
about 3 % of the bench, an estimate. A continued run spans 7.76 ns against 9.52 ns for a first run and a
held run, and took 6360 time points against 7836 for the two runs. The whole bench read 121.2 CPU
minutes here against 146.6 in the CI run, most of it the faster machine. The share of 45 CPU minutes
(about 77 here) is not met. The 0.75 GHz runs, 48 % of the bench here, keep their five launches of fill
(see Fewer launches at 0.75 GHz, not kept).
