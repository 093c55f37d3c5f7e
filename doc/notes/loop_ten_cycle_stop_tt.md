# Ten-cycle runs at typical stopped on their step

## What was seen

The loop bench at tt on commit 6785cd4 (`signoff sim signoff/dll.toml loop --corner tt`, the first run
with the interpolator in the top) locked at both ends, but both ten-cycle runs stopped on their 3 ps step
with `chgtol=1e-16`, at 5.774 ns at 1.0 GHz and at 9.234 ns at 0.75 GHz, each with "trouble with node
ref" just after the end of a reference edge. The bench ran them again at 2 ps as it is written to, and
they took 601 and 777 CPU seconds against 422 and 535 in the cost note's runs. The bench took 1990.6 CPU
seconds in all.

## Cause

A copy of the 1.0 GHz deck stopped at 7 ns also stopped with the interpolator in the top (at 5.774 ns),
with the interpolator replaced by its load-only swap (at 6.774 ns), and with the top and line of commit
c3a60ff, which have no interpolator and no interpolator loads (at 6.774 ns). Each copy kept the deck's
hold voltage and start. The stop therefore comes with the deck's start and not with the interpolator's
devices. The hold voltage comes from the short line, whose taps now carry the interpolator's input, so it
differs a little from the runs before. How far it moved, and which starts stop at 3 ps, has not been
traced.

## Fix

The ten-cycle runs at tt now start at 2 ps, where every stopped run of the top with the interpolator
ran through, and keep a retry at 1 ps. In `signoff sim signoff/dll.toml loop --corner tt` on commit
1e9385e neither run stopped, and they took 543 and 575 CPU seconds on a machine shared with other
benches, against 601 and 777 seconds for the retries alone in the run above. The stops at 3 ps were not
traced further. The note on the settling run step gives the step of every deck at every corner.
