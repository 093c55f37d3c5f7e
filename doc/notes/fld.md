# False-lock detector

## Overview

The detector samples the delay line at the reference edge. It tells the logic whether the line spans one period, and whether tap 8 came before or after tap 0.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| tap0 ... tap8 | in | line taps |
| word0 ... word5 | out | taps 1, 2, 3, 5, 6 and 7 sampled at the rising edge of tap 0 |
| early | out | tap 8 sampled at the rising edge of tap 0 |
| vdd, vss | supply | logic supply |

## Circuit

Every tap drives the same inverter of 2 n fins and 2 p fins, followed by an inverter of 3 fins. Each buffered tap drives the data input of one flop. Taps 0 and 4 drive dummy flops, so all nine taps see the same gates. Buffered tap 0 also drives a clock inverter pair of 8 fins each, which makes clock and clock bar for all nine flops.

The flops are static master-slave flops with transmission gates, so the word holds for a whole reference period at 100 C. Each output has its own inverter of 2 fins apart from the latch. The cell holds 202 transistors.

The clock path has two more inverters than the data path. The sampling point therefore sits a few ps after the tap 0 edge. At one period tap 8 reads 1 at every corner, and at 1.02 periods it reads 0.

## Bench

You run the bench with `build/venv/bin/python benches/fld_block.py --corner tt` (or `ss`, `ff`, `all`). It feeds the nine taps of an ideal line through 50 ohm and a 1 fF wire, with linear edges of 85 ps, at 1.0 GHz. Line delays are 0.98, 1.0, 1.02, 1.5 and 2 periods, at 40, 50 and 60 % duty. Each output drives 1.5 fF. The bench reads the word in the middle of the first and second periods after every tap has started, and compares it with an ideal sampler at the tap 0 edge. A tap closer than 15 ps to that edge may read either way.

## Results

All 15 cases matched the ideal sampler at tt, ss and ff, with the word stable over both sampled periods (`word_errors = 0` at each corner).

| Line | Duty | word0 ... word5 | early |
|---|---|---|---|
| 0.98 T | 40, 50, 60 % | 000111 | 1 |
| 1.00 T | 40, 50, 60 % | 000111 | 1 |
| 1.02 T | 40, 50, 60 % | 000111 | 0 |
| 1.50 T | 40 % | 000100 | 0 |
| 1.50 T | 50 % | 001100 | 0 |
| 1.50 T | 60 % | 001100 | 1 |
| 2.00 T | 40, 50 % | 001001 | 1 |
| 2.00 T | 60 % | 011011 | 1 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Tap input capacitance, fF | 0.22 | 0.19 | 0.25 |
| Wall time per deck of five detectors | 132 to 148 s | 128 to 141 s | 126 to 141 s |

## Limits

The bench runs at 1.0 GHz only. The tap edges are ideal ramps, not the line's own edges.
