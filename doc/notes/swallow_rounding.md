# Swallow run rounded its pulses up

## What was seen

On the scaled stage at tt, `signoff sim signoff/dll.toml model --corner tt` at commit a2c29e1 gave
`ends_locked` = 1, under the row one_period_model's 2. The start from 0 V failed in band 8 at 0.96 GHz
and 40 % duty, where the line stayed at 1.608 periods.

## Cause

The swallow run tries pulses of 1.15, 1.0 and 0.85 times the narrowest pulse of each band's rail starts,
each width rounded to the nearest picosecond. Band 8's narrowest pulse is 40 % of a 0.96 GHz period, or
416.67 ps. The run tried 417 ps, which passed, and 354 ps, which was lost. The model takes the shortest
pulse passed as the threshold, so it found the 416.67 ps pulse of the rail start swallowed. A silent
line gives no tap 4 edge, so the detector was never released. The scaled stage passes only the 1.0 pulse
of band 8 at tt and ss, where every band passed the 0.85 pulse before the scale.

## Fix

The swallow run rounds every width down to the picosecond grid (`benches/model_bench.py`, swallow
deck), so a pulse that passes is never wider than the pulse it stands for. The test
`test_swallow_pulses_never_wider_than_the_rail_start` checks it. With the fix the same command gave
`ends_locked` = 2 at tt, ss and ff. The margin of band 8 at tt and ss lies between 1.0 and 1.18, and the
run does not resolve it further.
