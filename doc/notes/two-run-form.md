# Two-run loop form stopped on its time step

## What was seen

The whole transistor loop costs more than 30 CPU minutes at one corner (see the note on the cost of
the whole transistor loop), so the specification's two-run form was built first. Its settling run used
a fitted behavioural line, each stage a B source that slews a node at a rate set by vbn and a sharp
comparator on the tap, with the XSPICE combiner and divide-by-eight, and the PFD, pump, bias and detector
on transistors. The fit matched the swept transistor line within 1 %.

At typical the settling run stopped with a time step too small, first on the branch of the comparator
source of tap 8 at the moment pd_en rose, and, once that source was made a Norton source of 200 Ω, on the
branch of the preset_fast source 26 ns into the run. A 1 ps step did not cure it. The runs with only
transistor blocks at a 2 ps step never stopped this way.

## Cause

The stops came only where behavioural B sources and XSPICE bridges shared nodes with the kit's
transistors. The exact cause was not isolated.

## Fix

The loop bench settles the whole transistor loop at every corner in place of the two-run form, which is
a stronger test and costs about 45 to 65 CPU minutes a corner with the two reference ends run in
parallel. The two-run form stays open in the pending list.
