sortedge-clock datasheet
========================

sortedge-clock is a DLL clock multiplier for the fabric clock of a network-on-chip switch tile. An eight-stage
current-starved delay line is locked to one period of a 0.75 to 1.0 GHz reference, and an edge combiner turns
its eight rising edges into a 3.0 to 4.0 GHz clock. The design is pre-layout on the ASAP7 predictive FinFET
models at 0.7 V ±5 % from -40 to 100 °C, and every figure here comes from the schematic, from the
phase-domain model or from the logic's RTL, as its table says.

Function
--------

The reference drives a replica input stage and eight timing stages, each two current-starved inverters with a
4-bit switched-capacitor band. A TSPC phase detector compares tap 0 with tap 8, and a charge pump with a
replica amplifier drives one loop capacitor (vctrl). A plain mirror turns vctrl into the stage biases vbn and
vbp on the line supply, so the loop holds the line delay at one reference period and each stage at an eighth
of it. The pump current is a fixed share of the line's bias current, so the loop bandwidth does not follow the
line current or the period.

The combiner makes a pulse on the rising edge of each of taps 0 to 7, merges the eight pulses and divides the
train by two, which gives four output cycles a reference cycle. An output buffer drives clk_out onto a 20 fF
spine. A phase interpolator between adjacent taps gives clk_retime at the reference rate for the tile's
mesochronous links. The detector flops sample taps 1, 2, 3, 5, 6, 7 and 8 on a buffered tap 0 and tell the
logic whether the line spans one period, is short or is long. A window detector on vctrl raises ``outside``
when the control leaves its window of 0.2 V to vdd - 0.2 V. A TSPC divide-by-eight of the reference gives
clk_logic.

The control logic (``rtl/``, top module ``dll_logic``) runs on clk_logic. It presets the control, searches the
band, starts the phase detector, declares lock and restarts the loop when lock is lost. Its register block is
an APB slave on pclk.

::

  ref ──┬──────────────────────────────► div8 (TSPC ÷8) ──► clk_logic ──► logic (SV) ◄── APB on pclk
        │                                                                │ band, presets, pd_en
        └► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─► seven loaded dummy stages
           (replica)  │         │                 │        │
                      │         ├─► fld (flops on taps 1,2,3,5,6,7,8, clocked by buffered tap0) ─► word, early
                      ├─────────┴── taps 0..7 ──► comb: pulse per tap ► merge ► TSPC ÷2 ► outbuf ► clk_out (20 fF)
                      │                          └► pi: tap pair mux ► 16-step interpolator ► clk_retime
                      │
                      └► pfd (tap0 vs tap8, enable retimed on tap4) ► cp (Icp = k·Ibias) ► vctrl ► bias ► vbn, vbp
                                                                                           └► rail_detect ► outside

Ports
-----

Analog top
~~~~~~~~~~

