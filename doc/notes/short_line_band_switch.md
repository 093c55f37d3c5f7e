# Band switch in the short line

## Symptom

On the short line of the model bench, band 8 read faster than band 7 at ss, so the band delay did not rise with every code. The full line bench, which runs one band a transient, never showed it.

## Cause

The short line runs all 16 bands in one transient and sets each band 60 ps before its reference edge. Before that edge the first node of each stage (mid) is high, and an unused band capacitor is held at vss. A capacitor that switches on shares its charge with mid, which then sits below its high level when the edge arrives, and the starving current cannot recharge it within 60 ps. The first cycle of the new band therefore runs short. The error is largest where the capacitor of bit 3 (52 fF) switches on, from band 7 to band 8, and next where bit 2 switches on (bands 4 and 12).

You can see it in two runs of the short line's measurement (`model_bench.delays_at`, commit 82be2a8), one with bands 0 to 15 in turn and one with each band twice in a row. The table gives the first cycle after the switch minus the second cycle of the same band, in line delay. The second and later cycles agreed within 0.1 ps in a run with each of bands 7, 8, 12 and 4 four times.

| Corner, vctrl | Band 4 | Band 8 | Band 12 | Other bands |
|---|---|---|---|---|
| tt, 0.35 V | -6.4 ps | -30.2 ps | -7.5 ps | -2.8 to +0.5 ps |
| ss, 0.2 V | -29.9 ps | -117.0 ps | -22.0 ps | -7.4 to 0.0 ps |

At ss and 0.2 V the first cycle of band 8 read 1.684 ns against 1.706 ns for band 7, and its second cycle read 1.801 ns. The stage fall minus rise delay of that first cycle was 15.3 ps against 1.5 ps.

## Fix

The line bench's CI form (`benches/line.py --short`) runs each band twice in a row and reads only the second cycle. This doubles the length of each transient, and a corner still costs under 3 CPU minutes. With the second cycle every band is slower than the one below it at all three control levels at tt, ss and ff. The smallest step is from band 3 to band 4, 22.8 ps at the top of the window at ff.

## Still open

The model bench's own delay table (`delay_table` in `benches/model_bench.py`) still reads the first cycle after each band switch, so its band 4, 8 and 12 delays at every control run short by the amounts above. At ss its band 8 then reads faster than band 7, and a check that the model's delays rise with the band fails there.
