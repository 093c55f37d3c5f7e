# Fit of one ten-cycle run

## What was seen

The loop bench now makes one ten-cycle transistor run for each reference end, and the joint fit over a
long and a short run became a fit of one series. Its first form was a single decay
e_n = e_s + (e_0 - e_s)(1 - G)^n, anchored at the start offset e_0 that the run measures before pd_en
rises. In the first run of `signoff sim signoff/dll.toml loop --corner tt` (commit 65a0e4e's bench
without the later fit, schematic netlists) it gave these figures.

| End | Phase errors of pairings 0 to 9 (ps) | G, e_s of the single decay | rms | G of the model |
|---|---|---|---|---|
| 1.0 GHz, short | 10.33, 9.91, 9.11, 8.34, 7.61, 6.96, 6.35, 5.82, 5.31, 4.87 | 0.031, -12.4 ps | 0.12 ps | 0.091 |
| 0.75 GHz, long | -33.27, -30.70, -26.47, -22.63, -19.32, -16.50, -14.12, -12.10, -10.40, -8.96 | 0.090, 10.1 ps | 0.58 ps | 0.127 |

Both static phase errors were far from the settling runs' 0.15 and -0.19 ps, and model_error_pct read
196 %.

## Cause

The first correction is smaller than the later ones. At 0.75 GHz the error fell by 7.7 % from pairing 0
to pairing 1, and then by 13.8 to 14.6 % a cycle. The pump's charge of pairing n moves vctrl at the
moment the next launch leaves tap 0, but vbn and vbp settle within about half a period, so that launch
gets only part of the correction and the launch after it gets the rest. A single decay anchored at e_0
cannot follow this, and the old joint fit hid it by leaving out the first pairing and fitting each
sign's amplitude freely.

## Fix

The fit now splits each correction over two launches,
x_n+1 = x_n - G (a x_n + (1 - a) x_n-1) with x_n = e_n - e_s, no charge before enable, and x_0 anchored
at the measured start. G, the share a and e_s are fitted over pairings 1 to 9, e_s by least squares at
each point of a grid over G and a. G keeps its meaning, the whole correction of one pairing once the bias
has settled, which is the G of the model. On the same series the fit gives the figures below.

| End | G | a | e_s | rms | G of the model, error |
|---|---|---|---|---|---|
| 1.0 GHz, short | 0.0803 | 0.49 | -0.14 ps | 0.010 ps | 0.0911, 13.4 % |
| 0.75 GHz, long | 0.1378 | 0.56 | -0.51 ps | 0.030 ps | 0.1272, 8.3 % |

`tests/test_loop_runs.py` checks the fit with known G, share and offset, with this measured series, and
with a planned start that differs from the measured one.
