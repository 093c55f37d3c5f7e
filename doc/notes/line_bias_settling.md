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
