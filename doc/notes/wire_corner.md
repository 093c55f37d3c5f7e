# Doubled-wire slow corner

## Runs

The corner `ss_wire` is the slow corner (ss devices, 0.665 V, 100 °C, resistors and capacitors at 1.15) with `wfac` at 2, which doubles the wire loads of the delay line and the combiner (see the note on wire loads). The configuration `signoff/dll_wire.toml` runs the line, model and loop benches there. Each bench ran once by hand, one at a time, with `SPICE_SLOT_FOLDER` set to the shared slots.

| Bench | Command | Commit | CPU seconds |
|---|---|---|---|
| line | `signoff sim signoff/dll_wire.toml line --corner ss_wire` | 114bd9b | 73.8 |
| model | `MODEL_WORKERS=3 signoff sim signoff/dll_wire.toml model --corner ss_wire` | 0af2285 | 259.6 |
| loop | `RUN_SLOTS=3 MODEL_WORKERS=3 signoff sim signoff/dll_wire.toml loop --corner ss_wire` | 785bb75 | 1681.7 |

The line bench ran before q and qb lost `wfac` in the top, which its short line does not contain, so its decks equal those of the later commits. The commits between 0af2285 and 785bb75 changed scripts and tests only. The header that signoff wrote for the corner sets `.param wfac=2.0`, and the decks that the benches wrote take it through `{...*cfac*wfac}`. A deck of one such capacitor with the header's parameters read 2.3 fF for `{1f*cfac*wfac}` in ngspice.

## Figures

Every figure comes from the schematic or from the model, as the bench says. The ss figures come from the CI run at commit 2d9541e (`.ci/run`). The commits from 2d9541e to this work changed nothing that the three benches run at ss. The table is the record of the runs before the pulse generator was changed, and the section on the fix gives the loop bench's rows after it.

| Row | Limit | ss | ss_wire | Source |
|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.333 GHz | 1.323 GHz | line bench, short line |
| range_high | at least 4.0 GHz | 4.919 GHz | 4.875 GHz | line bench, short line |
| band_overlap | at least 10 % | 79.34 % | 79.12 % | line bench, short line |
| lock | 1 | 1 | 0, missed | loop bench, both runs of the two-run form |
| static_phase_error | at most 5 ps | 0.717 ps | 0.714 ps | settling run |
| bandwidth_loop | at most 50 MHz | 8.277 MHz | 8.199 MHz | settling run |
| model_agreement | at most 20 % | 11.70 % | 15.79 % | model and ten-cycle transistor runs |
| one_period_model | 2 | 2 | 2 | model |
| random_jitter | at most 4 ps | 2.081 ps | 2.059 ps | model estimate from simulated sensitivities and device noise |
| lock_time | at most 1000 ns | 549.3 ns | 549.3 ns | model |
| bandwidth | at most 50 MHz | 8.666 MHz | 8.655 MHz | model |

The rows `pi_monotonic` and `pi_inl` were not run, because the interpolator bench is not built yet. The short line's largest fall minus rise delay of a stage is 5.20 ps at ss_wire in band 15, against 5.02 ps at ss.

The line and the model move little. A tap carries about 50 fF of stage load and gates against 1 fF of wire, so doubling the wires slows the line by under 1 %.

## Lock is missed

Both settling runs settled (0.714 ps at 1.0 GHz and 0.032 ps at 0.75 GHz), and both ten-cycle transistor runs showed the one-period word in every cycle and a correction of the right sign. Both ten-cycle runs failed on the count of four output cycles in each reference cycle, so `locked` is 0.

| Ten-cycle run | Output cycles in the ten reference cycles | Merged pulse width | Low time between pulses |
|---|---|---|---|
| 1.0 GHz, line 2.2 % short, ss | 4 in each | 80 ps | 43 ps at least |
| 1.0 GHz, line 2.2 % short, ss_wire | 1, 0, 1, 0, 1, 0, 1, 0, 1, 0 | pulses run together into one or two of 480 to 970 ps a cycle | 1 to 34 ps, once or twice a cycle |
| 0.75 GHz, line 3.9 % long, ss | 4 in each | 80 ps | 44 ps at least, between tap 7 and tap 0 |
| 0.75 GHz, line 3.9 % long, ss_wire | 4, 3, 4, 3, then 4 | 107 to 120 ps | 1 to 37 ps between tap 7 and tap 0 |

The widths and low times come from the merged node of the combiner in the runs' waveforms, read with the project's edge measurement. At 0.75 GHz the run with the line 3.9 % long leaves 121 to 143 ps from tap 7 to the next tap 0. With 108 ps pulses the merged node stays low for only 1 to 21 ps there in cycles 0 to 3, and cycles 1 and 3 count three. From cycle 4 on, with 25 ps or more, every cycle counts four.

The combiner bench confirmed it with ideal equal phases (`build/venv/bin/python benches/comb_block.py --corner ss_wire` by hand at commit c48b533). At 0.75 GHz the pulse at the pulse generator is 92.8 ps wide against 67.3 ps at ss, and the merged pulse 107.7 ps against 79.3 ps. At 1.0 GHz the merged pulses, 125 ps apart, no longer return low (the merged node stays above 0.21 V), the output gave 8 rising edges in 8.5 reference cycles, and the bench stopped with "7 output periods on the rise edge, at least 30 expected".

## Cause

