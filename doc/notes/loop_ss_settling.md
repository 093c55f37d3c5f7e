# Slow-corner settling run at 0.75 GHz

## What was seen

In the CI run of the two-run form at ss, the 0.75 GHz end (band 5, control 0.352 V at lock) did not pass
its settling run. The first run of 64 cycles moved 0.81 ps over its last 20 cycles, with G = 0.089 from
the settling fit. The bench then asked for 69 cycles from that fit and ran again, and that run still moved
0.59 ps over its last 20 cycles, against the 0.5 ps rule. The word read one period and the static phase
error was -0.37 ps. Both ten-cycle transistor runs at that end passed (four output cycles, one-period
word, right sign) with G = 0.065, and the model gave G = 0.067. The 1.0 GHz end at ss locked with
G = 0.047.

## Cause

The length of the second run comes from a single exponential fitted to the first run, and it aims at
0.4 ps of remaining error at the start of the 20-cycle window. The settling run's decay is slower in its
tail than that fit, so 69 cycles were too few. The settling G (0.087) is also higher than the transistor
G (0.065) at this end, so the behavioural line's fit near lock is not yet good enough to set the length
from it.

## Fix

Not yet made. The next attempt sets the second run's length from the ten-cycle transistor G, or with a
margin of at least 1.5 times the fitted decay, and checks the smooth line's gain near lock against the
transistor line. The row `lock` stays open with this figure.
