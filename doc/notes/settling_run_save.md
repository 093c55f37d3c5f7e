# Settling runs kept every vector

## What was seen

The settling runs of the loop bench run through ngspice's pipe with halts. Their deck names the vectors
that the bench reads in a `.save` line, yet the runs kept every node voltage and branch current. A run of
a small RC deck through the pipe in ngspice 45 showed the cause.

## Cause

The bench sent `delete all` before every part of the run, the first included, to clear the halt of the
part before. Sent before the first `tran`, it also clears the deck's `.save`. Sent after the transient has
begun, it leaves the saved vectors as they are.

## Fix

The bench sends `delete all` only before each `resume`. A test runs the RC deck with halts, asks for a
vector that its `.save` leaves out, and expects the run to fail. With the old order the test fails, because
the vector is there. The loop bench at tt on commit f2c56c1 gave every figure of the CI run at 273b7bb
(cost note, decks that keep only the vectors they read).
