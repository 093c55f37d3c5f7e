# Bias noise sets the random jitter

## What was seen

The model bench estimates the added random jitter at the 0.75 GHz lock point, from 100 kHz to 2 GHz at the edge of tap 7. At typical it came to 3.88 ps rms against the specification's 4 ps and the plan's budget of 1 ps, and the bias alone gave 3.78 ps of it. The stages' own white noise gave 0.81 ps, the pump 0.29 ps and the stages' flicker noise 0.01 ps. The run was `build/venv/bin/python benches/model_bench.py --corner tt` with the netlists of the tree at the time of the run. The same run at the slow corner gave 4.48 ps, 4.35 ps of it from the bias, which misses the limit. The fast corner gave 3.42 ps, 3.35 ps of it from the bias.

## Cause

The bias current noise reaches every stage at once, so the eight stages add in amplitude. At the lock point (band 9, vctrl 0.346 V at typical) the `.noise` run puts 13 pA/√Hz of bias noise on a stage's charging current against 2.8 pA/√Hz from the stage's own devices, flat to about 1 GHz. The loop corrects line noise only below its bandwidth (15 to 17 MHz at typical), and an edge averages line noise over its own traversal only above the reference frequency. Everything between passes to the taps.

## Fix

The fix is open, because it lies in the bias. Either the bias's own noise must fall, or the noise on vbn and vbp must be filtered well below the reference frequency. With the typed-in noise of the model at typical, a pole on the bias noise at 100 MHz gives 2.5 ps in total and one at 30 MHz gives 1.4 ps. A pole on vbn and vbp also delays the line's response to vctrl, so it adds phase lag to the loop. The model has no such pole yet, and it must be added with the fix.