The analog top is the subcircuit ``dll_top`` of ``circuits/dll_top.sp``, which the loop bench
(``benches/dll.py``) instantiates whole. Every digital port swings from vss to vdd. The benches drive the
reference, the band and pd_en through 50 Ω with 20 ps edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain or supply
     - Description
   * - ref
     - in
     - reference, vdd and vdd_line
     - Reference clock, 0.75 to 1.0 GHz, 40 to 60 % duty. It drives the replica stage on vdd_line and the
       divider on vdd
   * - band0..band3
     - in
     - clk_logic, vdd
     - Delay band, code 0 is the fastest
   * - pd_en
     - in
     - clk_logic, vdd
     - Enables the PFD and pump. Its rise is retimed on tap 4, and its fall clears the PFD at once
   * - mode
     - in
     - clk_logic, vdd
     - Mask mode of the PFD, kept as a port. The retimed enable arms both masks, so it has no effect
   * - preset_mid, preset_fast
     - in
     - clk_logic, vdd
     - Pull the control voltage to mid-window or to the fast end of the window
   * - vctrl
     - analog
     - vdd
     - Control voltage on the loop capacitor. Only the pump, the presets, the bias input and the window
       detector's gates touch it
   * - clk_out
     - out
     - vdd
     - 3.0 to 4.0 GHz output on the 20 fF spine
   * - clk_logic
     - out
     - vdd
     - Reference divided by eight, for the logic
   * - word0..word5
     - out
     - tap 0, vdd
     - Detector flops on taps 1, 2, 3, 5, 6 and 7, clocked by buffered tap 0, asynchronous to clk_logic
   * - early
     - out
     - tap 0, vdd
     - Detector flop on tap 8
   * - sel0..sel2, weight0..weight3
     - in
     - static, vdd
     - Interpolator code, 16 sel + weight (see the interpolator code below)
   * - clk_retime
     - out
     - vdd
     - Retiming clock at the reference rate, on a 4 fF load
   * - outside
     - out
     - asynchronous level, vdd
     - High while vctrl lies outside the window of 0.2 V to vdd - 0.2 V, for the logic's ``outside`` input
   * - vdd
     - supply
     - 0.7 V
     - Logic, combiner, pump, detector, divider, interpolator and output buffer supply
   * - vdd_line
     - supply
     - 0.7 V
     - Line and bias supply, a port of its own so that the line's supply noise can be driven alone
   * - vss
     - supply
     - 0 V
     - Ground

Logic
~~~~~

The logic is the module ``dll_logic`` of ``rtl/dll_logic.sv``. Every asynchronous input passes a two-flop
synchroniser on clk_logic. The lock, failure and loss-of-lock bits pass one on pclk. The band, mode and state
reach pclk, and enable with the start band reaches clk_logic, through a toggle handshake that moves the whole
bus at once (design note on the buses between clk_logic and pclk).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - clk_logic
     - in
     - clock
     - Reference divided by eight, 93.75 to 125 MHz
   * - pclk
     - in
     - clock
     - Configuration clock, 25 to 200 MHz, always running
   * - rst_n
     - in
     - asynchronous
     - Reset, low active, with asynchronous assertion and synchronous release in each clock domain
   * - word[5:0]
     - in
     - asynchronous
     - Detector word, bit 0 is tap 1
   * - early
     - in
     - asynchronous
     - Detector flop on tap 8
   * - outside
     - in
     - asynchronous
     - Control voltage outside its window, held as a level while the condition lasts
   * - up_long
     - in
     - asynchronous
     - Up minus down pulse longer than a sixteenth of a period, held as a level. The analog top has no
       long-pulse detector, so you tie it low
   * - psel, penable, pwrite
     - in
     - pclk
     - APB control
   * - paddr[7:0], pwdata[31:0]
     - in
     - pclk
     - APB address and write data
   * - prdata[31:0], pready, pslverr
     - out
     - pclk
     - APB read data, always ready, error on an unmapped address
   * - band[3:0]
     - out
     - clk_logic
     - Delay band, code 0 is the fastest
   * - pd_en
     - out
     - clk_logic
     - Enables the PFD and pump. A lost reference clears it at once with no clock
   * - mode
     - out
     - clk_logic
     - PFD mask mode, 0 for a short line and 1 for a long line
   * - preset_mid, preset_fast
     - out
     - clk_logic
     - Pull the control voltage to mid-window or to the fast end of the window
   * - lock
     - out
     - pclk
     - Lock, cleared at once when the reference is lost
   * - calibration_failure
     - out
     - pclk
     - No band can reach the reference
   * - lock_lost
     - out
     - pclk
     - Sticky loss of lock, cleared by software

You connect the two by name. The logic's band[k] drives bandk and word[k] takes wordk. pd_en, mode,
preset_mid and preset_fast drive the top's inputs of the same names, and early, outside and clk_logic come
from its outputs.

Interpolator code
~~~~~~~~~~~~~~~~~

