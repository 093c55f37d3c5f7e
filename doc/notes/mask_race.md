# PFD mask arming race near one period

## What was seen

The loop bench starts the line at 0.98 of a period at 1.0 GHz (mode short) and at 1.02 at 0.75 GHz
(mode long). In the bring-up runs with a behavioural PFD and again with the transistor PFD at typical,
the first comparison after enable was right (about +24 ps at 1.0 GHz), but the next read -130 to -150 ps
at 1.0 GHz and +150 to +180 ps at 0.75 GHz. The pump had run in one direction for most of a period. The
loop then settled from that error and locked.

## Cause

In mode short the tap 0 mask was armed by dn, which rises after the first tap 8 edge, and it opens only
while tap 0 is low. When tap 8 led tap 0 by less than the arming time (flop, latch and gate, about
25 ps at typical), tap 0 was already high when the mask was armed, so the mask waited for the next tap 0
edge. dn then stayed high for a period and a few picoseconds. Mode long had the same race with the inputs
swapped. The masks were armed by the first edge itself, so any start within the arming time of one
period missed an edge.

## Fix

The rise of pd_en is now retimed by a flop on the rising edge of tap 4, and the retimed enable arms both
masks and releases both phase flops at once. Tap 4 edge n lies half a line after tap 0 edge n and half a
line before tap 8 edge n, so for any line shorter than two periods the detector starts between the edges
it compares, and the first pair it sees is line edge n against reference edge n+1. No mask waits for an
edge of the other input any more, so mode has no effect. The masks stay, and each still opens only while
its own input is low, so a release while an input is high cannot pass a false edge.

pd_en low clears the retiming flop through its reset, with no clock, and the retimed enable then clears
both phase flops and closes both masks. The pump therefore turns off even when the taps have stopped.

## Figures after the fix

The PFD block bench enables the detector 16 times across the period for lines of 0.97, 1.00 and 1.03
periods at both reference ends, and compares the net pump time of every pair in the four periods after
each enable with the true phase error of tap 8 edge n against tap 0 edge n+1. The runs were
`build/venv/bin/python benches/pfd_block.py --corner tt` (and `ss`, `ff`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest excursion after enable (ps) | 0.64 | 0.73 | 0.38 |
| False edges at enable | 0 | 0 | 0 |
| Outputs still high 200 ps after pd_en falls with the taps stopped | 0 | 0 | 0 |
| Retiming flop clock to enable (ps) | 15.2 | 19.6 | 12.5 |

The same enable deck was also run by hand at tt with the detector from before the fix, wrapped so that
tap 4 is left unused, at 1.0 GHz with a line of 0.98 periods in mode short. Every one of the 16 enables
read an excursion of 522 ps, about half a period of pump time on one output, as the race predicts for a
line 20 ps short of one period. The bench therefore catches the race.
