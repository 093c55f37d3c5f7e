# Band switch in the short line

## Symptom

On the short line that the model, line and loop benches share, band 8 read faster than band 7 at ss, so the band delay did not rise with every code. The full line bench, which runs one band a transient, never showed it. In the loop bench at ss the whole top's line in band 4 then spanned 4.67 % more than the short line, so a ten-cycle run planned 2 % short started 2.8 % long.

## Cause

The short line runs all 16 bands in one transient. It set each band 60 ps before its reference edge. Before that edge the first node of each stage (mid) is high, and an unused band capacitor is held at vss. A capacitor that switches on shares its charge with mid, which then sits below its high level when the edge arrives, because the starving current cannot recharge it in 60 ps. The first cycle of the new band therefore runs short. The error is largest where bit 3 (52 fF a node) switches on, from band 7 to band 8, and next where bit 2 switches on (bands 4 and 12).

## Measurement

Each run below measured bands 3, 4, 4, 7, 8, 8, 11, 12 and 12 in turn at ss through `model_bench.delays_at` (scaled stage, with the lead set by hand in a copy). The table gives the first cycle of a band after the switch minus its second cycle, in line delay.

| vctrl | Band step lead | Band 4 | Band 8 | Band 12 |
|---|---|---|---|---|
| 0.0 V | 60 ps | -23.6 ps | -106.8 ps | -17.1 ps |
| 0.0 V | 400 ps | 2.2 ps | 3.3 ps | 0.6 ps |
| 0.0 V | 800 ps | 0.2 ps | 0.4 ps | 0.1 ps |
| 0.2 V | 60 ps | -29.9 ps | -117.0 ps | -22.0 ps |
| 0.2 V | 400 ps | 1.8 ps | 2.7 ps | 0.5 ps |
| 0.2 V | 800 ps | 0.2 ps | 0.3 ps | 0.1 ps |

Reading the second cycle of a band after a 60 ps lead is not enough either. Band 8 at 0.2 V read 1801.0 ps that way, against 1794.3 ps with an 800 ps lead, because the second cycle still follows the first one's shortened slot.

## Fix

The short line sets each band 800 ps before its reference edge (`BAND_STEP_LEAD` in `benches/model_bench.py`), for every bench that uses it. Each band runs one cycle. This adds about 11 ns to a 16-band transient, about a quarter of its CPU time. The kick deck keeps its 60 ps slot lead, because its band never changes.
