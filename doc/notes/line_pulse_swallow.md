# Slow bands swallow a short reference pulse at the slow corner

## What was seen

At ss (0.665 V, 100 °C) the loop bench swept band 15 at mid-window with a 1.0 GHz reference of 40 %
duty. Tap 0 kept toggling, but after the band switched from 0 to 15 no edge reached tap 8. The same band
at 0.75 GHz with 60 % duty passed every edge with a line delay of 1.81 ns.

## Cause

In band 15 at ss each stage delays about 225 ps and its internal edges are slower still, so a 400 ps
high pulse shrinks from stage to stage and dies before tap 8. The line only has to pass one period at
its lock points, where a stage delays at most 167 ps, but a band search that tries a slow band at 1.0 GHz
sees a line that never toggles.

## Fix

The loop bench measures band delays with a 50 % reference, because a band's delay does not depend on the
duty. The line itself is unchanged so far. The logic's band search must treat a line whose taps stop
toggling as long, and the line bench should report the shortest pulse each band passes at every corner.
