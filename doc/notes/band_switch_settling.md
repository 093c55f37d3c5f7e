# Band 8 measured right after a four-bit band switch

## What was seen

On the scaled stage at ss the short line of the model bench gave band 8 a line delay of 1.293 ns at
mid-window, faster than band 7 at 1.346 ns. The search then skipped band 7, kept band 8 at 0.75 GHz, and
the kick run at the model's lock point in band 8 (0.315 V) found a stage of 183.5 ps, where the lock point
implies 166.7 ps.

## Cause

The short line steps through the bands in slots and raises the reference 60 ps after each band change.
Band 8 follows band 7, and that change flips all four band bits. Runs of `measure_delays` by hand at
mid-window gave these stage delays.

| Corner | Band 8 after band 7 | Band 8 after band 8 | Band 11 after band 10 | Band 11 after band 11 |
|---|---|---|---|---|
| ss | 161.6 ps | 177.5 ps | 218.7 ps | 219.4 ps |
| ff | 98.4 ps | 98.4 ps | 120.0 ps | 120.0 ps |

A single-bit change settles within the 60 ps at both corners. The four-bit change at ss does not, and it
makes band 8 read 9 % fast. The model bench before the scale showed the same fold at ss (band 8 at
1.524 ns against band 7 at 1.585 ns), where the search did not keep band 8.

## Fix

Not made. The short line (`delay_deck`, `measure_delays`) serves the line, loop and match benches as well,
and a longer lead after each band change, or one unmeasured cycle of each band, would change them all.
Until then the model's figures in band 8 at ss, among them the noise lock point and `rj_ps` at ss, come
from a band that reads 9 % too fast.
