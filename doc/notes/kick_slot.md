# Kick run cycles too short for tap 2

## What was seen

On the scaled stage at ss the model bench stopped with "kick run: v(tap2) has 0 edges in a cycle". It
ran by hand on an export of commit a2c29e1 (`benches/model_bench.py --corner ss`).

## Cause

Each half of a kick cycle lasted 2.5 stage delays at the lock point and 100 ps, 517 ps at 0.75 GHz. Tap 2
rises three stage delays after the reference edge, and at ss it rose 530 ps after it. At tt and ff it rose
at 493 and 498 ps, inside the slot by 24 and 19 ps only. Cycles this short also do not settle. Against
cycles of 3.5 stage delays, cycles of 2.5 moved the sensitivity areas by 8 to 20 % and raised the
linearity check of the double kick to 1.035 at tt and 1.096 at ff, against its limit of 1.1.

| Half cycle | tt area mid, out (s/A) | tt linearity | ff area mid, out (s/A) | ff linearity | ss |
|---|---|---|---|---|---|
| 2.5 stages | 3.61e-7, -2.45e-7 | 1.035 | 3.22e-7, -1.56e-7 | 1.096 | fails |
| 3.0 stages | 3.35e-7, -2.62e-7 | 1.012 | 2.83e-7, -1.90e-7 | 1.031 | 4.81e-7, -4.07e-7, 1.009 |
| 3.5 stages | 3.28e-7, -2.66e-7 | 1.006 | | | 4.75e-7, -4.10e-7, 1.005 |

The runs at 3.5 stages stopped on their 2 ps step at tt and ss and ran again at 1 ps, at 187 and 227 CPU
seconds.

## Fix

Each half of a kick cycle lasts 3.0 stage delays and 100 ps (`KICK_SLOT_STAGES`), which agrees with 3.5
within 2 % and did not stop at any corner. The test `test_kick_cycles_hold_tap_two_and_settle` checks
the slot. Part of the lateness at ss comes from the band switch note, where the model's lock point in
band 8 is too fast.
