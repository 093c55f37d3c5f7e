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
| tap4 | input | clock of the enable retiming flop |
| tap8 | input | line edge |
| pd_en | input | high enables the detector from the next tap 4 rising edge, low clears it at once |
| mode | input | no effect, kept so the top keeps its interface |
| up, upb | output | pump up switch and its complement |
| dn, dnb | output | pump down switch and its complement |
| vdd, vss | supply | logic supply |

## Enable

The rise of pd_en is retimed by a set flop on the rising edge of tap 4. Its output, the internal enable,
arms both mask latches and releases the resets of both phase flops. Tap 4 edge n lies after tap 0 edge n
and tap 8 edge n-1, and before tap 8 edge n and tap 0 edge n+1, for any line shorter than two periods. The
detector therefore starts half a line away from the edges it compares, and the first pair it sees is line
edge n against reference edge n+1. The design notes on the mask arming race give the failure that this
replaces.

Each mask opens once the enable is high and its own input is low. A mask that is armed while its input is
high waits for the input to fall, so it can never pass the rest of a high level as a false rising edge.

When pd_en falls, it resets the retiming flop directly, with no clock. The enable then falls and holds both
phase flops in reset, so up and dn fall and both masks close and disarm. This works with the taps stopped
high or low, which is what the start-up logic relies on after a lost reference.

| pd_en | Retimed enable | Detector |
|---|---|---|
| low | low | up and dn low, masks closed |
| rises | rises on the next tap 4 rising edge | masks arm, flops leave reset |
| falls | falls at once, with no clock | up and dn fall within 42 to 72 ps over the corners |

The retiming flop is a copy of the phase flops, and tap 4 drives it through the same inverter, latch gate
load and open mask gate as tap 0 and tap 8. Tap 4 therefore carries the same load as taps 0 and 8, and the
`tap_dummy` on taps 1 to 3 and 5 to 7 still matches. The top level carries no dummy on tap 4.

## Tap dummy

Taps 1 to 3 and 5 to 7 each carry a `tap_dummy`. It contains the inverter that one detector input presents
to its tap, with the mask latch, mask gate and flop clock gates as its load. The devices of the load are
copies of the detector devices, with their sources and drains tied where they sit once the mask is open.

## Block bench

You run the block bench with `build/venv/bin/python benches/pfd_block.py --corner tt` (or `ss`, `ff`).
Under signoff the corner comes from the environment and the option is not needed. The bench needs the
cells `pfd`, `tap_dummy`, `bias` and `cp`. Every output carries the 1 fF wire of a net that crosses blocks.
The taps are driven through 50 ohm with 20 ps edges, with tap 4 half a line after tap 0.

The detector's load depends on the deck. In the sweep, which measures the pump's charge, each detector
drives the whole pump, and each pump takes its current from its own `bias`, whose vctrl input is held at
mid-window so the pump current stays fixed. In the mask, enable and disable decks, whose figures come
from up and dn alone, each detector drives the pump's input devices (`pump_input`). These are copied
from the pump's netlist when the bench starts. They are the four devices gated by up, upb, dn and dnb,
the two current sources, the trim device and the wires of the switch nodes. vctrl is held at
mid-window, and the gates of the current sources (icp and vbp) are held at the levels that an operating
point of the whole pump and bias gives with vctrl at mid-window. The rest of the pump and its bias were
a third of the cost of each deck.

The bench runs its jobs two at a time, each in its own run folder. The sweep and the mask run one deck a
detector in turn.

| Deck | What it runs |
|---|---|
| levels | operating point of one detector with the whole pump and bias, pump off, vctrl at mid-window |
| sweep | tap 8 from 50 ps before to 50 ps after tap 0, and zero phase with vctrl at both ends of the window, vctrl held by a source. A tap dummy beside the zero phase detector for the load comparison |
| mask | 60 % and 40 % duty with lines of 0.52, 0.70, 1.30 and 1.48 periods and several pd_en times, then pd_en falls |
| enable | one deck for each reference end and line of 0.97, 1.00 and 1.03 periods. One detector is enabled 16 times in turn, each time a sixteenth of a period later, for four periods and a sixteenth |
| disable | the taps stop high or stop low while up or dn is high, then pd_en falls with no tap edge |

