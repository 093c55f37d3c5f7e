# Combiner operating point

## Failure

The first combiner bench stopped before its transient began. ngspice reported that the transient operating point failed with a time step too small, and every node voltage of the last iteration was NaN. At typical the failure needed the latch of the divide-by-two together with a 50 ohm tap source. At the fast corner (-40 C) the output buffer alone failed the same way, while the same inverters without their wire capacitors converged. Gmin stepping, source stepping, `rshunt`, `cshunt` and a nodeset on the divider did not cure it at every corner.

## Cause

The BSIM-CMG model of the kit returns NaN during some Newton iterations of the operating point. The nodes that are held only by off devices or by a latch make this more likely. The circuits have a valid operating point, so this is a solver limit and not a design error.

## Fix

Each deck of the combiner and detector benches ramps vdd from zero over 100 ps and starts the transient with `uic`, so no operating point is solved. The benches leave the first reference cycles out of every figure. The divider also has a weak keeper on its s node, which holds q when the pulse train stops. You need the same start in any deck that includes these cells, the top level included.
