# Behavioural delay line stalled the transient

## What was seen

The first bring-up ran the whole loop on behavioural blocks, with each inverter of the line written as a
B source that slews a capacitor at a current set by vctrl. The short band-search runs at mid-window
finished in about 2 s each. The control sweep of the 0.75 GHz start, which steps vctrl from 0.2 V to
0.5 V, never left its initial transient point and was stopped after 10 minutes of CPU time. A softer
current law (softplus in place of a clamp at 0.1 V) did not cure it.

## Cause

The cause was not isolated. The stall came only with the control at the low end of the window, where
the behavioural stage delay approaches two reference periods and ngspice reported a singular matrix at a
tap before gmin stepping.

## Fix

The behavioural line and bias were dropped. Bring-up used the transistor line and bias from the start,
with the PFD, pump, detector, combiner, dividers and output buffer behavioural (XSPICE gates and B
sources in `circuits/behavioural/`), and then each of those was swapped for its transistors.
