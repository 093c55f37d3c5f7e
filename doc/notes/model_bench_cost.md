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

## Runs side by side

In the sign-off run the planted pump fault runs this bench at tt, ss and ff after all the other benches,
and it took 114, 111 and 148 s of wall time there, most of it in one kick run of 33 cycles (68 to 82 s)
and one swallow run (36 to 49 s) after the line decks. Four changes shorten the wall time.

| Change | Effect |
|---|---|
| Six runs at once (`MODEL_WORKERS` defaults to 6) | The six control points after the mid preset run in one round, not two |
| The kicks run as three runs of 12, 13 and 12 cycles side by side | Each run starts with its own unmeasured first cycle. The first run then has the two quiet cycles of the single run, and the last ends with the closing quiet cycle, so the baseline is the same three cycles as before |
| Each later kick run repeats, unmeasured, the kick before its first one | A kick moves the next cycle's tap 2 edge by a few percent of its own shift. A first try without the repeat moved the first kick of each later run by up to 0.008 ps and the random jitter estimate at tt from 1.92268 to 1.9316 ps |
| The swallow trains run as two runs of consecutive bands | Each run starts from its own operating point, as the single run did for its first band |

The kick runs also start at their first cycle with no nanosecond of settling, because nothing moves
between the operating point and the first edge, and they stop when the last cycle's reference falls,
because only rising edges are measured. The kicks hold 5.5 % more time points than the single run (23271
against 22040 at ff, 22891 against 21702 at tt) and the swallow runs 2 % more, so the bench holds about
2.5 % more time points in all. That is the cost of the shorter wall time.

These runs were `signoff sim signoff/dll.toml model --corner C` on commit 4fc078a (figures from the
model and the schematic, the random jitter an estimate). The before figures are those of the CI run at
f0109c1, whose benches and circuits are the same as on 6fc4efa before the change.

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| rj_ps, estimate | 1.92268 | 1.92267 | 1.72049 | 1.72067 |
| rj_bias_ps | 1.86608 | 1.86607 | 1.66745 | 1.66761 |
| bandwidth_mhz | 15.8753 | 15.8753 | 27.0996 | 27.0996 |
| lock_ns | 538.667 | 538.667 | 538.667 | 538.667 |
| gain_min | 0.0935423 | 0.0935423 | | |
| ends_locked | 2 | 2 | 2 | 2 |
| Peak kick sensitivity, mid and out | 2.227, 1.816 ps/fC | 2.227, 1.816 ps/fC | 1.772, 1.514 ps/fC | 1.777, 1.514 ps/fC |
| cpu_seconds | 191.9 | 201.8 | 238.2 | 196.2 |
| Wall time of the bench | | 216 s | 148 s (fault run) | 64 s |

Every other printed figure is equal. At ff every measured kick gave the same tap 2 edge to 0.00001 ps
except the last cycle of the first run, 0.0005 ps later, because that run now ends at its reference fall
and ngspice steps differently toward the end of a run. That kick is the peak of the mid node, which moves
by 0.3 %. The CPU seconds on this machine move with the load by more than the change: the line decks,
which did not change and write the same points, took 92 and 79 CPU s at tt in the two runs. The tt run
after waited for processor slots behind seven runs of other work trees. The ff run had most of the
cores free, with its line decks at the mid preset for 20 s, the six other control points for 13 s, the
kick and swallow runs for 22 s and the noise and model for 8 s. The ss corner was not run after the
change.