The pulse width is set by the pulse generator's delay chain, three inverters of one fin and a 40 nm channel. Their nodes carry little gate and drain capacitance, so the 0.15 fF local wire on each is a large share of the load. The width grew by 38 % when the wire doubled, which puts the wire at about 40 % of each chain node at ss (an estimate from that growth, assuming the delay is proportional to the node capacitance). At ss the merged pulse already leaves only 43 to 46 ps low at the tap spacing of 1.0 GHz. In the run at 0.75 GHz above, 21 ps of low time or less came with lost output cycles and 25 ps or more did not, so the 28 ps that the doubled wire adds to the pulse uses up that margin.

A copy of the tree at commit 71e8fdb with the four wires of the chain (inverted, delay1, delay2 and delayed) written without `wfac`, and every other wire of the line and combiner doubled, confirmed it. The combiner bench at ss_wire on that copy gave a pulse of 67.6 ps, a merged pulse of 82.2 ps at 1.0 GHz and 81.9 ps at 0.75 GHz, and four output cycles a reference cycle at both ends with an output period spread of at most 0.12 ps at 1.0 GHz. The copy was a test and is not part of the design.

This is a weakness of the circuit, not of the bench. A fix belongs in the pulse generator, with a pulse width set by capacitance that the wire does not dominate, or a narrower pulse at ss, and it must be checked at every corner. The next section gives the fix.

## Fix

The pulse generator's width now comes from gate loads that the chain drives (commit a93b5a5). Each of the three chain nodes carries one n and one p device with a 60 nm channel as its load, and the chain devices that carry the width-setting edge are sized for it. The wire on each node is then a small share of its load. The input inverter and the load that each tap sees are unchanged. The note on the combiner gives the sizes and the reasons.

The combiner bench ran by hand with `build/venv/bin/python benches/comb_block.py --corner C` before the change (commit f80d8e9, the circuits of e640a4f) and after it (the circuits of a93b5a5). The figures come from the schematic with ideal tap phases, in ps.

| Figure | ss before | ss_wire before | ss after | ss_wire after |
|---|---|---|---|---|
| Pulse width at the pulse generator | 67.32 | 92.82 | 43.07 | 46.73 |
| Merged pulse width at 0.75 GHz | 79.29 | 107.38 | 54.15 | 60.23 |
| Least low time between merged pulses at 1.0 GHz | 45.51 | 2.54 | 70.71 | 64.63 |
| Output periods at 1.0 GHz, rising edge | 33 | 7, failed | 33 | 32 |

Doubling the wires now widens the pulse by 8.5 % and the merged pulse by 11.2 %, where it widened them by 38 % and 35 % before. Part of the remaining growth comes from the 1 fF wires of the pulse nets and the merge, which the pulse generator does not hold. At every corner and crossing that ran, the least low time at 1.0 GHz is 64.6 ps or more, and the narrowest merged pulse, 32.8 ps at ff, is about three times what the divider needs (see the note on the combiner).

The loop bench ran once more at ss_wire on commit cc6809d, whose circuits are those of a93b5a5, with `RUN_SLOTS=1 MODEL_WORKERS=1 signoff sim signoff/dll_wire.toml loop --corner ss_wire` (one ngspice run at a time, 1513.8 CPU seconds, 1537 s of wall time). It locked. The figures come from the schematic and the model, as in the table above.

| Row or figure | Limit | ss_wire before the fix | ss_wire after the fix |
|---|---|---|---|
| lock | 1 | 0, missed | 1 |
| static_phase_error | at most 5 ps | 0.714 ps | 0.714 ps |
| bandwidth_loop | at most 50 MHz | 8.199 MHz | 8.199 MHz |
| model_agreement | at most 20 % | 15.79 % | 13.31 % |
| Output cycles in each reference cycle, 1.0 GHz ten-cycle run | 4 | 1 or 0 | 4 in every cycle |
| Output cycles in each reference cycle, 0.75 GHz ten-cycle run | 4 | 3 or 4 | 4 in every cycle |
| Transistor G at 1.0 and 0.75 GHz | | 0.0412, 0.0769 | 0.0429, 0.0767 |
| Static phase error of the ten-cycle runs, 1.0 and 0.75 GHz | | | 0.11 ps, -1.67 ps |
| Output period spread at lock from the tail's spacings and combiner delays, 1.0 GHz | 2 ps (plan) | | 0.16 and 0.38 ps |
| Output period spread at lock from the tail's spacings and combiner delays, 0.75 GHz | 2 ps (plan) | | 1.38 and 1.54 ps |
| Supply power at 4.0 GHz out | | | 2.02 mW |

The settling runs are the same as before the fix, because the settling top holds no combiner. The model's G at 1.0 GHz, 0.0477, is 11.2 % above the transistor G of 0.0429, where it was 15.8 % above 0.0412 in the run whose combiner stopped toggling. The row takes the worse end, 13.3 %. With the combiner toggling, the transistor G at 1.0 GHz is back near the 0.0444 of ss, so its fall in the earlier run came with the lost output cycles. How the lost cycles moved G was not traced.

## Model agreement

The model's G at 1.0 GHz is 0.0477 against 0.0412 of the ten-cycle transistor run, 15.8 %, where ss gave 0.0479 against 0.0444. At 0.75 GHz it is 0.0665 against 0.0769, 13.5 %. The transistor G at 1.0 GHz fell by 7 % in the run whose combiner stopped toggling. The cause of that fall was not traced.