The interpolator's code is 16 sel + weight, from 0 to 127. Mux A takes tap sel and mux B tap sel+1 (mod 8), and
weight/16 of the drive goes to mux B, so each step moves the rising edge of clk_retime about T/128 later and
code (k, 15) is followed by (k+1, 0) with no jump. L is the offset of the line of slope T/128 fitted to the
delays of all 128 codes by least squares, and the delay of each code n from the rising edge of tap 0, code 0
included, lies within the INL of L + n·T/128. The benches hold the code at 72 (sel 4, weight 8), so the power
row counts the interpolator running. The README's section on the phase interpolator gives its design and
the pi bench's figures.

Registers
---------

The register block (``rtl/dll_registers.sv``) is an APB slave on pclk with an 8-bit address. Bits not listed
read 0, and an access to any other address answers with pslverr.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset value
     - Fields
   * - 0x00
     - CONTROL
     - read, write
     - 0x00000001
     - Bit 0 enable (reset 1) runs the start sequence, and low stops the DLL with the PFD off and the control at
       mid-window. Bits 7:4 start_band (reset 0) give the band that the line holds while the mid preset
       settles, before the search
   * - 0x04
     - STATUS
     - read, bit 2 write one to clear
     - 0x00000000
     - Bit 0 lock. Bit 1 calibration_failure, set when the search and the PFD starts failed at code 0 or 15.
       Bit 2 lock_lost, set by every loss of lock and every reference loss, cleared by writing 1, and a new
       loss in the same cycle wins over the clear. Bit 3 reference_lost, high while the reference is lost and
       the logic is held in reset
   * - 0x08
     - BAND
     - read
     - 0x00000000
     - Bits 3:0 band in use. Bit 4 mode, the mask mode in use. Bits 10:8 state of the sequencer (0 idle,
       1 mid preset, 2 search, 3 fast preset, 4 run, 5 failed)

You change the start band by writing CONTROL with enable low, then writing it again with enable high, or with
enable high and the new band in one write after a stop. A CONTROL write reaches the sequencer one pclk cycle and
two to four logic cycles after the write. One transfer takes at most 5 pclk cycles and 4 logic cycles, about
243 ns with a 25 MHz pclk at 0.75 GHz. A write during a transfer waits, and only the newest value is sent, so
after you write enable low, wait that long before the next write, or the sequencer may never see the stop.
Wait four pclk cycles after rst_n rises before the first access, because the register block leaves reset on
the second pclk edge. The lock and failure bits lag the sequencer by two pclk cycles. BAND follows it one logic
cycle and two to four pclk cycles late, always shows a band, mode and state that the sequencer held, and skips
states shorter than a transfer. While the reference is lost, BAND keeps its last value until the reference
returns, and STATUS bit 3 flags the loss.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, vdd and vdd_line
     - 0.665 to 0.735 V (0.7 V ±5 %)
   * - Temperature
     - -40 to 100 °C
   * - Reference
     - 0.75 to 1.0 GHz, 40 to 60 % duty
   * - Output clk_out
     - four times the reference, 3.0 to 4.0 GHz, on a 20 fF spine
   * - clk_retime load
     - 4 fF
   * - pclk
     - 25 to 200 MHz, always running
   * - Resistors and capacitors
     - ideal, ±15 % over the corners (rfac and cfac from 0.85 to 1.15), because ASAP7 has no passive models
   * - Wire loads
     - estimated, 0.15 fF on local nets and 1 fF on nets that cross blocks
   * - Mismatch
     - threshold offset of 20 mV sigma for one fin, divided by the square root of the fin count

