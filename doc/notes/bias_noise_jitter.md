# Bias noise sets the random jitter

## What was seen

The model bench estimates the added random jitter at the 0.75 GHz lock point, from 100 kHz to 2 GHz at the edge of tap 7. At typical it came to 3.88 ps rms against the specification's 4 ps and the plan's budget of 1 ps, and the bias alone gave 3.78 ps of it. The stages' own white noise gave 0.81 ps, the pump 0.29 ps and the stages' flicker noise 0.01 ps. The run was `build/venv/bin/python benches/model_bench.py --corner tt` with the netlists of the tree at the time of the run. The same run at the slow corner gave 4.48 ps, 4.35 ps of it from the bias, which misses the limit. The fast corner gave 3.42 ps, 3.35 ps of it from the bias.

## Cause

The bias current noise reaches every stage at once, so the eight stages add in amplitude. At the lock point (band 9, vctrl 0.346 V at typical) the `.noise` run puts 13 pA/√Hz of bias noise on a stage's charging current against 2.8 pA/√Hz from the stage's own devices, flat to about 1 GHz. The loop corrects line noise only below its bandwidth (15 to 17 MHz at typical), and an edge averages line noise over its own traversal only above the reference frequency. Everything between passes to the taps.

## Fix

The third attempt is the fix in the circuit. The first two are kept below.

The first attempt measured the cause (above) and left the bias as it was.

The second attempt designed a filter on the bias outputs and measured it in the model bench, but the filter is not in `circuits/bias.sp` yet. The N and P reference diodes drive vbn and vbp through 3 kΩ, with 150 fF from vbn to vss and 150 fF from vbp to vdd_line. The model carries the filter's pole in its loop response, and the model bench measures the pole from an AC run of the stage noise deck. With it the estimate fell as below, from `build/venv/bin/python benches/model_bench.py --corner tt`, `--corner ss` and `--corner ff` on the netlists with the filter.

| Corner | rj without filter (ps) | rj with filter (ps) | Bias share (ps) | Bias pole (MHz) | Settling bandwidth, largest (MHz) |
|---|---|---|---|---|---|
| tt | 3.88 | 2.73 | 2.57 | 103.5 | 19.5 |
| ss | 4.48 | 2.72 | 2.50 | 84.3 | 10.1 |
| ff | 3.42 | 2.29 | 2.18 | 124.9 | 36.0 |

A 200 fF filter gave 2.55, 2.53 and 2.16 ps, but at ff its pole sat only four times above the loop bandwidth, and at the 0.80 and 0.85 GHz lock points the loop settled as a 44 MHz loop would, above the plan's 40 MHz. With 150 fF the pole sits at least 4.5 times above the bandwidth at every corner.

The filter is held out of the circuit for one reason. A control step now takes 11 to 14 ns to settle to 0.5 ps of line delay, against under 2 ns before, so every bench that steps the control must wait about eight times longer. The line bench at tt took 2236 CPU seconds with the filter against 1539 without, the model bench three to four times its present cost, and the loop bench was not run with it. The filter goes into the circuit together with benches that preset the filter nodes at each control point, and with a loop bench run at every corner. The row `random_jitter` stays open with the figures of the circuit as it is.

## Loop bench with the filter

The loop bench ran once at ss with the filter on a work copy of commit 7e634aa (`RUN_SLOTS=3 signoff sim signoff/dll.toml loop --corner ss`), and it was stopped before its end. Its model part gave rj 2.72 ps, ends_locked 2 and a bias pole of 84 MHz. Every ten-cycle transistor run failed, because the line had not reached its planned length when pd_en rose. The first phase error was -304 and -202 ps at 1.0 GHz and -157 and -75 ps at 0.75 GHz, against the planned offsets of about ±20 and ±27 ps, and the runs then drifted by 30 ps with the PFD working. The bench sets vbn, vbp and the two diode nodes with `.ic`, but the other nodes of the bias start from zero, and with the filter the bias takes about 15 ns to reach its level, far longer than the fill before the enable. The 1.0 GHz settling run (133 cycles) settled with a static phase error of 0.71 ps.

Before the filter goes in, the ten-cycle runs must start from a settled bias, either by presetting every node of the bias from a DC run of the bias alone at the start control, or by a fill of about 20 ns with the PFD off.

## Third attempt: four times the bias current

The bias noise voltage on vbn and vbp falls with the square root of the bias current when the current
density stays the same, because each device's noise current grows with the root of its width and the
node's impedance falls with the width. Every device of `circuits/bias.sp` but the pump copy Np4 is now
four times as wide and every resistor a quarter of its value. The DC levels of vbn and vbp did not move
(0.4264 and 0.3065 V at tt and a control of 0.35 V, to 0.1 mV), and the pump copy keeps its 18 fins, so
its current and the loop gain are unchanged. The bias draws 752 µA in place of 203 µA at that point, which
adds about 0.38 mW at tt against the specification's 20 mW. There is no filter pole, so a control step
settles as fast as before or faster.

The runs were `signoff sim signoff/dll.toml model --corner tt`, `ss` and `ff` on a work copy with the new
bias, whose netlist is the one now in the tree.

| Corner | rj before (ps) | rj now (ps) | Bias share now (ps) | Stage white (ps) | Pump (ps) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|
| tt | 3.88 | 2.22 | 2.05 | 0.80 | 0.27 | 16.7 |
| ss | 4.48 | 2.61 | 2.37 | 1.04 | 0.29 | 9.2 |
| ff | 3.42 | 1.95 | 1.83 | 0.63 | 0.28 | 27.3 |

These are estimates of the model from simulated sensitivities and device noise. The bias still gives most
of the jitter. A further halving would need four times the current again, about 1.5 mW more at tt. The
filter of the second attempt stays out of the circuit.

The CI run at commit dfd8acb gave the same rj_ps of 2.22, 2.61 and 1.95 ps at tt, ss and ff, and the row
`random_jitter` is met at every corner.
