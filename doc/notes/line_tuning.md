# Tuning range of the delay stage

## Symptom

With regular-threshold inverter devices in the stage, the line delay at typical changed only 6 % between the middle and the fast end of the control window, although the starving current rose by 28 %. A band then could not reach its neighbour's mid-window delay, and the fast preset would have left the line above 0.95 of a period.

## Cause

The inverter devices, not the starving devices, limited the current during the input transition. An rvt device with 0.4 V on its gate carries only about 4.5 µA a fin, so a 16-fin switch passed less than the 128 µA that the starving device offered.

## Fix

The inverter devices are now slvt with 16 fins, so they pass several times the starving current during the transition. This raised the mid-to-fast-end delay change at typical from 6 % to 10 %. The stage degeneration was then reduced from 1.5 kΩ to 1 kΩ, which gave the bias mirror more headroom near the top of the window and raised the same change at the slow corner from 8 % to 12.6 %. These figures come from a five-stage chain run by hand.