The sign-off runs the corners tt, ss and ff of ``signoff/dll.toml`` and the corner ss_wire of
``signoff/dll_wire.toml``. The five crossings pair the ranges the other way, are entries of ``CORNERS`` in
``benches/spice.py`` and are run by hand only, as the design note on crossings describes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - rfac, cfac
     - Wire factor
     - Where it runs
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - 1.0
     - 1
     - CI, ``signoff/dll.toml``
   * - ss
     - ss
     - 0.665 V
     - 100 °C
     - 1.15
     - 1
     - CI, ``signoff/dll.toml``
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - 0.85
     - 1
     - CI, ``signoff/dll.toml``
   * - ss_wire
     - ss
     - 0.665 V
     - 100 °C
     - 1.15
     - 2
     - CI, ``signoff/dll_wire.toml``
   * - ss_cold
     - ss
     - 0.665 V
     - -40 °C
     - 1.15
     - 1
     - by hand, slow devices cold
   * - ss_cold_high_supply
     - ss
     - 0.735 V
     - -40 °C
     - 1.15
     - 1
     - by hand, slow devices cold at high supply
   * - ff_hot_low_supply
     - ff
     - 0.665 V
     - 100 °C
     - 0.85
     - 1
     - by hand, fast devices hot at low supply
   * - ss_low_passives
     - ss
     - 0.665 V
     - 100 °C
     - 0.85
     - 1
     - by hand, slow devices with small passives
   * - ff_high_passives
     - ff
     - 0.735 V
     - -40 °C
     - 1.15
     - 1
     - by hand, fast devices with large passives

Start-up sequence
-----------------

The logic starts the DLL by itself once rst_n rises, because CONTROL.enable resets to 1. A logic cycle is
eight reference periods, 8.0 ns at 1.0 GHz and 10.7 ns at 0.75 GHz. You follow the sequence in BAND.state and
STATUS.

1. Reset. While rst_n is low the sequencer is idle (state 0), pd_en is low and preset_mid is high. The reset
   synchroniser releases the sequencer 2 to 3 logic cycles after rst_n rises. The enable of the reset value
   needs no transfer.
2. Mid preset (state 1). The line holds CONTROL.start_band and the control is pulled to mid-window for
   3 logic cycles.
3. Band search (state 2). A binary search tries codes 8, then 4 or 12, and so on down to bit 0. Each step sets
   its trial code, waits one logic cycle for the line and two for the synchroniser, and decides on the third, so
   four steps take 12 logic cycles. A code whose word reads short keeps its bit. When the search ends at code
   0, code 0 itself is tried in one more step. BAND.band shows the trial code.
4. Fast preset (state 3). The control is pulled to the fast end of the window for 4 logic cycles. The mask
   mode is then taken from the settled word (BAND.mode) and pd_en rises.
5. Lock (state 4). The checks are armed 16 logic cycles after pd_en rises. STATUS.lock is set once the checks
   are armed and, for the last 16 logic cycles, the word has read one period, outside has stayed low and
   up_long has stayed low.

.. list-table::
   :header-rows: 1

   * - Step
     - Logic cycles
     - At 1.0 GHz
     - At 0.75 GHz
   * - Reset synchroniser
     - 2 to 3
     - 16 to 24 ns
     - 21 to 32 ns
   * - Mid preset
     - 3
     - 24 ns
     - 32 ns
   * - Band search
     - 12, or 15 when it ends at code 0
     - 96 or 120 ns
     - 128 or 160 ns
   * - Fast preset
     - 4
     - 32 ns
     - 43 ns
   * - Arming, which overlaps the lock count
     - 16
     - 128 ns
     - 171 ns
   * - Lock count from pd_en, at the least
     - 17
     - 136 ns
     - 181 ns
   * - Wrong word that ends a start or a lock
     - 2
     - 16 ns
     - 21 ns
   * - Control outside its window or long pump pulses that end a start or a lock
     - 16
     - 128 ns
     - 171 ns

In the logic bench of the CI run at bb372ca (``benches/logic.py`` on Icarus around the phase-domain model with
its nominal tt parameters, 46 cases) lock came 356 ns after pd_en at 1.0 GHz and 445 ns at 0.75 GHz in the
search cases, and 330 to 385 ns after reset at 1.0 GHz and 415 to 460 ns at 0.75 GHz with pclk from 200 down to
25 MHz. The
model bench of the same run, which runs the logic's sequence in the phase-domain model from reset release,
gives the row lock_time of 538.7 ns at tt and ff and 549.3 ns at ss and ss_wire in the worst of its cases, and
773 to 784 ns with one failed start, within the specification's 1 µs.

