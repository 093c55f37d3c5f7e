# Phase-domain model

The phase-domain model (`model/phase_domain.py`) describes the loop one reference cycle at a time. It takes its figures from block simulations of the corner, so it can run cold starts, band searches and lock times that would cost hours on transistors. The model bench, the loop bench and the logic bench all use the same module.

## Detector word

The detector samples taps 1, 2, 3, 5, 6 and 7, and tap 8 as the early bit, at the rising edge of buffered tap 0. With a line delay D, a reference of period T and duty d, tap k at that moment shows the reference level k·D/8 earlier:

    bit(k) = 1 when frac(-k·D / (8·T)) < d

The line reads one period when taps 1, 2, 6 and 7 read 0, 0, 1, 1 and taps 3 and 5 do not read 1, 0. You can check the rule against these lines.

| Duty | One period read from | to | Never read from |
|---|---|---|---|
| 40 % | 0.80 T | 1.14 T | 1.15 T to 8.5 T |
| 50 % | 0.67 T | 1.14 T | 1.15 T to 8.5 T |
| 60 % | 0.54 T | 1.14 T | 1.15 T to 8.5 T |

A line from 1 - d to one period gives a thermometer code on taps 1 to 8 (zeros, then ones) with tap 8 high, and no line from just above one to two periods does, which is how `reads_short` tells short from long. A still shorter line reads all zeros (no delay), which the band search takes as long. A line whose stage delay is too large a share of the high or the low reference pulse swallows that pulse. The model bench measures the largest share that passes (the swallow ratio) for each band the search can keep, at the slow rail and for each pulse, and the model applies it at every control. Other bands use the typed-in share of 0.5. A swallowing line returns the word 111111 with early 0, which reads long. On transistors tap 0 keeps toggling while the later taps stick at one level, so the flops read all zeros (40 % duty) or all ones (60 % duty), and neither reads short.

## Loop recursion

The line delay of band b at control v is D(b, v), interpolated in log delay between the measured points. The phase error of cycle n is the time from tap 8 to the next tap 0:

    e(n) = T - D(n)

A positive error means a short line. The pump moves the control by the up time minus the down time, each times its own current, over the loop capacitance C. Linearised at a lock point this gives

    e(n+1) = (1 - G)·e(n),   G = Kdl·Icp / C

where Kdl = -dD/dv and Icp is the mean of the up and down currents. G is the share of the error corrected in one cycle. G does not depend on the reference frequency.

The line does not take a change of the control at once, because vbn and vbp settle through the load of all sixteen stages. The model carries the bias shares h1, h2, ... hm that the model bench measures: a change of the control since the last launch passed tap 4 reaches the next launch with the share h1, the launch after it with h2, and the launch m on with all of it. With w0 = h1 and wk = hk+1 - hk the recursion is

    e(n+1) = e(n) - G·(w0·e(n) + w1·e(n-1) + ... )

and the error falls by the largest root r of z^m - z^(m-1) + G·(w0·z^(m-1) + w1·z^(m-2) + ...) a cycle. The model's decay gain is 1 - r, which is G when h1 = 1. A correction that reaches the line in part on later launches decays faster than G, because the later part acts on the larger error of an earlier cycle.

The bandwidth is the larger of G and 1 - r, times fref/2π. It stands for how fast the loop removes an error, which is what the bandwidth limit bounds, and with the shares a stable loop removes it at 1 - r, which is higher than G where the first share is under 1. Where G is so large that the shares make the loop ring or grow, 1 - |r| falls and no longer tells how fast the loop corrects, so G stays the bound. The figure thus never reads under G·fref/2π, the figure before the shares. The model applies the shares measured at 0.75 GHz at every reference frequency.

## Phase detector and pump

The plant runs the PFD as events inside each cycle. The tap 0 edge sets up, the tap 8 edge sets dn, and when both are high they clear together after the reset width, so both carry the reset pulse. An edge that arrives during the reset pulse is lost. The delay of an edge is taken when it passes tap 4, the middle of the line.

