# Edge combiner, logic-clock divider and output buffer

## Overview

The combiner turns the eight rising tap edges of each reference period into four output cycles. Each tap drives a pulse generator, a symmetric gate tree merges the eight pulses, and a TSPC flop divides the merged train by two. The output buffer drives the 20 fF clock spine from q. The logic-clock divider is a separate TSPC divide-by-eight of the reference.

## Cells

| File | Subcircuit ports | Transistors | Fins |
|---|---|---|---|
| circuits/comb_pulse.sp | tap pulse vdd vss | 12 | 52 |
| circuits/comb_merge.sp | p0 p1 p2 p3 p4 p5 p6 p7 merged vdd vss | 44 | 121 |
| circuits/div2.sp | merged q qb vdd vss | 15 | 46 |
| circuits/comb.sp (level) | tap0 ... tap8 q qb vdd vss | 212 in total | |
| circuits/div8.sp | ref clk_logic vdd vss | 41 | 66 |
| circuits/outbuf.sp | q clk_out vdd vss | 8 | 160 |

### Pulse generator

An inverter of 12 n fins and 12 p fins squares the slow tap edge. Its size holds the threshold spread of the first gate near 0.5 ps at 20 mV per square root of a fin. Three long-channel inverters delay the inverted tap, and a NOR of the inverted tap and the delayed tap gives a pulse on each rising edge. The NOR's switching p device sits next to the output, so the pulse rises fast.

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

You run the bench with `build/venv/bin/python benches/comb_block.py --corner tt` (or `ss`, `ff`, `all`). Under signoff the corner comes from its environment. The bench drives nine ideal phases through 50 ohm and a 1 fF wire, with linear edges of 85 ps (68 ps from 10 to 90 %), at 1.0 GHz and 0.75 GHz. It loads the combiner with the output buffer, the 20 fF spine, and a dummy buffer on qb. It prints the output period on both edges of clk_out after three settling cycles, the pulse width at tap 0, the merged pulse width, the spread of the merged pulse spacing, and the input capacitance of taps 0 and 4. At typical it also runs eight mismatch seeds of the combiner at 1.0 GHz and prints the sigma of each tap's merged edge. The divider runs from a 1.0 GHz reference with 20 ps edges.

Every deck ramps the supply from zero and starts the transient without an operating point, because the operating point fails on these cells (see the note on the combiner operating point). The first logic-clock period after the ramp depends on the start-up states, so the bench leaves it out.

## Results

Ideal phases, nominal devices, all figures in ps unless stated.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output period at 1.0 GHz, rising edges, mean | 250.000 | 250.000 | 250.000 |
| Output period at 1.0 GHz, pk-pk, rising and falling | 0.000, 0.000 | 0.000, 0.028 | 0.002, 0.000 |
| Output period at 0.75 GHz, rising edges, mean | 333.333 | 333.332 | 333.333 |
| Output period at 0.75 GHz, pk-pk, rising and falling | 0.008, 0.022 | 0.019, 0.003 | 0.012, 0.039 |
| Pulse width at the pulse generator | 44.8 | 67.3 | 30.2 |
| Merged pulse width | 53.4 | 79.3 | 36.2 |
| Merged pulse spacing pk-pk, 1.0 GHz | 0.23 | 0.30 | 0.21 |
| Tap input capacitance, fF | 1.30 | 1.16 | 1.52 |
| Logic-clock period at 1.0 GHz, ns | 8.000 | 8.000 | 8.000 |

The logic-clock period is the mean, minimum and maximum of three periods after the first, and all three read 8.000 ns at every corner.

Mismatch at tt, 1.0 GHz, eight seeds with 20 mV per square root of a fin on every combiner device

| Figure | Value |
|---|---|
| Sigma of a tap's merged edge | 0.72 ps |
| Sigma as a share of the 125 ps stage delay | 0.58 % |
| Budget | 0.7 % |

The merged pulse at ss is 79 ps wide, which leaves 46 ps low between pulses at 125 ps spacing. The pulse at ff is 36 ps wide against a spacing of at least 104 ps.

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

The bench phases are ideal, with equal edges on every tap. With the wire loads doubled at ss (wfac of 2) the merged pulses run together at 1.0 GHz, as the note on the doubled-wire slow corner describes.