The reference ends of the enable deck are 1.0 GHz with 40 % duty and 0.75 GHz with 60 % duty. The first
enable of each deck rises 2 ps before tap 4 of the one-period line, inside the setup time of the retiming
flop.

| Figure | Meaning |
|---|---|
| pfd.width_gain, pfd.width_gain_small | slope of up width minus dn width against phase, over 50 ps and 5 ps |
| pfd.width_linearity_ps | largest deviation from the straight line |
| pfd.sign_correct | 1 when up wins for tap 0 early and dn for tap 8 early |
| pfd.reset_width_ps | up and dn width at zero phase |
| pfd.null_offset_ps | phase at which the pump's net charge is zero, vctrl at mid window |
| pfd.null_offset_low_ps, pfd.null_offset_high_ps | the same at vctrl 0.2 V and vdd-0.2 V, from the mid-window charge gain |
| pfd.path_mismatch_ps | tap 0 to flop clock delay minus tap 8 to flop clock delay |
| pfd.retime_delay_ps, pfd.retime_clock_to_output_ps | tap 4 to the retimed enable, and the retiming flop's clock to the enable |
| pfd.tap0_input_charge_ac and the same for tap4, tap8, dummy | charge drawn by each input on a rising edge |
| pfd.tap_charge_spread_pct | largest difference of those charges, in % of their mean |
| pfd.mask_false_edges | up or dn edges not caused by their own input edge, mask deck |
| pfd.mask_pairing_error_ps | error of up width minus dn width against the expected pairing |
| pfd.disabled_output_max_v | highest up or dn level after pd_en falls, mask deck |
| pfd.enable_excursion_ps | largest difference, over the pairs in the four periods after each enable, between the net pump time (up time minus dn time) and the true phase error of tap 8 edge n against tap 0 edge n+1 |
| pfd.enable_worst_phase, pfd.enable_worst_line_periods, pfd.enable_worst_reference_ghz | pd_en time after tap 0 as a share of a period, line and reference end of that case |
| pfd.enable_false_edges | up or dn edges in the enable decks not caused by their own input edge within 150 ps, or caused by an edge before the tap 4 edge that released the detector, or outside an enable |
| pfd.enable_late_starts | enables that the retiming flop took on the second tap 4 edge |
| pfd.enable_cases | enables run, 96 at each corner |
| pfd.retime_delay_max_ps | largest tap 4 to enable delay over all enables |
| pfd.disable_stuck | up or dn outputs still high 200 ps after pd_en falls with no tap edge |
| pfd.disable_clear_ps | longest time from pd_en falling to the stuck output falling |

The excursion is in picoseconds of pump time. It bounds the phase excursion of the loop from above, since
the loop corrects less than the whole error in one cycle. An enable that falls inside the retiming flop's
setup time is taken on the next tap 4 edge. The detector then simply starts a period later, so pairs
before its first pump pulse are not counted as excursions. They are counted in `pfd.enable_late_starts`.

## Results

The figures below come from the schematic, in `signoff sim signoff/dll.toml pfd --corner tt` (and `ss`,
`ff`) at commit 9334148. The sweep drives the whole pump and bias, and the other decks the pump's input
devices.

