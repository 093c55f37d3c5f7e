# Pump null deck without an operating point at ss_cold

## What was seen

With the first bias, `build/venv/bin/python benches/cp_block.py --corner ss_cold` (ss, 0.665 V, -40 °C, passives 1.15) ran its static and leakage sweeps and then stopped in the null deck with "transient op failed, timestep too small". The bench exited with code 1 and printed no null and no preset figures. The same happened in the pump guide's earlier crossing run.

A copy of that deck, run by hand from zero node voltages (`uic`) with the supply ramped over 100 ps, ran to its end in 147 CPU seconds. Its nulls (113 to 133 ps) and charge gain (3.7 to 9.4 µA, against 12.0 µA from the PFD bench) showed that the detectors and pumps had not reached their normal state by the measured cycles 2 and 3, so that copy gave no result.

## Cause

The null deck holds ten detectors, each with its own bias and pump, at five control levels. At the slow process and -40 °C the search for its operating point did not converge. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient's own operating point search then stopped with a time step too small. The log shows singular matrix warnings on the internal nodes of the off mid-preset switch (Nmidswp) and on its gate node midb, and on the trim device Ndntrim. The 10 GΩ shunts of the deck (`rshunt=1e10`) do not reach the internal nodes of the devices.

Dynamic gmin stepping appears in the null deck's log at every corner, tt included, and at tt and ff with a singular matrix warning on an internal node of Ndnbdummy. The search is close to failing at every corner.

## Fix

The mend is in the pump bench and not in the pump. The null deck now starts its operating point search with a `.nodeset` on the four preset nodes of each pump. Both presets are off in this deck, so the guesses are exact.

| Node in each pump | Nodeset |
|---|---|
| midb, output of the mid-preset inverter | vdd |
| fastb, output of the fast-preset inverter | vdd |
| midlevel, mid-preset divider | vdd/2 |
| fastlevel, fast-preset divider | 0.7 vdd |

A nodeset only steers the first iterations and is then released, so the deck should find the same operating point wherever it converged before. The table below compares the bench before and after the mend, with the present bias. Each run is `build/venv/bin/python benches/cp_block.py --corner NAME`.

| Corner | Nulls at 0.2 V, low edge, middle, high edge, vdd - 0.2 V, before (ps) | The same after the mend (ps) | Largest change (ps) | Bench CPU time after (s) |
|---|---|---|---|---|
| tt | -0.11, +0.40, -0.01, -0.05, +0.90 | -0.11, +0.40, -0.01, -0.05, +0.90 | below 1e-5 | 110 |
| ss | -2.83, -0.70, -0.45, +0.40, +1.98 | -2.83, -0.70, -0.45, +0.40, +1.98 | below 1e-5 | 113 |
| ff | +0.43, +0.38, -0.02, -0.30, +0.15 | +0.43, +0.38, -0.02, -0.30, +0.15 | below 1e-5 | 116 |
| ss_cold | +0.57, +0.34, -0.25, -0.69, -0.27 | +0.57, +0.34, -0.25, -0.69, -0.27 | below 1e-4 | 111 |

The tt, ss and ff nulls also agree with the pump guide's results within 0.01 ps.

The bias now has every device but the pump copy four times as wide. With it, the unmended deck found its operating point at ss_cold after a singular matrix warning on Nmidswp and dynamic gmin stepping, and ran to its end (the ss_cold row of the table, before the mend, 114 CPU seconds for the bench). So the present tree no longer shows the failure. To show that the mend cures it, the ss_cold null deck was run by hand with the first bias (`circuits/bias.sp` of the tree before the four-times bias, copied into a folder under `build/`) and with the nodesets added.

| Hand run of the null deck at ss_cold, first bias | Operating point | Nulls at 0.2 V, low edge, middle, high edge, vdd - 0.2 V (ps) | CPU time |
|---|---|---|---|
| As the bench wrote it | gmin and source stepping failed, no transient | none | 31 s |
| With the nodesets, `op` only | converged by dynamic gmin stepping | | 4.4 s |
| With the nodesets, whole deck | converged by dynamic gmin stepping | +0.57, +0.34, -0.25, -0.69, -0.27 | 92 s |

A nodeset on the switch nodes dnsrc and upsrc as well also converged, without any singular matrix warning. It was not kept, because the level of an off switch node is a guess and the preset nodes alone sufficed.

The detector bench's nulls at ss_cold (-0.29, -0.22 and +0.02 ps at 0.2 V, mid window and vdd - 0.2 V) stood in for the pump bench's until this run. They hold the bias at mid window for every pump, so only their mid-window figure compares with the pump bench's, -0.22 against -0.25 ps.
