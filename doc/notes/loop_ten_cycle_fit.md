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

The fit first split each correction over two launches, x_n+1 = x_n - G (a x_n + (1 - a) x_n-1) with
x_n = e_n - e_s, no charge before enable, and x_0 anchored at the measured start. On the series above it
gave G 0.0803 and 0.1378 (13.4 and 8.3 % from the model) with 0.010 and 0.030 ps rms. In the run of
`signoff sim signoff/dll.toml loop --corner ss` on commit 9ae6d4f, though, the 1.0 GHz run read 18.75,
18.34, 17.55, 16.73, 15.94, 15.18, 14.46, 13.78, 13.12 and 12.51 ps. Its third correction (0.82 ps) was
larger than its second (0.79 ps), so part of each correction still arrived two launches later. The
two-launch fit put e_s at -1.9 ps, where the settling run read +0.6 ps, and G at 0.041, 21 % from the
model's 0.052. At G near 0.05 ten cycles correct only a third of the offset, so e_s and G trade off.

The fit now gives share a of each correction to the next launch and spreads the rest over the later
launches, falling by a tail ratio b from one to the next, so x_m = x_m-1 - G sum_k w_m-1-k x_k with
w_0 = a and w_j = (1 - a)(1 - b) b^(j - 1). G, a, b and e_s are fitted over pairings 1 to 9 by least
squares from twelve starting points. G keeps its meaning, the whole correction of one pairing once the
bias has settled, which is the G of the model. The table gives this fit on the cycle tables that the
runs printed (the ss run on commit c7f5011 fitted it itself, the others were fitted again from their
printed tables).

| Run | End | G | a | b | e_s | rms | G of the model, error |
|---|---|---|---|---|---|---|---|
| tt, b009c09 | 1.0 GHz | 0.0855 | 0.51 | 0.13 | +0.22 ps | 0.009 ps | 0.0900, 5.2 % |
| tt, b009c09 | 0.75 GHz | 0.1411 | 0.57 | 0.05 | -0.87 ps | 0.005 ps | 0.1264, 10.4 % |
| ff, a6453ad | 1.0 GHz | 0.1525 | 0.53 | 0.10 | +0.40 ps | 0.008 ps | 0.1574, 3.2 % |
| ff, a6453ad | 0.75 GHz | 0.2377 | 0.57 | 0.07 | -0.25 ps | 0.030 ps | 0.2266, 4.7 % |
| ss, c7f5011 | 1.0 GHz | 0.0474 | 0.48 | 0.14 | +0.48 ps | 0.003 ps | 0.0515, 8.6 % |
| ss, c7f5011 | 0.75 GHz | 0.0775 | 0.57 | 0.02 | -1.23 ps | 0.002 ps | 0.0680, 12.3 % |
| ss_cold, a6453ad | 1.0 GHz | 0.0662 | 0.56 | 0.05 | +0.68 ps | 0.004 ps | 0.0728, 10.0 % |
| ss_cold, a6453ad | 0.75 GHz | 0.1147 | 0.54 | 0.07 | -0.79 ps | 0.003 ps | 0.0986, 14.0 % |

At 1.0 GHz e_s now lies within 0.5 ps of the settling runs' static phase errors (0.15, 0.20, 0.61 and
0.20 ps). At 0.75 GHz it reads -0.25 to -1.23 ps against -0.21 to +0.13 ps, and G stays 5 to 14 % above
the model there. `tests/test_loop_runs.py` checks the fit with known G, share, tail and offset, with the
ss series above, and with a planned start that differs from the measured one.
