# PFD mask arming race near one period

## What was seen

The loop bench starts the line at 0.98 of a period at 1.0 GHz (mode short) and at 1.02 at 0.75 GHz
(mode long). In the bring-up runs with a behavioural PFD and again with the transistor PFD at typical,
the first comparison after enable was right (about +24 ps at 1.0 GHz), but the next read -130 to -150 ps
at 1.0 GHz and +150 to +180 ps at 0.75 GHz. The pump had run in one direction for most of a period. The
loop then settled from that error and locked.

## Cause

In mode short the tap 0 mask is armed by dn, which rises after the first tap 8 edge, and it opens only
while tap 0 is low. When tap 8 leads tap 0 by less than the arming time (flop, latch and gate, about
25 ps at typical), tap 0 is already high when the mask is armed, so the mask waits for the next tap 0
edge. dn then stays high for a period and a few picoseconds. Mode long has the same race with the inputs
swapped. The fix for false edges (a mask opens only while its input is low) makes the race a missed edge
rather than a false one, so the pairing is right from the second cycle on.

## Fix

None in the circuit yet. The normal start presets the fast end of the window, where the line is below
0.95 of a period and tap 8 leads by at least 50 ps, so the race does not arise there. The loop bench
keeps the starts at 0.98 and 1.02 of a period, and its 55 reference cycles after enable include the
settling from the missed edge. The phase-domain model must include the missed edge for starts within the
arming time of one period when it reports lock time.
