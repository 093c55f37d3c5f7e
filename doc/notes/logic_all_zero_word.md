# All-zero detector word in the band search

## What was seen

In the logic bench case `unreachable_line_too_short_1.00GHz` (nominal tt parameters scaled so that band
15 reaches only 0.8 periods at the slow rail, 1.0 GHz with 40 % duty), the search ended at code 0 while the
model's `search_band` ended at code 15. The case still met its checks. The calibration-failure flag set
545 ns after reset and lock never set.

## Cause

Every trial line was shorter than 0.6 of a period, so every tap, tap 8 included, read 0. The logic reads
that word as long in the search, because a slow line whose reference pulse dies partway also leaves its
later taps at 0. The model's `reads_short` counts it as a thermometer code and reads it as short. The
model gives a silent line its own word with taps 1 to 7 at 1, which both read as long.

## Fix

None. The two rules agree on every word that a line below two periods gives, except the all-zero word,
and in the search that word comes only from a reference that no band can reach. There the search ends at
code 0 in place of 15, the PFD starts fail and the flag sets either way. Reading it as short would send a
silent slow line towards slower bands and could set the flag for a reference that a faster band reaches.