After pd_en rises, the first tap 4 edge releases the PFD, so the first pair is line edge n against reference edge n+1. A low pd_en clears the PFD at once. While the reference is stopped no edge enters the line, edges already inside still arrive, and the pump keeps the outputs that the PFD left until pd_en falls. The presets pull the control to vdd/2 and 0.7·vdd with a first-order time constant.

| Plant input | Meaning |
|---|---|
| band | Band code, 0 is the fastest |
| pd_en | Enables the PFD, clears it at once when low |
| mode | Accepted and kept. The model pairs edges as the retimed enable does in either mode |
| preset_mid, preset_fast | Pull the control voltage to mid-window or to the fast end |

| Plant output | Meaning |
|---|---|
| vctrl, delay | Control voltage and line delay after the step |
| phase_error | e(n) of the latest edge whose delay is known, in seconds |
| bits, early, silent | Detector word sampled at the start of the step, and the swallowed-pulse flag |
| outside | Control outside the window from 0.2 V to vdd - 0.2 V |
| up_long | Up time minus down time longer than a sixteenth of a period in the step |
| up, dn, reference_running | PFD outputs at the end of the step, and the reference state |

## Start-up sequence

`Sequence` drives the plant as the logic's sequencer does, one logic clock edge (eight reference cycles) a call, with the register updates of the sequencer at each edge. Reset is released when the run starts, and the first logic edge comes one whole logic cycle later, which is the latest it can come. The word reaches the sequencer through the two-flop synchroniser, so the word used at edge k is the one sampled at edge k - 2. The latencies below are those of the logic, counted in logic clock edges from reset release.

| Phase | Logic cycles | Ends at edge |
|---|---|---|
| Reset synchroniser | 2 | 2 |
| Enable synchroniser, then idle to mid preset | 3 | 5 |
| Mid preset | 3 | 8 |
| Band search, four steps of set, settle, synchronise and decide | 12, or 15 when it ends at code 0 | 20 |
| Fast preset, PFD off | 4 | 24 |
| Arming after PFD enable | 16 | 40 |
| Lock flag, at the earliest | 1 | 41 |

The lock count runs from the PFD enable, so it overlaps the arming. Lock is set once the checks are armed and the last 16 words read one period with the control inside its window and no long pump pulses. The lock port then crosses to pclk through two flops, which the lock time counts as two cycles of the slowest pclk (25 MHz, 80 ns).

After arming, a wrong word for two logic cycles, or 16 cycles with the control outside the window or with long up pulses, is a failed start. The first repeats the fast preset and the PFD start. The second reruns the band search, or stops with the calibration-failure flag when the search ended at code 0 or 15 still pointing outward. After lock, a wrong word for two cycles restarts the PFD, and the control outside its window or long pulses for 16 cycles rerun the search. The search keeps the slowest band whose line reads short at the mid preset, with the logic's decode of a short line (`logic_reads_short`).

## Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice transients are noiseless. The model counts four sources at the edge of tap 7, the latest output tap.

| Source | How it reaches the edge |
|---|---|
| Stage white noise | Each stage adds σ² = ∫Γ(t)²·S/2 dt on its falling internal node and its rising output, with Γ the edge shift per charge from the kick run and S the white current noise of the stage's own N or P path. Eight stages add in power |
| Stage flicker noise | Moves every stage's delay, (∫Γ dt)²·K/f a stage, eight stages in power, high-passed by the loop |
| Bias noise | Moves all stages at once, so the amplitudes of the eight stages add. One noise run weighs the N and P path currents by their sensitivity areas, which keeps the correlation of the two paths. High-passed by the loop |
| Pump noise | Charge noise during the reset pulse, ΔL(z) = -Kdl·Q(z) / (C·(z - 1 + G)) |

The loop leaves a line disturbance with the high pass |(z - 1)/(z - 1 + G)|², with z = exp(j2πf/fref). An edge that reaches tap 7 averages line noise over 7/8 of a period, which adds the weight sinc²(f·7T/8). Each density is integrated from 100 kHz to 2 GHz. Line noise above 2 GHz is still counted, because every edge samples it and folds it down. Noise of the combiner, divider and output buffer is not counted, and neither is the reference's own jitter.

