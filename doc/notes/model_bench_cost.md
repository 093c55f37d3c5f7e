# Cost of the model bench

## What was seen

The model bench cost about 11 CPU minutes a corner, and the loop bench repeats the same block measurements, because benches share no results. At ff (`build/venv/bin/python benches/model_bench.py --corner ff`, two runs at a time) it took 757 CPU seconds, of which the short-line decks took 500 s and the charge kicks 226 s. Two of the seven short-line decks stopped on their 5 ps step and ran again at 2 ps.

## Cause

Two things set the cost. The short line carried the whole false-lock detector as the load of taps 0 and 1, and its 202 devices were more than half of the deck, although a tap reaches the detector's flops only through two inverters. Every control point also ran all 16 bands, while the model reads most bands only at the mid preset, where the search tries them.

## Fix

The short line and the kick deck now carry only the detector's own pair of buffers on each tap, copied from its netlist, with the gates and pass devices that each buffered tap drives held at their bulk. All 16 bands run at the mid preset, and the other six control points run only the bands the search can keep and one band on each side. A first form without the driven gates left the buffered taps bare, and six of the seven decks at ff stopped on their time step, one of them also at 2 ps. With the driven gates in place, the decks at 0.535 and 0.735 V at ff still stop on their 5 ps step and run again at 2 ps, as two decks did before. No deck stopped at tt or ss.

The figures below compare one run before and one after at each corner. The ff runs before and after, and the ss run after, were made by hand with the command above and `--corner`. The tt run after was `MODEL_WORKERS=1 signoff sim signoff/dll.toml model --corner tt`. The tt and ss runs before were made by hand on an export of the tree before the change, one deck at a time. The runs after also measure the swallow ratio, which is new, and follow the logic's latencies, which moved the lock times.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cpu_seconds | 576 | 269 | 617 | 253 | 757 | 304 |
| cpu_line_seconds | 370 | 106 | 450 | 101 | 500 | 141 |
| cpu_kick_seconds | 197 | 80 | 157 | 87 | 226 | 66 |
| cpu_swallow_seconds | | 70 | | 50 | | 70 |
| bandwidth_mhz | 17.0019 | 17.0021 | 9.29685 | 9.29684 | 27.571 | 27.518 |
| gain_min | 0.096340 | 0.096342 | 0.050898 | 0.050899 | 0.16633 | 0.16609 |
| rj_ps, estimate | 3.88051 | 3.88052 | 4.48485 | 4.48485 | 3.4203 | 3.4184 |
| ends_locked | 2 | 2 | 2 | 2 | 1 | 2 |
| lock_ns | 523 | 539 | 523 | 549 | 523 | 539 |
| lock_failed_start_ns | 736 | 773 | 736 | 784 | 736 | 773 |

At ff the largest change of a searched band's line delay was 0.10 %. Band 8, which the search does not keep at ff, moved by up to 1.5 % at the window ends. Before, it ran 60 ps after a switch from band 7 that flips all four band bits, and now it runs after a cycle of its own band, so the old figure carried the switch. cpu_seconds counts every ngspice run of the bench, retries included, and the part figures count the last try of each deck. The ff run before had two ngspice runs at a time and every other run one (`MODEL_WORKERS=1`), all on a machine shared with other runs. At ff the decks that ran again at 2 ps were not the same before and after, which is the likely source of the 0.2 % change in bandwidth there, while tt and ss agree to five digits.
