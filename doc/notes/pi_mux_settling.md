# Interpolator inputs that did not settle at the slow corner

## What was seen

The first form of the interpolator drove the blend slices straight from the last transmission gate of
each 8:1 tree, with 4 fF on the tree output to slow the edge. In a by-hand run of 18 codes at ss, two
periods a code, the step from code 15 to code 16 read 13.9 ps and the next 0.7 ps, and with 30 fF on
the blend node the same steps read 27.8 and -13.3 ps, so the code was not monotonic. At tt and ff the
same cell gave steps of 6.6 to 10.9 ps.

## Cause

A run that held each code five periods showed the mux A output after a sel change settling over several
periods, its rising edge at 169.0, 182.2, 183.9 and 184.1 ps in the second to fifth period. The three
gates in series and the 4 fF set a time constant of about 0.5 ns at ss, so the tree output did not reach
the rails within a half period and each edge started from where the last one left it. A weight change
alone settled within two periods, because it does not switch the trees.

## Fix

Each tree now drives a 2-fin inverter, and the edge is shaped by a 20 kΩ resistor and 4 fF after it, so
the tree's own resistance no longer sets it. The slice enables also moved to the rail side, so an enabled
slice holds its inner node at the rail. With this cell a sel change settled within one period at ss
(tap 1 step of 125.0 ps from the first to the fifth period), and the 18-code runs at tt, ss and ff gave
steps of 5.9 to 11.7 ps. The runs were by hand with a copy of the bench's deck, the cell as committed in
37350cb.