## Block benches

`benches/model_bench.py` measures the parameters at the corner through the sign-off header and netlists. You run it by hand with `build/venv/bin/python benches/model_bench.py --corner tt`, and with `--nominal` for the typed-in figures without simulation. It runs two ngspice decks at a time, and `MODEL_WORKERS=1` makes it run one.

| Bench | What it runs | Gives |
|---|---|---|
| Short line | Stage 0 from the reference through 50 Ω, stage 1 measured, stages 2 and 3 as its load, with the detector's tap buffers, pulse generator, PFD dummy and wires on taps 0 and 1. All 16 bands in one transient at the mid preset. Then, at each of the 6 other control points (both rails, both window ends and the quarter points), one transient of the bands the search can keep and one band on each side of them | Line delay table, eight times stage 1's delay |
| Swallow | Stages 0 to 9 at the slow rail, each tap with its wire and gate load. For each band the search can keep, a train of high pulses and a train of low pulses of 1.15, 1.0 and 0.85 times the narrowest pulse of that band's rail starts (40 % duty at the top of its frequency span), each pulse followed by 1.5 widths of rest | Shortest high and low pulse that reaches tap 8, and the swallow ratio |
| Pump | Bias and pump with the control held, up or down switched on, swept from 0 V to vdd, then `.noise` at the lock point | Up and down currents, pump noise |
| Loop capacitance | AC current into vctrl at 10 MHz with the pump off, plus the 1 fF wire of the top | C |
| Stage noise | `.noise` of a stage's N and P paths with the output held at mid-swing, bias at the lock point and loaded by nine more stages, then of both currents weighed by the sensitivity areas | Stage and bias current noise, split by device |
| Bias shares | The short line at the 0.75 GHz lock point with the line's other twelve stages chained after stage 3, so the bias drives all sixteen stages, the loop capacitance on vctrl held through 10 MΩ, and 50 % duty. Five quiet launches, then a charge step of 10 mV into the capacitor 1.5 stage delays before a tap 0 edge and one back down 5.5 stage delays before a later one, four launches each, at a 5 ps step | Share of each step's final change of stage 1's delay that each launch from the one after the step on sees, the mean of the two steps |
| Kicks | The short line at the 0.75 GHz lock point with 28 charge kicks of 0.1 fC on stage 1's internal node and output, one a cycle, and one kick of 0.2 fC that checks linearity | Impulse sensitivity Γ |

A band that did not run at every control takes the control shape of the nearest band that did, scaled to its own delay at the mid preset. Only the search reads those bands, and it reads them at the mid preset, where every band is measured. The loop bench reads the model's gain in the band that the transistor line search chooses, which is a searched band or its neighbour.

The detector load on taps 0 and 1 is the detector's own pair of buffers on that tap, copied from its netlist, with the gates and pass devices that each buffered tap drives in the detector held at their bulk. The flops behind them are left out, because they doubled the cost of the short line and moved no line delay by more than 0.1 % at ff.

A deck that stops on its time step runs again at 2 ps and then 1 ps, and each try keeps its own deck and log. The short-line decks carry 10 GΩ from every node to ground, without which the operating point at ff with vctrl at vdd did not converge. The transient and AC decks keep only the vectors that they write or print, while the pump and stage noise decks keep every vector, because ngspice does not run a noise analysis whose outputs a `.save` line leaves out.

The pump acts at the tap 0 edge, and stage j of the launch that leaves then switches about j - 1/2 stage delays later. Stage 1 of the short line sees the same delay after a step that comes j - 1 stage delays before its own tap 0 edge, so the step 1.5 stage delays ahead stands for stages 1 to 4 and the one 5.5 ahead for stages 5 to 8. A step is measured from the mean of the two launches before it to the mean of its last two, which must agree within 4 % of the change, and a change under 0.2 ps, or of the wrong sign, stops the bench. The steps go up and then down, so the control ends where it began.

