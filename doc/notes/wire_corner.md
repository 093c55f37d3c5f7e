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

Every figure comes from the schematic or from the model, as the bench says. The ss figures come from the CI run at commit 2d9541e (`.ci/run`). The commits from 2d9541e to this work changed nothing that the three benches run at ss.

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

This is a weakness of the circuit, not of the bench. A fix belongs in the pulse generator, with a pulse width set by capacitance that the wire does not dominate, or a narrower pulse at ss, and it must be checked at every corner. It is not made here. The row `lock` at ss_wire stays open with its figure of 0.

## Model agreement

The model's G at 1.0 GHz is 0.0477 against 0.0412 of the ten-cycle transistor run, 15.8 %, where ss gave 0.0479 against 0.0444. At 0.75 GHz it is 0.0665 against 0.0769, 13.5 %. The transistor G at 1.0 GHz fell by 7 % in the run whose combiner stopped toggling. The cause of that fall was not traced.
