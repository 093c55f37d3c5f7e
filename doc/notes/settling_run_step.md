# Settling run stopped on its time step above 2 ps

## What was seen

The settling run of the loop bench was first set to a 5 ps largest step, which is 50 steps an output
cycle at 4 GHz, because its only transistors are the PFD, pump, bias and detector. At typical
(`benches/dll.py loop --corner tt`) both reference ends stopped with a time step too small 2.4 ns into
the run, and ngspice named node `pd_en`. It warned of a singular matrix at an internal node of the
retiming latch in the PFD just before. A 3 ns copy of the deck stopped the same way at 3 ps and at 4 ps,
at 1.93 ns, just after the first tap 4 edge that follows the rise of pd_en.

## Cause

The stop came with the PFD that retimes pd_en on tap 4, at the first tap 4 edge that sets its retiming
flop. The singular matrix was reported at an internal node of `Nretimelatchp` in that PFD, a tap 4 load device that
has its drain and source tied to vss. The exact cause was not isolated, and the same step was not tried
on the whole top with this PFD.

## Fix

The settling run and the fit runs of the behavioural line take the same 2 ps largest step as the
transistor runs, and a stop is tried again at 1 ps. At 2 ps no settling run stopped at tt.