Failed start and false lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the checks are armed, a word other than one period for two logic cycles, or outside or up_long high for
16 logic cycles, is a failed start. The first failed start clears pd_en and repeats the fast preset and the PFD
start (state 3, then 4). The second reruns the band search (state 1, then 2). When the search ended at code 0
or 15 still pointing outward and the starts in that band fail, the logic sets STATUS.calibration_failure,
clears pd_en, holds the mid preset and stays in state 5 until you write CONTROL.enable low. The word alone
reads one period for any line from about 0.67 to 1.14 periods and rejects every line from 1.15 to 8.5 periods,
so a start that pulls the line to two periods reads wrong and is restarted. In the logic bench of the CI run a
line that no band can reach set the failure flag 525 ns after reset at 1.0 GHz and 700 to 969 ns at 0.75 GHz.

Loss of lock
~~~~~~~~~~~~

After lock, a wrong word for two logic cycles clears STATUS.lock, sets STATUS.lock_lost and restarts the PFD
from the fast preset. The control outside its window or long pump pulses for 16 logic cycles clear lock, set
lock_lost and rerun the band search. The word cannot see a loop that has run its control to a rail, so the
window detector serves for that case. In the logic bench of the CI run a control held at a rail with the line
at 1.1 and 0.85 periods cleared lock 19 logic cycles after the hold.

Reference loss
~~~~~~~~~~~~~~

A toggle in the clk_logic domain changes once every eight logic cycles, and the register block watches it on
pclk. When it has not changed for 64 pclk cycles (320 ns at 200 MHz, 2.56 µs at 25 MHz), the reference is taken
as lost. pd_en and STATUS.lock clear at once with no clock, STATUS.reference_lost and STATUS.lock_lost are set,
and the sequencer is held in reset. The hold is released after the watch has seen two toggle changes, and the
whole start sequence then runs again. A stop shorter than 64 pclk cycles is not seen, and the PFD then holds
its last state, so the pump runs until the reference returns (design note on the reference watch). In the
logic bench of the CI run, with pclk at 100 MHz, a 2 µs stop cleared pd_en 596 to 659 ns after the stop, the
pump moved the control by 117 to 171 mV before that, and the loop locked again 437 to 619 ns after the
reference returned.

Specification rows
------------------

The table below gives every row of the specification's limits and every own row of the sign-off
configurations, from the CI run with the cores halved at commit bb372ca (``taskset -c 0-3 bash .ci/run`` on a
clean clone with an empty HOME, which ran ``signoff run`` of ``signoff/dll.toml`` and ``signoff/dll_wire.toml``).
The first table gives each row once, at its worst corner, and the second gives every corner. The source names
the run form that made each figure.

- The schematic is the transistor netlists with estimated wire loads and no layout.
- The two-run form is the loop bench's settling run (behavioural line and dividers, PFD, pump, bias and
  detector on transistors) and its ten-cycle runs of the whole top on transistors, which serve in place of the
  whole loop because that costs over 30 CPU minutes a corner (README section How the loop is verified).
- The model is the phase-domain model with the parameters that the model bench simulated at the same corner.
  Its random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
  periodic noise analysis and its devices are silent in a transient.
- The RTL is the logic on Icarus and Yosys, and the routed logic is the OpenROAD flow.
- The doubled-wire rerun is the corner ss_wire, the slow corner with the wire loads of the line and combiner
  doubled (see below).
- The pi bench runs the interpolator at 1.0 GHz alone, so its INL figures in the tables below hold at 1.0 GHz.

