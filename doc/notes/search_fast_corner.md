# Band search fails at ff, 0.75 GHz and 40 % duty

## What was seen

On the scaled stage at ff the model bench gave `lock_ns` = 2133, over the row lock_time's 1000 ns
(`signoff sim signoff/dll.toml model --corner ff` at commit cbe4fdf, and the same by hand at a2c29e1).
Every start at 0.75 GHz and 40 % duty ended without lock. The starts at 50 and 60 % duty locked in band 15
at logic cycle 43.

## Cause

The search begins in band 8 at the mid preset. On the scaled stage band 8 gives 0.788 ns there at ff,
held or after a switch alike. The detector word reads a short line only for lines from 1 - duty to one
period, and at 40 % duty and 0.75 GHz that is 0.800 to 1.333 ns. Band 8 therefore reads no delay, which the
search takes as long, and the search walks down to band 0. The PFD then fails twice and the logic
reports a calibration failure. Before the scale band 8 gave 0.919 ns at ff and the search worked.
The note on the all-zero detector word left that word read as long because it came only from a
reference that no band can reach. On the scaled stage at ff it comes from the first band the search
tries, for a reference that band 15 reaches.

The same failure makes the bench's search keep band 0 at ff, so the short line measures every band at
every control there, which costs about 140 CPU s against about 90 before.

## Fix

The fixed loads of the stage now take up the tap loads that did not grow with it (Cf1 of 41.7 fF and Cf0
of 44.7 fF in place of 30.5 and 33.5 fF), which puts the delays back where the band plan had them before
the scale. The short line at ff then gives band 8 0.886 ns at mid-window, and at ss band 0 0.928 ns
(`model_bench.delays_at` by hand on the stage of commit 9c8eff8). The model bench's figures on that stage are in
the README.