The PFD reset width (47, 66 and 35 ps at tt, ss and ff from the PFD bench of the first loop), the preset levels and time constants, and the swallow ratio of bands that the search cannot keep are typed in. The noise figures are measured at the 0.75 GHz lock point only, where the line is longest.

## Rows

| Row | Meaning |
|---|---|
| ends_locked | Rails (0 V and vdd) from which every band the search can choose, at both ends of its frequency span and at 40 and 60 % duty, locks to one period with the PFD enabled and no preset. 2 when both pass everywhere |
| rj_ps | Added random jitter at the 0.75 GHz lock point, 100 kHz to 2 GHz, an estimate |
| lock_ns | Reset release until the lock port and a phase error that stays within 5 ps, with the logic's latencies. Worst over every band the search can keep at both ends of its frequency span, duties of 40, 50 and 60 % and both starting rails. lock_failed_start_ns is the same with one failed start, forced by a wrong word in the first two armed logic cycles |
| bandwidth_mhz | Largest of G and 1 - r, times fref/2π, over the lock points of 0.75 to 1.0 GHz, with r the largest root of the recursion with the bias shares (see Loop recursion) |
| bias_share_1, bias_share_2, ... | Share of a control change that the first, second and later launches after it see, printed beside the rows |
| swallow_bands_lost | Searched bands and pulses (high or low) that lose the narrowest pulse of their rail starts at the slow rail |
| swallow_margin_min | Smallest ratio of that narrowest pulse to the shortest pulse passed. Above 1 the line passes every rail-start pulse |
| cpu_seconds | CPU time of the block benches and the model |

## Results

The figures below come from the model bench in the CI run at commit dfd8acb (`signoff run
signoff/dll.toml`, which runs `benches/dll.py model` at each corner). Every figure is from the model with
parameters measured on the schematic. The random jitter is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| ends_locked | 2 | 2 | 2 | 2 |
| rj_ps, estimate | 4 | 2.22 | 2.61 | 1.95 |
| Bias share of rj_ps | | 2.05 | 2.37 | 1.82 |
| lock_ns | 1000 | 539 | 549 | 533 |
| lock_failed_start_ns | | 773 | 784 | 764 |
| bandwidth_mhz | 50 | 16.7 | 9.2 | 27.3 |
| G over the lock points | | 0.098 to 0.137 | 0.051 to 0.075 | 0.162 to 0.221 |
| Loop capacitance (fF) | | 402 | 464 | 342 |
| Pump current at mid-window (µA) | | 19.5 | 16.4 | 24.2 |
| Worst pump null over the window (ps) | | -0.48 | -1.14 | -0.25 |
| swallow_margin_min | | 1.18 | 1.17 | 1.17 |
| cpu_seconds | | 208 | 183 | 266 |

Before the bias ran at four times its first current, the same bench gave rj_ps of 3.88, 4.48 and 3.42 ps,
and the bias gave 3.78, 4.35 and 3.34 ps of it (see the note on bias noise). The bias still sets most of
the jitter. Lock time is set by the logic's latencies at 0.75 GHz, because the loop settles within the 16 cycles of arming at every corner. The worst case at each corner is a start from 0 V at 0.75 GHz with 40 % duty, where the lock flag comes at logic cycle 43 or 44 instead of 41, because the line needs a few more cycles to read one period after the fast preset. At the slow rail every searched band passes the narrowest pulse of its rail starts with 17 to 18 % to spare (see the note on slow-rail swallowing).

## Results with the bias shares

