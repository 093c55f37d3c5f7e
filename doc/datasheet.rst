sortedge-clock datasheet
========================

sortedge-clock is a DLL clock multiplier for the fabric clock of a network-on-chip switch tile. An eight-stage
current-starved delay line is locked to one period of a 0.75 to 1.0 GHz reference, and an edge combiner turns
its eight rising edges into a 3.0 to 4.0 GHz clock. The design is pre-layout on the ASAP7 predictive FinFET
models at 0.7 V ±5 % from -40 to 100 °C, and every figure here comes from the schematic or from the
phase-domain model, as its table says.

Doubled-wire slow corner
------------------------

No analog block is drawn, so every wire is an estimated capacitor. To show how much the layout of the delay
line and the combiner may cost, the slow corner is run a second time with the wire loads of those two blocks
doubled. The second corner, ``ss_wire``, differs from ``ss`` in the wire factor alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Wire factor
   * - ss
     - ss
     - 0.665 V
     - 100 °C
     - 1.15
     - 1
   * - ss_wire
     - ss
     - 0.665 V
     - 100 °C
     - 1.15
     - 2

The wire factor multiplies every wire load of the delay stage, the delay line, the combiner and its pulse
generator, merge and divider, the tap wires, and the bias lines vbn and vbp that run along the stages. The
bias, pump, phase detector, detector, dummies, output buffer and logic-clock divider keep their wire loads.
The design note on wire loads lists every net.

The configuration ``signoff/dll_wire.toml`` runs the line, model and loop benches at ``ss_wire`` and holds
each figure to the same limit as at ``ss``. The table below gives each row's margin at both corners. The margin
is the distance from the figure to the limit on the passing side, in the row's unit, so it is the limit minus
the figure for an upper limit and the figure minus the limit for a lower limit. A negative margin means the
row is missed. The move is the margin at ``ss_wire`` minus the margin at ``ss``, and it is negative where the
doubled wires take margin away. A stretch row is shown and gates nothing.

You regenerate the table with ``make margins`` after ``make check``, which reads ``spec/values.csv`` of both
runs under ``build/signoff/``. The script stops with a message when a row of the limits is missing from either
run or a value cannot be read, and CI fails with it.

In the runs of the table every row of the doubled-wire corner is met, ``lock`` included. The first run at
``ss_wire`` missed ``lock``, because the combiner's pulses widened with the doubled wires until they ran together
at 1.0 GHz. The pulse generator now sets its width with gate loads, and the design note on the doubled-wire slow
corner gives the cause and the runs.

.. include:: generated/wire_margins.rst