A stretch row is printed and gates nothing. You regenerate the table with ``make datasheet`` after ``make check``, or against another run
folder with ``make datasheet DATASHEET_RUNS=FOLDER DATASHEET_COMMIT=COMMIT DATASHEET_RUN="TEXT"``, and name rows
whose bench is not built with ``DATASHEET_UNMEASURED``. The script reads the limits, each run's
``spec/values.csv`` and the map of each row's source in ``doc/row_sources.toml``, and it stops with a message
when a row is missing from a run or a value cannot be read.

.. include:: generated/spec_rows.rst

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

Plots
-----

Each plot's own caption line names its generator and run as well.

.. figure:: plots/tuning_curves.png
   :width: 100%

   Tuning curves of every band against the control voltage at tt, ss and ff, from the schematic short line
   of the line bench in the CI run at bb372ca.

.. figure:: plots/lock_transient.png
   :width: 100%

   Lock transient of the whole transistor loop, from the schematic at tt in ``make sim`` on commit 82985b6, whose
   circuits are those of bb372ca (byte-identical to the plot of the run on commit 73381fa).

.. figure:: plots/phase_noise.png
   :width: 100%

   Phase noise by source from the phase-domain model at tt (``benches/model_bench.py --corner tt --plot``),
   an estimate from simulated sensitivities and device noise.

.. figure:: plots/dj_histogram.png
   :width: 100%

   Output period deterministic jitter of the 16 mismatch samples at 4.0 and 3.0 GHz, from the schematic at
   tt in the dj bench of the CI run at bb372ca.

.. figure:: plots/pi_sweep.png
   :width: 100%

   Delay of clk_retime against the interpolator code over all 128 codes with its INL, from the schematic in
   the pi bench, at the corners and on the run that its caption names.

.. figure:: plots/wire_margin_moves.png
   :width: 100%

   Margin move of each row from ss to ss_wire, from the doubled-wire rerun and the slow corner of the CI run
   at bb372ca, as ``make margins`` computes it.

.. figure:: plots/routed_logic.png
   :width: 100%

   The logic after detailed routing in the OpenROAD flow on ASAP7, from ``make flow`` by hand on commit b3fb92f
   (``scripts/routed_logic_plot.py``).

Budgets and runs outside the rows
---------------------------------

