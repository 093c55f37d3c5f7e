# Edge combiner, logic-clock divider and output buffer

## Overview

The combiner turns the eight rising tap edges of each reference period into four output cycles. Each tap drives a pulse generator, a symmetric gate tree merges the eight pulses, and a TSPC flop divides the merged train by two. The output buffer drives the 20 fF clock spine from q. The logic-clock divider is a separate TSPC divide-by-eight of the reference.

## Cells

| File | Subcircuit ports | Transistors | Fins |
|---|---|---|---|
| circuits/comb_pulse.sp | tap pulse vdd vss | 18 | 137 |
| circuits/comb_merge.sp | p0 p1 p2 p3 p4 p5 p6 p7 merged vdd vss | 44 | 121 |
| circuits/div2.sp | merged q qb vdd vss | 15 | 46 |
| circuits/comb.sp (level) | tap0 ... tap8 q qb vdd vss | 265 in total | |
| circuits/div8.sp | ref clk_logic vdd vss | 41 | 66 |
| circuits/outbuf.sp | q clk_out vdd vss | 8 | 160 |

### Pulse generator

An inverter of 12 n fins and 12 p fins squares the slow tap edge. Its size holds the threshold spread of the first gate near 0.5 ps at 20 mV per square root of a fin. Three inverters delay the inverted tap, and a NOR of the inverted tap and the delayed tap gives a pulse on each rising edge. The NOR's switching p device sits next to the output, so the pulse rises fast.

The pulse width is the time that one edge takes down the chain, with delay1 rising, delay2 falling and delayed rising. Each of these three nodes carries a gate load of one n and one p device with a 60 nm channel, and the devices that drive the edge are sized for it. The other three chain devices only reset the chain while the tap is low, so they are small.

| Node | Driven by, for the width | Reset by | Gate load, n and p each |
|---|---|---|---|
| delay1 | Np2, 2 fins | Nn2, 1 fin | 4 fins, 60 nm |
| delay2 | Nn3, 8 fins | Np3, 2 fins | 24 fins, 60 nm |
| delayed | Np4, 8 fins | Nn4, 2 fins | 6 fins, 60 nm, beside the NOR's 11 fins |

The gate loads make the 0.15 fF wire on each node a small share of its load, so the width holds when the wires grow (see the note on the doubled-wire slow corner). They are devices and not capacitors, so the width follows the devices over the corners and not cfac. Np2 and Nn2 put 60 fin-nanometres of gate on the inverted tap, against 80 for the 40 nm inverter of one fin that they replace, so the input inverter's edge and its threshold spread stay as they were. In a one-tap deck by hand on the netlist of commit a93b5a5, delayed fell through half supply 129 ps after the tap fell at ss_wire and 105 ps after it at ss_cold. That reset leaves a wide margin to the tap's low time of at least 400 ps.

### Merge

The tree is a NOR2 level, a NAND2 level, a NOR2 and an inverter. Every two-input gate splits its series devices into two legs with the input order swapped, so both inputs of every gate see the same devices. The pulse edge passes only through parallel devices.

### Divide-by-two

The TSPC flop toggles on each rising edge of `merged`. Its start-up state is free. A weak keeper of one fin with a 60 nm channel holds the floating node s when the pulse train stops. Output q comes from one inverter on s and qb from a second inverter on q. Both have equal drive.

### Level file

`comb.sp` places pulse generators on taps 0 to 7, a dummy on tap 8, the merge and the divider. The dummy pulse drives a second `comb_merge` with its other inputs at vss, so tap 8 sees the same load as the other taps. Each pulse net and `merged` carry 1 fF times cfac and wfac.

### Load on qb

Only q is buffered. The top level must place a second `outbuf` on qb, with its output into a `{20f*cfac}` capacitor, so that q and qb carry equal loads. The block bench does the same.

### Logic-clock divider

Three TSPC toggle stages run in ripple, each clocked by the buffered output of the stage before. Each stage has a weak keeper on its s node, because the last stage holds s for up to 2.7 ns at 0.75 GHz.

### Output buffer

Four inverters of 2, 6, 18 and 54 fins each drive the spine. The spine capacitor is not in the cell.

## Bench

You run the bench with `build/venv/bin/python benches/comb_block.py --corner tt` (or `ss`, `ff`, `all`). Under signoff the corner comes from its environment. The bench drives nine ideal phases through 50 ohm and a 1 fF wire, with linear edges of 85 ps (68 ps from 10 to 90 %), at 1.0 GHz and 0.75 GHz. It loads the combiner with the output buffer, the 20 fF spine, and a dummy buffer on qb. It prints the count and the period of the output periods on both edges of clk_out after three settling cycles, the pulse width at tap 0, the merged pulse width, the least low time of the merged node between pulses, the spread of the merged pulse spacing, the input capacitance of taps 0 and 4, and the CPU seconds of its ngspice runs. It fails when an edge gives fewer than 30 output periods, and it prints the pulse widths and the least low time of a failed run in its progress lines. At typical it also runs eight mismatch seeds of the combiner at 1.0 GHz and prints the sigma of each tap's merged edge. The divider runs from a 1.0 GHz reference with 20 ps edges.

Every deck ramps the supply from zero and starts the transient without an operating point, because the operating point fails on these cells (see the note on the combiner operating point). The first logic-clock period after the ramp depends on the start-up states, so the bench leaves it out.

## Results

Ideal phases, nominal devices, all figures in ps unless stated. These are schematic figures from `build/venv/bin/python benches/comb_block.py --corner C` by hand, run on commit f80d8e9 for the pulse generator before the change (its circuits are those of e640a4f) and on the circuits of commit a93b5a5 after it (those runs began before the commit, from the same netlists). The least low time is the shortest time that the merged node spends under half supply between two pulses. The count is the number of output periods on the rising and on the falling edge of clk_out after the three settling cycles, and the bench fails under 30.

