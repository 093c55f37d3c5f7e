# Match bench tap deck and the narrower pulse

## Failure

The CI run at commit 9c9b094 failed in the match bench at tt. The tap deck with a 10 mV shift on the
pulse generator's input NMOS stopped with "tap edge at 0.285 ns makes 2 v(merged) edges, 1 expected", and
the bench stopped its other runs. The baseline tap deck had passed.

## Cause

The tap deck replays one tap edge and ends 80 ps after it. It counted every rising and falling edge of the
merged pulse in that window. The pulse generator now sets its width with gate loads, and the merged pulse
at tt is 41 ps wide in place of 53 ps, so its fall came before the end of the deck. Only the rise of the
merged pulse carries the tap's timing.

## Fix

The tap deck reads rising merged edges only (the `directions` entry of its layout in `benches/match.py`).
The output deck still reads both edges of clk_out. A test in `tests/test_match.py` gives a 41 ps pulse,
which fails when both directions are read and gives the rise when only rises are read, and a second rise
in the window still fails. The CI run at commit beb559d passed with stage_sigma_pct 0.752 % and a
combiner sigma of 0.722 % at 1.0 GHz.
