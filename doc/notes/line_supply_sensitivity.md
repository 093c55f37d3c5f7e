# Supply sensitivity of the line

## Symptom

The first full line bench at typical gave a supply sensitivity of -0.409 on band 6 at the middle of the window, against the budget of |S| < 0.4. The line delay fell faster than the supply rose.

## Cause

The supply leg of the bias (30 kΩ from the input diode to vss) drew a current that grows about twice as fast as vdd_line, and it carried close to half of the bias current. That more than cancelled the rise of the delay with the larger swing.

## Fix

The supply leg is now 33 kΩ. The supply step on band 6 at typical then gave S = -0.346 and a mid-window delay of 1.036 ns, 3.8 % slower than before.

## Scaled stage

The full line bench at typical on commit de40974 (`build/venv/bin/python benches/line.py --corner tt --plot`) gave S = -0.440 on band 7, over the budget of |S| < 0.4. That commit launches a falling edge at every point and waits 3.6 ns after a step and 3.0 ns after the start-up (note on bias settling). The same bench on commit a2c29e1, with the falling edge held back and waits of 1.8 and 1.0 ns, had given -0.273 on the same stage.

`build/venv/bin/python scripts/line_settling.py --corner tt --band 7 --whole 0.5 1 2 --supply` ran the supply run of band 7 at tt with the bench's waits times 0.5, 1 and 2 (706 CPU seconds, commit 40d4b69).

| Waits after the start-up and the supply step | Delay at -5 mV | Delay at +5 mV | S |
|---|---|---|---|
| 1.5 and 1.8 ns | 1.02718 ns | 1.01880 ns | -0.573 |
| 3.0 and 3.6 ns | 1.02523 ns | 1.01854 ns | -0.458 |
| 6.0 and 7.2 ns | 1.02511 ns | 1.01852 ns | -0.451 |

The point at -5 mV follows the start-up and still moved by 2 ps between the shortest and the middle waits, which is most of the change in S. With the bench's present waits S is within 0.01 of the longest run. The earlier readings of -0.27 to -0.35, from which the supply leg was chosen, were taken with the shorter waits and the falling edge held back, so they cannot be compared with the present bench.

The supply leg of the bias has not been changed for this. It belongs to the bias design, and |S| at the slow and fast corners has not been measured with the present bench.