### At 1.0 GHz, where the merged pulses are 125 ps apart

| Corner | Pulse width, before and after | Merged pulse width, before and after | Least low time, before and after | Output periods, rising and falling, after | Output period pk-pk, rising and falling, after |
|---|---|---|---|---|---|
| tt | 44.84, 33.41 | 53.43, 41.44 | 71.44, 83.43 | 32, 33 | 0.001, 0.000 |
| ss | 67.32, 43.07 | 79.33, 54.15 | 45.51, 70.71 | 33, 32 | 0.000, 0.001 |
| ff | 30.17, 27.10 | 36.19, 32.82 | 88.67, 92.05 | 32, 32 | 0.000, 0.000 |
| ss_wire | 92.82, 46.73 | 191.24, 60.26 | 2.54, 64.63 | 32, 32 | 0.000, 0.017 |
| ss_cold | 55.08, 36.85 | 66.09, 47.12 | 58.77, 77.75 | 32, 33 | 0.000, 0.000 |
| ff_hot_low_supply | 42.97, 34.49 | 51.17, 42.19 | 73.69, 82.67 | 32, 32 | 0.000, 0.000 |

Before the change the bench failed at ss_wire with 7 output periods on the rising edge. Its merged pulses ran together, so the merged width of 191.24 ps there is the mean of pulses that had merged. Before the change every other corner gave 32 or 33 periods on each edge and an output period pk-pk of at most 0.028 ps.

### At 0.75 GHz, where the merged pulses are 167 ps apart

| Corner | Pulse width, before and after | Merged pulse width, before and after | Least low time, before and after | Output periods, rising and falling, after | Output period pk-pk, rising and falling, after |
|---|---|---|---|---|---|
| tt | 44.85, 33.41 | 53.42, 41.44 | 113.10, 125.10 | 33, 32 | 0.010, 0.021 |
| ss | 67.32, 43.07 | 79.29, 54.15 | 87.22, 112.37 | 32, 32 | 0.015, 0.006 |
| ff | 30.18, 27.11 | 36.21, 32.83 | 130.32, 133.70 | 33, 32 | 0.006, 0.044 |
| ss_wire | 92.82, 46.73 | 107.38, 60.23 | 59.15, 106.32 | 33, 32 | 0.015, 0.004 |
| ss_cold | 55.08, 36.85 | 66.09, 47.13 | 100.43, 119.41 | 32, 32 | 0.006, 0.022 |
| ff_hot_low_supply | 42.97, 34.49 | 51.16, 42.18 | 115.35, 124.34 | 32, 33 | 0.004, 0.009 |

The 0.75 GHz run at ss_wire before the change finished, but the bench stopped on the 1.0 GHz run before it printed the periods of the 0.75 GHz run.

### Other figures after the change

| Figure | tt | ss | ff |
|---|---|---|---|
| Merged pulse spacing pk-pk, 1.0 GHz | 0.25 | 0.27 | 0.21 |
| Tap input capacitance, fF | 1.30 | 1.16 | 1.52 |
| Logic-clock period at 1.0 GHz, ns | 8.000 | 8.000 | 8.000 |

The tap input capacitance is the same as before the change at every corner, because the input inverter did not change. The logic-clock period is the mean, minimum and maximum of three periods after the first, and all three read 8.000 ns at every corner.

Mismatch at tt, 1.0 GHz, eight seeds with 20 mV per square root of a fin on every combiner device

| Figure | Before | After |
|---|---|---|
| Sigma of a tap's merged edge | 0.723 ps | 0.675 ps |
| Sigma as a share of the 125 ps stage delay | 0.578 % | 0.540 % |
| Budget | 0.7 % | 0.7 % |

### Width and the divider

The narrowest merged pulse is 32.8 ps at ff. The divider alone, clocked by ideal pulses 125 ps apart with 8 ps edges, toggled on every pulse from 10 ps at ff, 12 ps at ff_hot_low_supply and 18 ps at ss_wire, and missed pulses at 9, 11 and 16 ps. Those runs were a one-off deck by hand on commit f80d8e9, with the divider's outputs loaded by two output buffers and their spines. The merged pulse therefore stays about three times as wide as the divider needs at the fast corners, while the least low time at 1.0 GHz rose from 45.5 to 70.7 ps at ss.

### Bench cost

| Corner | CPU seconds before | CPU seconds after |
|---|---|---|
| tt, with the mismatch seeds | 291.0 | 385.2 |
| ss | 147.5 | 171.5 |
| ff | 158.6 | 171.1 |
| ss_wire | 173.4, stopped | 198.7 |
| ss_cold | 130.7 | 223.3 |
| ff_hot_low_supply | 165.8 | 246.9 |

The pulse generator has 18 transistors in place of 12. Every run shared the machine with the benches of other work trees, so the CPU seconds compare only roughly.

## Cost

| Run | Wall time with two runs at once |
|---|---|
| Combiner at 1.0 GHz, 11.5 ns | 66 to 74 s |
| Combiner at 0.75 GHz, 15.3 ns | 95 to 105 s |
| Divider, 40 ns | 26 to 31 s |
| Mismatch, nine copies, 2.5 ns | 188 s |
| Whole bench at tt, with mismatch | 4.6 min |
| Whole bench at ss or ff | 3.3 min |

## Limits

The bench phases are ideal, with equal edges on every tap. Before the change of the pulse generator the merged pulses ran together at 1.0 GHz with the wire loads doubled at ss (wfac of 2), as the note on the doubled-wire slow corner describes.
