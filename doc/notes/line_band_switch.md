# Band capacitor switches in the delay stage

## Symptom

With a bottom-plate band switch (capacitor from the stage node to a drain node, one NMOS from there to vss), band 0 at typical showed a rise delay of 224 ps against a fall delay of 110 ps per stage at vctrl = 0.2 V. A 0.4 ns pulse shrank by about 110 ps a stage and vanished by tap 3 at band 15.

## Cause

An unused capacitor floats on its drain node. When the stage node falls, the drain node is pushed below vss and the switch turns on as a clamp, so the capacitor loads falling edges but not rising ones. The slower falling edge then slows the next inverter through its input slope, and the two inverters of a stage no longer cancel.

A first try that left the unused capacitor floating behind a transmission gate also failed, because ngspice found no operating point with 88 floating nodes in the line.

## Fix

Each band capacitor now hangs from its stage node through a transmission gate (NMOS on bK, PMOS on bbK), and an NMOS on bbK holds the unused capacitor at vss. The capacitor never floats and never clamps, so both edges see the same load. Both stage nodes carry the same band capacitors, so any remaining difference between a rising and a falling node cancels over the stage.

| Check at typical, band 0, vctrl = 0.2 V | Rise (ps) | Fall (ps) |
|---|---|---|
| Bottom-plate NMOS switch | 224.3 | 109.7 |
| Transmission gate with hold-down device | 176.8 | 181.9 |

These figures come from a five-stage chain with a provisional tap load, run by hand. The line bench prints the fall-minus-rise delay of every stage for the final design.
