# Settling of the bias outputs

## Symptom

After a 20 mV step of vctrl, vbp took 2.1 ns to settle within 0.3 mV. The line bench must wait that long at every control point, and the loop sees the bias as a pole near 100 MHz.

## Cause

vbp drives the gates of 22 starving devices of 48 fins. The P diode that set it had a quarter of a stage device's fins and four times its degeneration, so its output resistance was about 7 kΩ.

## Fix

The N and P reference diodes now have half a stage device's fins and twice its degeneration, with the two copies of the input current doubled to keep the stage current. vbn settles in 0.46 ns and vbp in 1.1 ns within 0.3 mV. The bias current rises by about 50 µA.

## Bias at four times the current

The bias now runs four times its former current at the same voltages (bias noise note), so its output
nodes settle faster. In a deck of the line and bias alone at tt, with vctrl stepped by 0.15 V and the line
idle, vbp came within 0.05 mV of its final value in 0.95 ns after the step, against 3.5 ns with the former
bias. vbn came within 0.3 mV in 0.31 ns against 1.05 ns.

The loop bench's line runs at ss then measured band 1 at three controls 80 mV apart, once with 1.6 ns of
settling after each step and once with 0.6 ns. The delays agreed within 0.04 ps at the first and last
controls and within 0.55 ps at the middle one (1027.03 against 1027.58 ps). The run with 0.6 ns took 112
CPU seconds against 160. The loop bench now waits 0.8 ns after a control step in its line runs, in place
of 1.6 ns. From the decay of vbp this leaves about 0.1 ps of delay.

The line bench kept its 1.8 ns. Its reference stays low for the settling time between two points, and with
0.8 ns the full line bench at ss (`benches/line.py --corner ss`) lost that low pulse in band 15 near the
slow rail, where the line swallows short pulses (note on pulse swallowing at the slow rail). Its run
stopped with three rising edges at tap 5 for four points, and again with longer holds.

## Scaled stage

### Symptom

The stage is now five times its first size for matching, so vbn and vbp drive five times the gate load and the bias settles more slowly after a control step. The full line bench waited 1.8 ns after a control step and 1.0 ns after the start-up, and the loop bench waits 0.8 ns in its line runs.

### Short line

You can measure the short line of the model bench with `build/venv/bin/python scripts/line_settling.py --corner ss`. It holds band 15 and steps vctrl by 0.15 V, from 0.35 V down to the bottom of the window (0.2 V) and from 0.2 V up to 0.35 V. The reference rises every 2.56 ns, and eight runs move the step by an eighth of that period each, so that the edges cover the time after the step. Each edge's line delay (eight times stage 1) is compared with a run held at the final control. The run below is from commit de40974 at ss, on the schematic, and cost 290 CPU seconds.

| Time after the step | Step down, 0.35 to 0.2 V | Step up, 0.2 to 0.35 V |
|---|---|---|
| 0.16 ns | -20.61 ps | +12.58 ps |
| 0.48 ns | -15.76 ps | +5.73 ps |
| 0.80 ns | -13.13 ps | +2.59 ps |
| 1.12 ns | -8.64 ps | +0.89 ps |
| 1.44 ns | -2.25 ps | +0.12 ps |
| 1.76 ns | -0.47 ps | +0.03 ps |
| 2.08 ns | -0.05 ps | +0.02 ps |
| 2.40 ns | +0.03 ps | +0.01 ps |
| Within 0.5 ps from | 1.76 ns | 1.44 ns |

The settled line delays were 2.7646 ns at 0.2 V and 2.1237 ns at 0.35 V. The step down settles more slowly, which fits the smaller bias current at the slow end that recharges vbn and vbp.

The short line carries four stages on the bias, where the whole line carries sixteen, so the whole line settles more slowly still.

### Whole line

`build/venv/bin/python scripts/line_settling.py --corner ss --whole 0.5 1 1.5` runs band 15 of the full line bench at ss three times, with its waits after a control step and after the start-up times 0.5, 1 and 1.5. The table gives each point's line delay minus that of the run with the longest waits. The runs are from commit de40974, which holds the waits of 3.6 and 3.0 ns, on the schematic, and cost 1261 CPU seconds.

| Point | Waits 1.8 and 1.5 ns | Waits 3.6 and 3.0 ns | Line delay at 5.4 and 4.5 ns |
|---|---|---|---|
| Top of the window (first point) | +3.41 ps | +0.14 ps | 1.88852 ns |
| Middle, after a step of 0.1325 V | -1.21 ps | -0.06 ps | 2.18050 ns |
| Bottom, after a step of 0.1325 V | -2.16 ps | -0.08 ps | 2.75117 ns |

Before that commit the bench waited 1.8 ns after a control step and 1.0 ns after the start-up. The same script on the tree before the new waits (scales 1, 2 and 3 of those waits) left the top of the window 4.44 ps slow after 1.0 ns and 0.90 ps slow after 2.0 ns, against 3.0 ns.

An earlier pair of runs, with the falling edge of a point held back to the next control step as the bench then did, gave a middle point that did not follow the wait (-0.3, +4.9, +5.4 and 0 ps at 1, 1.5, 2 and 3 times the waits of 1.8 and 1.0 ns). In those runs the held-back falling edge was still on its way through the dummy stages when the next rising edge was launched, and each stage that it switched kicked vbn and vbp. The stage delays of the middle point rose by 2 to 3 ps in the stages that the rising edge passed while the falling edge reached stage 15. With a falling edge of its own at each point, the top of the window in band 15 read 2.7 ps faster and the bottom 8.1 ps faster than with the edge held back, at the longest waits, because that falling edge now follows the rising edge through the line by one pulse.

### Fix

The full line bench now launches a falling edge one pulse after every rising edge, as it did at the middle of the window only, and waits 3.6 ns after a control step and 3.0 ns after the start-up. This makes each transient of the full line bench 1.45 to 1.6 times as long, and the full form at tt took 4437 CPU seconds against 3130 before.

The short line of the model bench (`SETTLE` of 1.0 ns in `benches/model_bench.py`) holds vctrl for the whole transient and starts from its operating point, so no control step precedes its edges, and its first cycle is not read. In runs of the short line at tt and 0.35 V and at ss and 0.2 V, the first cycle of band 0 that is read and the cycle after it agreed within 0.01 ps, so its wait was left as it is.

### Still open

The loop bench waits 0.8 ns after each control step of 80 mV in its line runs. The short line at ss left -13 ps after 0.8 ns for a step of 0.15 V down, so half of that step would still leave several picoseconds, and the whole line more. That wait has not been measured again on the scaled stage.
