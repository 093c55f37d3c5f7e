# Headroom of the degenerated bias mirror

## Symptom

With the control input pulling directly on the degenerated P diode, the stage current stopped rising above vctrl = 0.4 V at typical, and at the slow corner the N and P starving currents drifted apart by up to 20 %.

## Cause

The P diode, its degeneration resistor and the control input sat in one branch from vdd_line to vss. At 0.665 V the drop across the resistor (about 0.15 V) and the diode's source-gate voltage (about 0.35 V) left the control input and the mirror device under the diode in the linear region.

## Fix

The control input now feeds a plain PMOS diode (n1), which carries no degeneration. Two copies of n1 drive separate references: a degenerated N diode that makes vbn, and a plain N mirror that sinks the current of a degenerated P diode that makes vbp. Every branch now holds at most one degenerated device. In a DC sweep at the slow corner the stage current still rose by 25 % from vctrl = 0.3 V to 0.4 V, where it had stalled before.
