# Pump null deck without an operating point at ss_cold

## What was seen

`build/venv/bin/python benches/cp_block.py --corner ss_cold` (ss, 0.665 V, -40 °C, passives 1.15) ran its static and leakage sweeps and then stopped in the null deck with "transient op failed, timestep too small". The bench exits with code 1 and prints no null and no preset figures. The same happened in the pump guide's earlier crossing run.

## Cause

The null deck holds ten detectors, each with its own bias and pump, at five control levels. At the slow process and -40 °C its operating point does not converge. Gmin stepping and source stepping both failed, with singular matrix warnings on the internal nodes of the off mid-preset switch (Nmidswp) and of the trim device Ndntrim in several pumps. The 10 GΩ shunts of the deck (`rshunt=1e10`) do not reach those internal nodes. The PFD bench, with one detector and pump a deck, converges at the same crossing.

## Fix

Not made, because the pump bench belongs to another block. A copy of the deck started from zero node voltages (`uic`) with the supply ramped over 100 ps ran to its end in 147 CPU seconds. Its nulls (113 to 133 ps) and charge gain (3.7 to 9.4 µA, against 12.0 µA from the PFD bench) show that the detectors had not reached their normal state by the measured cycles 2 and 3, so that copy gives no result. The proposed fix is that start with a lead of several reference cycles before the measured cycles, or a `.nodeset` on the pump's switch and mid-preset nodes. Until then the PFD bench's nulls at ss_cold (-0.29, -0.22 and +0.02 ps at 0.2 V, mid window and vdd - 0.2 V) stand in for the pump bench's.
