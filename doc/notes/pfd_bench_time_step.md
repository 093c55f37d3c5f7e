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

## Later runs

Runs by hand for the cost of the bench gave more about the stop. Without the 50 ohm resistors, the taps
driven straight from their sources, the deck at 1.0 GHz and 0.97 periods ran to its end at 5 ps at tt,
with the same excursion as at 3 ps to 0.001 ps. At ff the same change left the points at 3 ps as they
were. There the decks stopped at 4 ps with the charge tolerance of 1e-17, with the whole pump and with
its input devices alike. With 1e-16 one stopped at 2.904 ns at node `enableb` inside the detector, the
inverted pd_en. The cost note,
under PFD bench within its share, gives every try. The step stays at 3 ps.
