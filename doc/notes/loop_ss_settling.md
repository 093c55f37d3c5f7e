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

The second attempt changed the loop bench in three ways.

- G of a settling run is fitted from its largest phase error after the first pairing. The first pairing
  carries a start-up step, and at 0.75 GHz it fell from -34 to -23 ps in one cycle. Fitted from the
  second pairing, the CI run's 69 cycles give G = 0.0715 in place of 0.087, and its errors decay at a local
  G of 0.069 to 0.072 between cycles 8 and 41.
- The first settling run takes its length from the model's G at the lock point, and a run that does not
  settle runs once more with its length from the smaller of its own G and the G of the ten-cycle runs.
  Either length is the cycles for the decay to 0.4 ps, times 1.5, plus the 20-cycle window and four
  cycles, at most 160.
- The bench prints the delay gain of the smooth line at its lock against that of the transistor line
  (slope_error), and the settling G against the ten-cycle G.

The smooth line's gain at lock matches the transistor line's within the checks, so its fit was kept. The
difference of 0.087 against 0.065 came from the decay fit, not from the line.

## Second attempt

The run was `RUN_SLOTS=3 signoff sim signoff/dll.toml loop --corner ss` with the schematic netlists. It
took 2588 s of wall time and 4921 CPU seconds, and the row `lock` was met.

| Figure | 1.0 GHz | 0.75 GHz |
|---|---|---|
| Band, control where the transistor line spans one period | 1, 0.3564 V | 5, 0.3593 V |
| Fit error of the smooth line over 0.253 to 0.413 V | 0.68 % | 0.68 % |
| Delay gain of the smooth line at lock against the transistor line | +3.3 % | +2.3 % |
| Settling run length, from G of the model | 145 cycles, G 0.0482 | 118 cycles, G 0.0667 |
| Movement over the last 20 cycles | 0.04 ps | 0.03 ps |
| Static phase error of the settling run | 0.50 ps | 0.09 ps |
| G of the settling run, of the ten-cycle runs | 0.0473, 0.0469 | 0.0697, 0.0647 |
| Ten-cycle runs, static phase error of their fit | pass, 0.77 ps | pass, 1.02 ps |

The run printed locked = 1, spe_ps = 0.500, bandwidth_mhz = 8.326 and model_error_pct = 3.10. No settling
run needed a second run. At 0.75 GHz the settling G is still 7.8 % above the ten-cycle G, against 2.3 %
for the delay gain, so part of the difference lies outside the line fit.
