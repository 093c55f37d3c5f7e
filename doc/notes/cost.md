# Cost of the whole transistor loop

## Measurement

A 10 ns transient of `dll_top` at typical was timed before the loop bench was written. The top held
1018 transistors (first-cut netlists of every block), the reference ran at 1.0 GHz through 50 Ω with
20 ps edges, and the largest time step was 1 ps. The operating point of the top did not converge, so the
run started from `uic` (see the note on the combiner operating point).

| Largest step | Simulated time | CPU time | Time points | CPU per point | CPU per simulated ns |
|---|---|---|---|---|---|
| 1 ps | 10 ns | 331 s | 10137 | 32.7 ms | 33 s |
| 1 ps | 3 ns | 97 s | 3053 | 32 ms | 32 s |
| 2 ps | 3 ns | 56 s | 1555 | 36 ms | 19 s |
| 3 ps | 3 ns | 39 s | 1061 | 36 ms | 13 s |

The cost per point is about 32 µs a transistor. The number of points follows the largest step, so the
step sets the cost. At a 3 ps step the whole top stopped with a time step too small on the reference node
in one of three runs, and a 4 ps step stopped the same way within 20 ps. The loop bench therefore uses
2 ps (125 points an output cycle at 4 GHz) and repeats a run at 1 ps if it stops on its time step.

## Measured in CI

In one `.ci/run` on 8 cores, with the line, loop and PFD benches of all three corners running at once,
the loop bench took 68 CPU minutes at tt and 66 at ss (line sweeps about 17 and 17, loop runs 50 and 49),
and the whole CI took 57 minutes of wall time. At ff one loop run stopped on its time step and was
repeated at 1 ps, which roughly doubles its cost. Since then a failed reference end stops the other end
at once, so a corner that cannot run ends early.

## Consequence for the loop bench

The phase error must settle until it moves by less than 0.5 ps over 20 reference cycles. With a loop
gain near 0.17 to 0.27 a cycle and a start 2 % from one period, that takes about 55 reference cycles
after the PFD is enabled, 60 ns at 1.0 GHz and 80 ns at 0.75 GHz, about 50 CPU minutes for the two ends
at a 2 ps step. That is over the 30 minutes a corner past which the specification's two-run form serves.
The two-run form stopped on time-step failures (see its note), so the loop bench settles the whole
transistor loop at every corner, with the two reference ends run in parallel, and `make sim` runs the
same bench at typical.
