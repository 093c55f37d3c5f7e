# LVS target of the stock flow

## What was seen

`make lvs` of the stock flow, run by hand on a finished run of the logic, stopped in its first step with
`Error: cdl.tcl, 5 can't read "::env(CDL_FILE)": no such variable` while it wrote `6_final.cdl`.

## Cause

The ASAP7 platform of the installed flow names no CDL netlist of its standard cells, so the flow cannot
write the layout's netlist for KLayout's LVS.

## Fix

None in the flow, which is not the project's to edit. `flow/run.sh` stops after the final report, before
`make lvs`, and prints that it does so and why. No LVS of the logic's layout is run.
