# First launch after a uic start is short

## What was seen

The first two-run decks enabled the PFD a quarter period after the second launch left tap 0. In the
settling run at typical the first phase errors after enable were -555 ps at 0.75 GHz and -0.03 ps at
1.0 GHz, where a start 2 % from one period should give about 27 ps. The first tap 0 edges at 0.75 GHz
came 0.77 ns apart, and at 1.0 GHz the first launch left tap 0 a whole period late. The ten-cycle
transistor run at 1.0 GHz began at 31.5 ps in place of about 20 ps.

## Cause

Every whole-top run starts from uic. The control node and vbn and vbp are preset by `.ic`, but the bias
mirror's own nodes start at 0 V, so vbp sits near the supply and the line's pull-up current is nearly
zero for about the first nanosecond. The first launch is lost or slow, and the second still crosses a
line whose bias is settling.

## Fix

pd_en now rises a quarter period after the third launch leaves tap 0, and a PFD that retimes the enable
on tap 4 is released by the next tap 4 edge. The second launch fills the line at its settled delay, and
the first edges that the PFD pairs are those of the third launch. The extra reference cycle costs about
8 % of a ten-cycle run.
