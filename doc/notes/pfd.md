# Phase detector

## Design

The phase detector (`pfd`) compares line edge n on tap 8 with reference edge n+1 on tap 0. It is built from
two TSPC flops with D tied high. Each flop is clocked by its own input through a mask gate, and both flops
are reset through a NAND and a delay chain once up and dn are both high. The reset delay keeps the shortest
up and dn pulses at about 35 ps at the fast corner, so the pump switches always open fully and there is no
dead zone.

Up is asserted when tap 0 leads tap 8, which means the line is too long and must speed up. Dn is asserted
when tap 8 leads tap 0.

The two inputs see exactly the same circuit. Each input drives one inverter, a mask latch, a NOR mask gate
and its flop. Each flop has its own reset path, with the NAND inputs swapped between the two paths so up
and dn sit at the same stack position.

## Ports

| Port | Direction | Function |
|---|---|---|
| tap0 | input | reference edge, through replica stage 0 |
| tap8 | input | line edge |
| pd_en | input | high enables the detector and arms the masks |
| mode | input | 0 selects mode short, 1 selects mode long |
| up, upb | output | pump up switch and its complement |
| dn, dnb | output | pump down switch and its complement |
| vdd, vss | supply | logic supply |

## Mask modes

The masks decide which edges are paired when the detector starts. Each mask opens once it is armed and its
own input is low. A mask that is armed while its input is high waits for the input to fall, so it can never
pass the rest of a high level as a false rising edge.

| mode | tap 0 mask | tap 8 mask | Use |
|---|---|---|---|
| 0 (short) | opens after the first tap 8 rising edge | open from the start | line shorter than one period |
| 1 (long) | open from the start | opens after the first tap 0 rising edge | line between one and two periods |

When pd_en is low, both flops are held in reset, up and dn are low, and both masks are closed and disarmed.
Mode is read only while the masks arm, so a change of mode while both masks are open has no effect.

## Tap dummy

Taps 1 to 7 each carry a `tap_dummy`. It contains the inverter that one detector input presents to its tap,
with the mask latch, mask gate and flop clock gates as its load. The devices of the load are copies of the
detector devices, with their sources and drains tied where they sit once the mask is open.

## Block bench

You run the block bench with `build/venv/bin/python benches/pfd_block.py --corner tt` (or `ss`, `ff`).
Under signoff the corner comes from the environment and the option is not needed. The bench drives tap 0
and tap 8 at 1.0 GHz through 50 ohm with 20 ps edges. Each detector drives the real pump with vctrl held at
a fixed level, and every output carries the 1 fF wire of a net that crosses blocks.

The bench runs two decks. The phase sweep steps tap 8 from 50 ps before to 50 ps after tap 0 in mode long.
It also holds vctrl at both ends of the control window at zero phase. The mask deck runs both modes at 60 %
and 40 % duty with several pd_en times, then drops pd_en.

| Figure | Meaning |
|---|---|
| pfd.width_gain, pfd.width_gain_small | slope of up width minus dn width against phase, over 50 ps and 5 ps |
| pfd.width_linearity_ps | largest deviation from the straight line |
| pfd.sign_correct | 1 when up wins for tap 0 early and dn for tap 8 early |
| pfd.reset_width_ps | up and dn width at zero phase |
| pfd.null_offset_ps | phase at which the pump's net charge is zero, vctrl at mid window |
| pfd.null_offset_low_ps, pfd.null_offset_high_ps | the same at vctrl 0.2 V and vdd-0.2 V, from the mid-window charge gain |
| pfd.path_mismatch_ps | tap 0 to flop clock delay minus tap 8 to flop clock delay |
| pfd.mask_false_edges | up or dn edges not caused by their own input edge |
| pfd.mask_pairing_error_ps | error of up width minus dn width against the expected pairing |
| pfd.disabled_output_max_v | highest up or dn level after pd_en falls |

The mask deck includes the hazard case of a short line at 60 % duty. There tap 8 rises at 0.52 ns while
tap 0 stays high until 0.6 ns, and mode short must pair tap 8 with the next tap 0 edge at 1.0 ns.

## Results

The figures below come from `benches/pfd_block.py` at each corner, with the pump of `cp` as the load.

| Figure | tt | ss | ff |
|---|---|---|---|
| Width gain over 50 ps | 0.990 | 0.985 | 0.992 |
| Width gain over 5 ps | 0.904 | 0.903 | 0.905 |
| Linearity error (ps) | 0.42 | 0.43 | 0.42 |
| Sign correct | 1 | 1 | 1 |
| Up and dn width at zero phase (ps) | 47.3 | 66.4 | 34.8 |
| Charge gain near zero phase (uA) | 18.6 | 14.6 | 23.9 |
| Pump null, vctrl at mid window (ps) | 0.18 | 1.01 | -0.72 |
| Pump null, vctrl at 0.2 V (ps) | -1.16 | -2.76 | -1.04 |
| Pump null, vctrl at vdd-0.2 V (ps) | 1.29 | 3.49 | -0.47 |
| Tap 0 path delay to flop clock (ps) | 10.70 | 13.71 | 8.44 |
| Tap 0 minus tap 8 path delay (ps) | 0.025 | 0.030 | 0.022 |
| False mask edges | 0 | 0 | 0 |
| Largest pairing error (ps) | 0.33 | 0.48 | 0.27 |
| Highest output with pd_en low (V) | 0.001 | 0.001 | 0.001 |
| CPU time of one run (s) | 415 | 406 | 311 |

The width gain over 5 ps is below 1 because the output that loses still widens by up to 0.5 ps next to
zero phase. The net pump charge stays linear through zero phase, so there is no dead zone.

## Known issues

The pump null moves with vctrl at the slow corner, by up to 3.5 ps at the ends of the control window. The
cause lies in the pump and is described in the charge pump guide, under Known issues.

At ff and -40 C the operating point of eleven detectors with their pumps in one deck does not converge, and
ngspice stops. The bench therefore sets `rshunt=1e10`, which adds 70 pA from every node to ground. The
figures at tt and ss agree within 0.04 ps with and without it. A single detector with its pump converges
without it, through gmin stepping, so a deck that holds the whole loop should still be watched for this.
