# Rail detector map at ss_cold

## What was seen

The rail detector bench at ss_cold (ss devices, 0.665 V, -40 °C, passives at 1.15) flagged three of its
four held lines, where the project row `rail_held_flagged` asks for four. The run was
`build/venv/bin/python benches/rail_detect.py --corner ss_cold` on commit 95ea58a, with the schematic
netlists, beside other benches on the 8 cores.

The case that failed was the line held at 1.1 periods at 1.0 GHz. Its map deck read this net pump charge
into vctrl in the last cycle at each held level.

| Level (V) | 0.3473, lock point | 0.4745, threshold | 0.5221 | 0.5698 | 0.6174 | 0.6555 |
|---|---|---|---|---|---|---|
| Net charge (fC) | -0.400 | +1.968 | +2.119 | +1.777 | +0.586 | -1.015 |

The control stops at 0.631 V, 157 mV past the threshold, and the release deck kept `outside` high in every
cycle there. The bench still counts the case as not flagged, because it also asks that the pump drive the
control outwards at every level from the lock point up, and the lock level read a charge of the wrong sign.

## Cause

The lock level is the map's first, measured in the fifth reference cycle, 4.2 to 5.2 ns after the `uic`
start at 1.0 GHz. At ss_cold the pump's replica amplifier comes up from `uic` in about 6.6 ns, and until
then its up source is weak, so the pump gives net down charge (note on the settling gain at ss_cold). At
0.75 GHz the same cycle lies at 5.5 to 6.9 ns and read +1.33 fC. The replica's output is not saved in
these decks, so the start-up is inferred from its timing and from the run after the fix.

## Fix

The map deck now waits seven reference cycles in place of three before the first level's slot
(`MAP_LEAD` in `benches/rail_detect.py`), so the lock level is measured from 8.2 ns at 1.0 GHz and 10.9 ns
at 0.75 GHz. Each map deck runs four cycles longer. `tests/test_rail_detect.py` checks that the first
measured cycle starts after 6.6 ns and half a period at both ends. The judgement of a held case is
unchanged.

## Figures after

The runs below were made by hand with the schematic netlists, beside other benches on the 8 cores. The
lock level's charge is that of the map deck's first level, in fC.

| Run | Commit | Lock level charge, 1.0 GHz 1.1 and 0.85 lines | The same, 0.75 GHz | Held lines flagged | CPU seconds printed |
|---|---|---|---|---|---|
| `benches/rail_detect.py --corner ss_cold`, before | 95ea58a | -0.400, -2.675 | +1.330, -2.634 | 3 | 112 |
| `benches/rail_detect.py --corner ss_cold`, after | 907a34f | +1.420, -2.041 | +1.716, -2.504 | 4 | 126 |
| `benches/rail_detect.py --corner tt`, before | the bench of efbfdd4 on 907a34f | +1.769, -2.567 | +2.492, -3.651 | 4 | 111 |
| `benches/rail_detect.py --corner tt`, after | 907a34f | +1.769, -2.567 | +2.492, -3.651 | 4 | 126 |
| `signoff sim signoff/dll.toml rail_detect --corner tt`, after | 907a34f | | | 4 | 125 |

At ss_cold the later first level moved the lock level's charge toward the pump's full up current in all
four cases, by +1.82 fC in the one that failed. Every other level read the same charge within 0.001 fC,
and the bench flags all four held lines. At tt every figure that the bench prints is the same to the last
digit before and after, and the signoff run meets the rows rail_window (0.35 mV), rail_lock_flagged (0),
rail_held_flagged (4) and rail_leakage (4.61 pA), as in the CI run at 73381fa. The bench's CPU time rose
by 13 % at tt. At the other four crossings the bench after the fix gave every printed figure of the run
before it (crossings note, third round).

