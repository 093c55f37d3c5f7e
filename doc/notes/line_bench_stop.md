# Line bench stopped at its last time point

## Symptom

The first run of band 0 at typical ended with "timestep too small" at 10.6785 ns, the stop time of the deck, after the whole analysis had run.

## Cause

Hold times were not whole picoseconds, so breakpoints fell half a picosecond off the 1 ps step grid. ngspice then reached a breakpoint about 1e-24 s short and could not take the remaining step. Band 15 stopped the same way at a control step.

## Fix

Every hold time is now rounded up to a whole picosecond, every source time is written on that grid, and each source runs 1 ns past the stop time.
