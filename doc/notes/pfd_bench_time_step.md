# PFD enable deck stops on its time step

## What was seen

The enable deck of the PFD block bench (one detector with its pump and bias, 16 enables in turn at
1.0 GHz, line of 1.00 period) stopped at typical with a largest time step of 5 ps and of 10 ps. ngspice
reported "Timestep too small" at 6.0025 ns (5 ps) and 2.925 ns (10 ps), with trouble at the tap 0 input
node, at times when no source has a corner. The same deck ran to its end with a largest step of 2 ps and
of 3 ps. The runs were the bench's `enable_deck` called by hand at tt with the step changed.

## Cause

Not found. The log also warns of a singular matrix at the internal nodes of devices whose source and
drain are tied together (the gate load copies in the detector and the switch load copies in the pump).
Removing the detector's copy did not stop the failure at 5 ps, so those warnings alone do not explain it.

## Fix

The enable and disable decks run with a largest step of 3 ps, which takes 31 % fewer time points than 2 ps and
moves the excursion figure by about 0.2 ps. A deck that still stops on its time step runs again at 1 ps,
and a deck that fails in any other way fails the bench.
