# Settling of the bias outputs

## Symptom

After a 20 mV step of vctrl, vbp took 2.1 ns to settle within 0.3 mV. The line bench must wait that long at every control point, and the loop sees the bias as a pole near 100 MHz.

## Cause

vbp drives the gates of 22 starving devices of 48 fins. The P diode that set it had a quarter of a stage device's fins and four times its degeneration, so its output resistance was about 7 kΩ.

## Fix

The N and P reference diodes now have half a stage device's fins and twice its degeneration, with the two copies of the input current doubled to keep the stage current. vbn settles in 0.46 ns and vbp in 1.1 ns within 0.3 mV. The bias current rises by about 50 µA.