These figures come from `signoff sim signoff/dll.toml model --corner C` at tt, ss and ff and `signoff sim
signoff/dll_wire.toml model --corner ss_wire`, on commit b67e63f, with `SPICE_SLOT_FOLDER=/work/slots`. Every
figure is from the model with parameters measured on the schematic, and rj_ps is an estimate. The figures
before come from the CI run at commit 273b7bb for tt, ss and ff (README, section Results) and from the same
command at ss_wire on commit 86eb74c, which holds the model without shares. `scripts/bias_share_replay.py`
read the decks of each run on b67e63f again and ran the model with the shares set to (1.0), which put all of
each correction on the next launch. It gave the figures before to within the rounding of the CI run at tt,
ss and ff (15.88, 8.71 and 27.10 MHz, 1.923, 2.081 and 1.721 ps, 538.7, 549.3 and 538.7 ns) and the same
figures as the run on 86eb74c at ss_wire. The bandwidth took the larger of G and 1 - r from commit 89771a9
on, and the replay on that commit gave the same bandwidth_mhz at all four corners, because 1 - r lies above
G at every lock point there.

| Figure | Limit | tt | ss | ff | ss_wire |
|---|---|---|---|---|---|
| bias_share_1 to bias_share_4 | | 0.696, 0.938, 0.994, 1.006 | 0.692, 0.941, 0.994, 1.006 | 0.685, 0.930, 0.992, 1.008 | 0.693, 0.942, 0.995, 1.005 |
| bandwidth_mhz before | 50 | 15.9 | 8.7 | 27.1 | 8.69 |
| bandwidth_mhz with the shares | 50 | 16.83 | 8.98 | 30.74 | 8.95 |
| Largest G, and largest decay gain 1 - r | | 0.129, 0.137 | 0.073, 0.075 | 0.225, 0.258 | 0.073, 0.075 |
| lock_ns before, with the shares | 1000 | 539, 538.7 | 549, 549.3 | 539, 538.7 | 549.3, 549.3 |
| lock_failed_start_ns with the shares | | 773.3 | 784.0 | 773.3 | 784.0 |
| rj_ps before, with the shares, estimate | 4 | 1.93, 1.93 | 2.08, 2.08 | 1.72, 1.73 | 2.06, 2.06 |
| ends_locked with the shares | 2 | 2 | 2 | 2 | 2 |
| cpu_seconds, of which the share run | | 235, 48 | 189, 36 | 275, 53 | 211, 38 |
| bandwidth_mhz, CI run at 73381fa | 50 | 16.83 | 8.98 | 30.74 | 8.95 |
| lock_ns, CI run at 73381fa | 1000 | 538.7 | 549.3 | 538.7 | 549.3 |
| rj_ps, CI run at 73381fa, estimate | 4 | 1.93 | 2.08 | 1.73 | 2.06 |
| Bias share of rj_ps, CI run at 73381fa, estimate | | 1.87 | 2.02 | 1.67 | 1.99 |
| Largest decay gain 1 - r, CI run at 73381fa | | 0.137 | 0.0748 | 0.258 | 0.0750 |
| CPU s of the share run, CI run at 73381fa | | 40.5 | 36.6 | 53.5 | 58.2 |

Each row of the model is still met at every corner. About 69 % of a control step reaches the first launch
and 93 to 94 % the second, nearly the same at every corner. The shares raise the loop's largest decay gain
over G by 3 % at ss and ss_wire, 6 % at tt and 15 % at ff, where G is largest, and bandwidth_mhz by 3 to
13 %, so the fast corner reads 30.7 MHz against the limit of 50. The lock time is set by the logic's latencies and does not move.
The random jitter moves by at most 0.005 ps, because the shares act near the loop's bandwidth, where the
bias noise that sets the estimate is already high-passed.

The rows named for the CI run at commit 73381fa come from its model bench (`.ci/run`, which runs it
under signoff with `signoff/dll.toml` at tt, ss and ff and `signoff/dll_wire.toml` at ss_wire), the first
CI run with the shares. Its parameters were measured on the schematic, and its random jitter is an
estimate. It gave the same shares as the runs on b67e63f, and the same bandwidth_mhz, lock_ns and rj_ps to
the digits given.

The plot below comes from `benches/model_bench.py --corner tt --plot` by hand on commit e32bd89, which
holds the same circuits.

![Phase noise at tt, an estimate](plots/phase_noise.png)