The plan sets budgets inside the specification's limits and shares of the sign-off run's CPU time, which no
row bounds. Those not yet met stay in ``signoff/pending`` with their best figures and the attempts made, and
the table below repeats the figures. Every figure of a circuit is from the CI run with the cores halved at
commit bb372ca, which gave the same figures as the run at 73381fa, unless the table names another run. The CPU
figures name their run, because the run at bb372ca was made on a machine on which the same benches took 1.5 to
2.1 times the CPU minutes of the machine of the run at 73381fa.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Best figure
     - Source, run
   * - Loop bandwidth at every lock point
     - 10 to 40 MHz
     - 8.35 MHz at ss
     - two-run form, CI run
   * - Settling G against the transistors' steady decay, at every corner and crossing
     - within 20 %
     - 19.7 % under at ff and 0.75 GHz in the CI run, 20.1 % under at ff_high_passives and 0.75 GHz
     - two-run form, CI run and the crossings by hand
   * - Random jitter at every corner
     - 2 ps rms
     - 1.93, 2.08 and 1.73 ps at tt, ss and ff and 2.06 ps at ss_wire, of which the bias 1.87, 2.02, 1.67 and
       1.99 ps
     - model, an estimate, CI run
   * - Supply sensitivity of the stage delay, \|S\|
     - below 0.4
     - -0.440 at tt, ss and ff not measured
     - schematic, full line by hand on commit de40974
   * - Fall minus rise delay of a stage at every band
     - 5 ps
     - 6.58, 5.04 and 6.12 ps at tt, ss and ff, in band 15
     - schematic, line bench (short line), CI run
   * - Delay sigma of the pulse generator and merge
     - 0.7 %
     - 0.722 % at 1.0 GHz
     - schematic, match bench, CI run
   * - CPU minutes of the dj, ends and loop benches
     - 45, 25 and 17 a corner
     - 85.3, 28.6, and 20.3, 18.2, 27.0 and 19.0 at tt, ss, ff and ss_wire (146.6, 45.2, and 34.5, 34.3, 47.1 and
       31.5 at bb372ca)
     - CI run at 73381fa
   * - CPU minutes a corner of the pfd, pi and model benches
     - 4, 3 and 4
     - pfd 4.3, 4.3 and 5.2 at tt, ss and ff, pi 3.1 at ss_wire, model 4.6 at ff and 4.3 at ss_wire (pfd 6.7 to
       8.4, pi 4.1 to 5.1 and model 6.5 to 7.8 at bb372ca)
     - CI run at 73381fa
   * - CPU minutes of the planted faults
     - about 15
     - at most 24.9 for three faults (at most 52.5 for four at bb372ca)
     - CI run at 73381fa
   * - Wall time of CI on 8 cores
     - 30 minutes (the specification's aim)
     - 35 minutes 58 seconds
     - CI run at be7dd61 on 8 cores
   * - Wall time of CI with the cores halved
     - under 100 minutes (design note on cost)
     - 73 minutes 26 seconds at 73381fa, 128 minutes 58 seconds at bb372ca and 116 minutes 3 seconds at 151529c on the
       slower machine
     - CI runs with ``taskset -c 0-3``

Crossings
---------

The specification asks that each block's shortest bench run once outside CI at the crossings of its ranges,
and the loop bench ran there too. The crossings pair slow devices with cold at both supply ends, fast devices
with heat at low supply, and passives against transistors. Every figure below is from the schematic, run by
hand with ``build/venv/bin/python benches/NAME.py --corner CROSSING`` on the circuits of commit be7dd61, with
the bench changes of commits 6918246 to 907a34f. The design note on crossings gives every run with its commit,
command and CPU time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices, supply, temperature, passives
     - Loop bench, both ends
     - Block benches
   * - ss_cold
     - ss, 0.665 V, -40 °C, 1.15
     - locked, static phase error 0.42 ps, bandwidth 11.8 MHz, model 11.6 %
     - every row met. Fall minus rise 5.24 ps misses the plan's 5 ps. INL 6.70 ps at 1.0 GHz misses the stretch row
   * - ss_cold_high_supply
     - ss, 0.735 V, -40 °C, 1.15
     - locked, 0.10 ps, 12.9 MHz, 9.7 %
     - every row met. INL 4.41 ps at 1.0 GHz misses the stretch row
   * - ff_hot_low_supply
     - ff, 0.665 V, 100 °C, 0.85
     - locked, 0.58 ps, 17.6 MHz, 3.8 %
     - every row met
   * - ss_low_passives
     - ss, 0.665 V, 100 °C, 0.85
     - locked, 0.54 ps, 12.0 MHz, 2.2 %
     - every row met
   * - ff_high_passives
     - ff, 0.735 V, -40 °C, 1.15
     - locked, 0.35 ps, 15.3 MHz, 12.6 %. Settling G at 0.75 GHz 20.1 % under the transistors' steady decay,
       over the plan's 20 %
     - every row met. INL 3.52 ps at 1.0 GHz misses the stretch row

The block benches are the line (short form), PFD, pump, combiner, detector, interpolator and rail detector
benches. Power at 1.0 GHz lies between 1.67 and 3.05 mW, and the rail detector never flagged a reference cycle
of the loop bench's runs. The output period spread at lock at 0.75 GHz is 0.86, 0.81 and 0.65 ps at ss_cold,
ss_cold_high_supply and ff_high_passives from the tap spacing bench at the phase detector's null, under the
plan's 2 ps. Three faults were met and fixed in this round. The pump bench's leakage sweep now steps 1 mV and
runs to its end at ss_cold_high_supply. A ten-cycle run whose line still moves over 0.2 ps before enable
runs once more with two more fill launches. The rail detector bench's map measures its first level after the
pump's start-up.