| Figure | tt | ss | ff |
|---|---|---|---|
| Width gain over 50 ps | 0.988 | 0.985 | 0.991 |
| Width gain over 5 ps | 0.910 | 0.897 | 0.881 |
| Linearity error (ps) | 0.45 | 0.45 | 0.53 |
| Sign correct | 1 | 1 | 1 |
| Up and dn width at zero phase (ps) | 47.9 | 67.0 | 35.1 |
| Charge gain near zero phase (uA) | 17.9 | 14.7 | 21.7 |
| Pump null, vctrl at mid window (ps) | 0.02 | -0.47 | -0.01 |
| Pump null, vctrl at 0.2 V (ps) | -0.96 | -3.42 | -0.21 |
| Pump null, vctrl at vdd-0.2 V (ps) | 1.18 | 2.17 | 0.30 |
| Tap 0 path delay to flop clock (ps) | 10.78 | 13.79 | 8.44 |
| Tap 0 minus tap 8 path delay (ps) | 0.000 | 0.000 | 0.000 |
| Tap 4 to retimed enable (ps) | 26.3 | 33.5 | 21.1 |
| Retiming flop clock to enable (ps) | 15.4 | 19.5 | 12.5 |
| Spread of the tap input charges (%) | 0.007 | 0.006 | 0.094 |
| False mask edges | 0 | 0 | 0 |
| Largest pairing error (ps) | 0.38 | 0.53 | 0.27 |
| Highest output with pd_en low (V) | 0.000 | 0.000 | 0.000 |
| Largest excursion after enable (ps) | 0.63 | 0.73 | 0.34 |
| False edges at enable | 0 | 0 | 0 |
| Enables taken one tap 4 edge late | 2 of 96 | 2 of 96 | 2 of 96 |
| Outputs still high 200 ps after pd_en falls | 0 | 0 | 0 |
| Clear time after pd_en falls (ps) | 54.3 | 71.9 | 41.7 |
| CPU time of one run (s) | 508 | 493 | 650 |

The runs shared the machine with benches of other work trees, with a load of 5 to 8 on its 8 cores, so
the CPU times run over those of CI. The tap input charges agree to 0.1 %, which shows that tap 4 and the
tap dummy carry the same load as taps 0 and 8. Both late enables of each corner are the first enable of
the one-period line, which rises 2 ps before tap 4. The largest excursion comes from the 1.03-period line
at 1.0 GHz, with pd_en 0.498 of a period after tap 0 at tt and ss and 0.311 at ff.

The width gain over 5 ps is below 1 because the output that loses still widens by up to 0.5 ps next to
zero phase. The net pump charge stays linear through zero phase, so there is no dead zone.

## Known issues

The tap 4 to enable delay is the input path of about 11 ps at typical plus the flop. The retiming is sound
for lines of 0.3 to 1.9 periods only while the enable comes less than about 25 ps after its flop is
clocked. The enable rows cover lines of 0.97 to 1.03 periods, where tap 4 lies half a period from the
edges it must let through.

The bench costs about 8 CPU minutes a corner on a busy machine. In the tt run above the six enable decks
took 387 CPU seconds, the disable deck 15, the sweep 53 and the mask 55. The bench prints the CPU time of
each job as it finishes. The cost note, under PFD bench within its share, has the runs before and after
the decks were split and the pump's input devices took the place of the pump.

The enable and disable decks run with a largest time step of 3 ps. At 5 ps and 10 ps ngspice stopped on
its time step, and at 4 ps it stopped at ff, so a deck that stops is run again at 1 ps. The sweep measures
cycle 2 and the mask decks read their pairing in cycle 3, both with a largest step of 2 ps. At ff every
deck needs the charge tolerance of 1e-17, since with 1e-16 most decks stopped on their step.

The sweep decks of one detector take fewer points on each edge than the deck of eleven detectors did, so
the sweep figures at ff moved by up to 0.1 ps in width and 2 % in the width gain over 5 ps. A sweep at
1 ps gives the finer figures for about 60 % more CPU time in the sweep.

The pump null moves with vctrl at the slow corner, by up to 3.5 ps at the ends of the control window. The
cause lies in the pump and is described in the charge pump guide, under Known issues.

At ff and -40 C the operating point of eleven detectors with their pumps in one deck did not converge, and
ngspice stopped. The bench therefore sets `rshunt=1e10`, which adds 70 pA from every node to ground, and
keeps it now that each deck holds fewer detectors. The
figures at tt and ss agree within 0.04 ps with and without it. A single detector with its pump converges
without it, through gmin stepping, so a deck that holds the whole loop should still be watched for this.
