Duty-cycled comparator for a 10-bit SAR ADC on SKY130
=====================================================

The macro is the comparator of a SAR ADC that sleeps between conversion bursts. A PMOS-input
preamplifier drives a StrongARM latch and a NAND SR latch, biased by a beta-multiplier constant-gm
generator. Before the macro sleeps, the preamplifier's tail bias is isolated on a 1 pF MIM
capacitor. On release the preamplifier runs at once from that held voltage while the generator
restarts behind it, so the first correct decision comes about 75 ns after pd falls instead of the
0.7 us of a cold start (the wakeup and cold_start rows below). A small synchronous sequencer orders power-down, hold, reconnection and the
ready flag by counting clock cycles.

Every circuit is on the sky130A PDK. All six analog leaves are drawn: the bias generator, the hold
switch and capacitor, the preamplifier, the StrongARM, the SR latch and the clock gate of kit cells.
Every transistor figure below was simulated with them extracted from their layouts (capacitance
only), joined by the wire loads between the blocks that the top cell's extraction gives, and with
the sequencer as its RTL in co-simulation or its routed netlist. The warm wake is also simulated on
the whole top cell extracted, sequencer included (top cell rows below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Name
     - Direction
     - Layer
     - Function
   * - vdd, vss
     - supply
     - metal4, left edge
     - 1.7 to 1.9 V, one domain for analog and logic
   * - inp, inn
     - analog input
     - metal3, top edge
     - common mode 0.2 to 0.6 V, each side driven through 2 kOhm; may step from the falling edge of
       clk, and must have started its step within 9 ns of it (input timing window below)
   * - clk
     - input
     - metal3, bottom edge
     - 20 MHz, 200 ps edges
   * - pd
     - input
     - metal3, bottom edge
     - power-down, asserted high, asynchronous; it always wins over the clock
   * - rst_n
     - input
     - metal3, bottom edge
     - sequencer reset, asserted low, asynchronous; the next release is a cold start. It must be
       pulsed before the release after any sleep longer than the hold time
   * - out
     - output
     - metal3, bottom edge
     - decision, high when inp > inn, valid 5 ns after an enabled rising edge; sample it on the
       falling edge. It drives one sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire
   * - ready
     - output
     - metal3, bottom edge
     - high while decisions are valid; sample it with out on the falling edge

Timing
------

The macro decides on each rising edge of clk while ready is high. out is valid well within 5 ns of
the edge at every corner (the decision time row below), so the ADC samples out and ready together
on the falling edge, 25 ns later. out never moves while ready is low, and it holds its last
decision while the macro sleeps.

pd may rise at any point of a clock period. Inside the macro the clock stops at once, the SR latch
is blocked and ready falls without waiting for a clock edge. When pd falls after a short sleep, the
sequencer raises ready at the next falling edge of clk, and the first decision follows at the
rising edge after it. That takes at least 25 ns, which the preamplifier needs to settle, and at
most 75 ns plus the decision time. A release within about 0.2 ns before a falling edge is taken
at the next one (76.2 ns in the gate-level race sweeps record, commit a688ece at tt).

The held bias droops by leakage while the macro sleeps. The hold time below is the longest sleep
after which a warm wake is allowed. After a longer sleep the ADC must pulse rst_n low before it
releases pd, so the sequencer makes a cold start. A cold start also follows every release that
comes before the previous wake reached its reconnection, N_REC = 4 rising edges after ready.

Input timing window
-------------------

The ADC takes out at the falling edge and then moves its DAC, so the input changes once a cycle,
from the falling edge on, and is decided at the next rising edge. Between the two, the preamplifier
must forget the last input, which in a SAR is often a large residue of the other sign (249 mV, then
1 mV). Its inner nodes are therefore shorted by an equaliser from the moment the StrongARM has
decided until about 10 ns after the falling edge, and every input is amplified from zero difference
after that. The equaliser is also closed whenever ready is low, in sleep and through every wake,
and it opens about 10 ns after the falling edge that raises ready. So the first decision after a
wake starts from zero difference too, whatever the input was while the macro slept or waited for
ready. The input's step must be made while the equaliser is still closed. An input that stays
at its old value after the equaliser has opened drives the preamplifier back towards saturation, and
the next small decision can come out wrong.

.. list-table::
   :header-rows: 1

   * - Input timing
     - Value
   * - the input may start to change
     - at the falling edge of clk
   * - the step through 2 kOhm must have started by
     - 9 ns after the falling edge, for any step up to 500 mV of differential
   * - the equaliser opens (drawn StrongARM)
     - 10.3 ns (ff, 1.9 V, 85 C) to 13.45 ns (fs, 1.7 V, 85 C) after the falling edge

The window comes from ``make input-window`` of 2026-12-25 20:14 UTC on commit c3f44d2 (input timing
window record), with every leaf extracted and the wire loads between blocks taken from the top
cell's extraction; the local changes of that run were the layout pictures only. Its bench
(benches/window.sp) feeds 500 mV, then 1 mV of the other sign, then -500 and +1 mV, twice, each
step starting the given delay after the falling edge with a 200 ps ramp through 2 kOhm a side, and
judges all eight decisions from the flop. The delays swept were 0, 2, 4, 6, 8, 9, 10, 11, 12, 13
and 14 ns. The margin is the differential at the preamp's load nodes at the rising edge of the 1 mV
decisions, signed so that a right decision is positive, at its worst over the four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Longest delay decided right
     - Margin there
     - First delay with a wrong decision
     - Margin at delay 0
   * - ff, 1.9 V, 85 C
     - 0.2 V
     - 10 ns
     - 5.60 mV
     - 11 ns
     - 7.14 mV
   * - ff, 1.9 V, 85 C
     - 0.6 V
     - 10 ns
     - 5.48 mV
     - 11 ns
     - 7.55 mV
   * - ss, 1.7 V, -40 C
     - 0.2 V
     - 13 ns
     - 4.24 mV
     - 14 ns
     - 8.88 mV
   * - ss, 1.7 V, -40 C
     - 0.6 V
     - 13 ns
     - 3.25 mV
     - 14 ns
     - 8.73 mV
   * - tt, 1.8 V, 27 C
     - 0.2 V
     - 11 ns
     - 2.57 mV
     - 12 ns
     - 8.34 mV
   * - tt, 1.8 V, 27 C
     - 0.6 V
     - 10 ns
     - 8.49 mV
     - 11 ns
     - 8.34 mV

Every decision was right up to 10 ns at ff, 1.9 V, 85 C and at tt (11 ns at tt and 0.2 V), and up
to 13 ns at ss, 1.7 V, -40 C, at both common modes, so the 9 ns above keeps a nanosecond in hand
at the fast corner, where the equaliser opens first. The equaliser's opening is the record's own
column, the delay from the falling edge to its drive falling through half the supply. It opens
latest at the fs crossing (fs, 1.7 V, 85 C), 13.45 ns after the edge, where the same bench at
delays of 0, 9 and 10 ns decided everything right with 5.55 mV of margin at worst (a scratch run of
the window bench on c3f44d2 at both common modes).

With the step at the falling edge itself, the recovery and SAR benches hold the same behaviour at
every corner and both common modes, and the top cell's wake_overdrive_errors row holds it for the
first decision after a wake. They are the project's own rows, beyond the specification's, and
these figures are from the CI run of commit 8c4c0c6 with every leaf extracted (the whole top cell
for the last row).

.. list-table::
   :header-rows: 1

   * - Row
     - What it counts
     - Limit
     - Worst
   * - recovery_errors
     - wrong decisions for 1 mV right after 400 or 100 mV of the other sign, after 100 mV of the
       same sign, and after 0 V or 50 uV that follow 100 mV
     - 0
     - 0
   * - recovery_time
     - clock to out of those 1 mV decisions
     - 5 ns
     - 1.431 ns (ss_cold)
   * - sar_errors
     - wrong decisions in three 10-bit conversions from an ideal 1 V DAC near the 255/256, 511/512
       and 767/768 transitions (residues under 1 mV not judged)
     - 0
     - 0
   * - wake_overdrive_errors
     - wrong first decisions of 1 or 2 mV after two cold and three warm wakes, the input held at 20
       or 100 mV of the other sign until the falling edge that raises ready
     - 0
     - 0 of 60

The model carries no memory of the last input, which is right only inside this window.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - ready
     - Hold switch
     - Generator
     - Preamplifier
     - Equaliser
   * - reset, or asleep (pd high)
     - low
     - open
     - off
     - off
     - closed
   * - warm wake, until N_REC rising edges after ready
     - high from the first falling edge
     - open, the preamplifier runs on the held bias
     - restarting
     - on
     - closed until about 10 ns after the falling edge that raises ready, then as in run
   * - cold wake, until N_COLD = 12 rising edges
     - low
     - closed
     - starting, charging the hold capacitor
     - on for the last four cycles
     - closed until about 10 ns after the falling edge that raises ready
   * - run
     - high
     - closed
     - on
     - on
     - closed from each decision until about 10 ns after the next falling edge

Electrical characteristics
--------------------------

Each figure is the worst over the specification's corners (tt at 1.8 V and 27 C; ss at 1.7 V and
-40 C with resistors and capacitors high; ff at 1.9 V and 85 C with them low) and over the row's own
conditions. The table is written by ``scripts/results_table.py`` from the sign-off run that it
names. The Netlist column says which cells that run simulated extracted; the other blocks were
schematic. The noise is an estimate from .noise of the preamplifier over its bandwidth, with the
latch's noise referred back through the preamplifier's gain, because ngspice has no periodic noise
analysis. The model row compares the model with the extracted core. The power-down current is the
charge drawn over ten clock periods from 0.97 us after entry, when the sleeping nodes are still
discharging, so it reads above the settled current: at ss_cold, 2.56 nA there in a scratch run on
83e70f3 with local changes, against 1.43 nA from 1.97 us after entry in the CI run of 9b1d1fd.

.. results comparator: start

Run: ``signoff run signoff/comparator.toml`` of 2026-12-25 20:48 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Netlist
   * - function_typical
     - at most 0 decisions
     - 0 decisions
     - tt cm=0.2
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - function
     - at most 0 decisions
     - 0 decisions
     - tt cm=0.2
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - decision_time
     - at most 5 ns
     - 1.5687 ns
     - ss_cold cm=0.6 temp=85 vdd=1.7
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - offset_sigma
     - at most 4 mV
     - 2.4585 mV
     - tt cm=0.6, sigma of 30 samples
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - noise
     - at most 0.8 mV rms
     - 0.21687 mV rms
     - ff_hot cm=0.2 temp=85
     - met on the schematic
     - extracted bias, hold, preamp, strongarm
   * - wakeup
     - at most 200 ns
     - 75.492 ns
     - ss_cold cm=0.6 temp=85
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - cold_start
     - at most 2 us
     - 0.67531 us
     - ss_cold
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - active_current
     - at most 110 uA
     - 67.846 uA
     - tt
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - powerdown_current
     - at most 200 nA
     - 10.589 nA
     - ff_hot
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - bias_startup
     - at most 2 us
     - 0.20884 us
     - ss_cold temp=-40
     - met on the schematic
     - extracted bias, hold
   * - model_agreement
     - at most 20 %
     - 10.502 %
     - ss_cold
     - met on the schematic
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - logic_bench
     - at most 0 failures
     - 0 failures
     - tt
     - met
     - no SPICE netlist (logic or flow)
   * - flow_setup_slack
     - at least 0 ns
     - 11.945 ns
     - tt
     - met
     - no SPICE netlist (logic or flow)
   * - flow_hold_slack
     - at least 0 ns
     - 0.1901 ns
     - tt
     - met
     - no SPICE netlist (logic or flow)
   * - flow_violations
     - at most 0 violations
     - 0 violations
     - tt
     - met
     - no SPICE netlist (logic or flow)
   * - offset_sigma_stretch
     - at most 2 mV
     - 2.4585 mV
     - tt cm=0.6, sigma of 30 samples
     - missed on the schematic (stretch)
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm
   * - wakeup_stretch
     - at most 100 ns
     - 75.492 ns
     - ss_cold cm=0.6 temp=85
     - met on the schematic (stretch)
     - extracted bias, clockgate, hold, preamp, srlatch, strongarm

.. results comparator: end

The top cell's own rows simulate the whole macro extracted from its top cell, sequencer included as
transistors and every wire between the blocks drawn: a warm wake after 5 us of power-down with 2 mV
of the other sign at entry, at 85 C at each corner, and the first decisions of two cold and three
warm wakes with 20 or 100 mV of the other sign held until the falling edge that raises ready, then
1 or 2 mV, at tt, ss, -40 C and ff, 85 C and both common modes (wake_overdrive_errors).

.. results macro: start

Run: ``signoff run signoff/macro.toml`` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Netlist
   * - macro_wake_errors
     - at most 0 decisions
     - 0 decisions
     - tt temp=85
     - met
     - extracted comparator
   * - macro_wakeup
     - at most 200 ns
     - 75.662 ns
     - fs_hot temp=85
     - met
     - extracted comparator
   * - wake_overdrive_errors
     - at most 0 decisions
     - 0 decisions
     - tt before=0.02 cm=0.2
     - met
     - extracted comparator

.. results macro: end

Hold time
---------

The held bias droops by 0.26 mV in 5 us of sleep at worst (ff, 1.9 V, 85 C, the hold_droop row of
the run above), and the hold circuit is budgeted for 2 mV of droop. At that rate the droop reaches
2 mV after about 38 us, so the hold time, after which rst_n must be pulsed before the release, is
30 us. Beyond 2 mV the first decisions after a warm wake run on a lower tail current, and their
offset and noise were not characterised there.

The warm wake itself works far longer. ``make hold-time`` woke the whole macro, every leaf
extracted, after sleeps of 1 to 500 ms with the clock stopped, 2 mV in of the sign opposite to the
one before the sleep (hold time record, run finished 2026-12-25 08:53 UTC on commit 3e104be, whose
local changes were documents only). The longest sleep after which the first decision was right and
within the wakeup row was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Longest sleep with a right warm wake
     - Droop there
     - First decision after release
     - First wrong sleep
   * - ff, 1.9 V, 85 C
     - 17.4 ms
     - 236 mV
     - 40.6 ns
     - 20 ms (264 mV)
   * - tt, 1.8 V, 27 C
     - 240 ms
     - 178 mV
     - 42.0 ns
     - 289 ms (196 mV)

The droop is leakage at the held node, and after 1 ms it is about fourteen times larger at ff,
85 C than at tt (16.5 against 1.2 mV). The first decision after the release takes 28 ns up to about
100 mV of droop and slows beyond, until the tail is too weak to settle the preamplifier. The held
node's capacitance in these runs includes about 44 fF (4%) that Magic counts between the MIM
capacitor's plates as wiring beside the device (design review, finding 31), so the extracted droop
reads about 4% low.

.. figure:: plots/hold_droop.png

   Droop of the held bias against the sleep, whole macro extracted, from the hold time record.
   Crosses mark sleeps after which the first decision was wrong.

Input loads
-----------

The load of each control pin on its driver is the charge that a 200 ps rising edge draws, divided
by the supply. It was measured by ``make pin-loads`` (``signoff sim datasheet/datasheet.toml pins``,
benches/pins.sp) on 2026-12-24 with the drawn cells extracted and the sequencer as its routed
netlist.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - ss, 1.7 V, -40 C
     - ff, 1.9 V, 85 C
   * - clk
     - 2.51 fF
     - 2.34 fF
     - 2.60 fF
   * - pd
     - 8.42 fF
     - 8.06 fF
     - 8.86 fF
   * - rst_n
     - 2.04 fF
     - 1.94 fF
     - 2.17 fF

Area
----

Every leaf of the macro is drawn. The areas are the bounding boxes that the drawn cells' sign-off
gives (``signoff run signoff/core.toml`` in the CI run of commit 8c4c0c6, 2026-12-25). The preamp
holds the equaliser, and the StrongARM the equaliser's NAND, its ready gate and the release delay.
The clock gate's box includes the well overhang of its row of kit cells, which itself is 63.8 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - preamp
     - 1445.8 um2
   * - StrongARM
     - 240.2 um2
   * - SR latch
     - 143.9 um2
   * - hold switch and 1 pF capacitor
     - 732.3 um2
   * - bias generator
     - 729.0 um2
   * - clock gate
     - 76.3 um2
   * - six leaves, the sum
     - 3367.5 um2

The hold capacitor is a 22.2 um square of cap_mim_m3_1 (493 um2), its top plate on the held node
and its bottom plate on vdd, which shields the held node from the wiring below. The sequencer,
routed by the OpenROAD flow on sky130hd, is 38 cells of 465 um2 in a 32.2 um by 32.6 um block,
routed on metal1 to metal3 with its pins on the edge that faces the clock gate.

The macro's top cell places these blocks and the sequencer. Its area and extracted wiring come from
the sign-off of the top cell alone (``signoff run signoff/macro.toml``), and ``make signoff`` writes
them here after its run:

.. layout macro: start

Run: ``signoff run signoff/macro.toml`` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - comparator
     - 7868.4 um2
     - 928.3 fF

.. layout macro: end

Model
-----

``model/comparator_model.sv`` is a real-number SystemVerilog model for the ADC's own simulations.
It has the macro's pins, with inp and inn as reals, and it runs the sequencer's RTL itself, so its
warm and cold wakes, N_REC and N_COLD are exactly those of the silicon. The analog core is reduced
to three equations. A fixed input offset is drawn once from the offset sigma with a seed, a Gaussian
noise sample is added at every decision, and out follows each enabled rising clock edge after
the decision time::

   t_dec = t0 + tau * ln(v0 / abs(v)),   v0 = 1 mV

where v is the input plus offset plus noise. A decision that would take longer than half a clock
period is lost, and out holds. The parameters are read at time zero from a small text file named by
``+comparator_params=FILE``. This is the file that the model bench wrote at tt in the CI run of
commit 8c4c0c6:

.. code-block:: text

   t0_ns = 1.059124
   tau_ns = 0.017907
   v0_mv = 1
   offset_sigma_mv = 2.998800
   noise_mv = 0.167642
   seed = 1

The model bench of the sign-off writes one such file at each corner. It simulates the extracted core
at 1, 3, 10, 30 and 100 mV, then at 1 mV right after 100 and 400 mV of the other sign, fits t0 and
tau at 10 and 100 mV, takes the noise from .noise of the
preamplifier and latch, and copies the offset sigma from ``model/offset.params`` (written by ``make
model-offset`` from a sign-off offset run). It then runs the model at 1 mV without offset or noise
and compares it with the core's worst 1 mV decision, after 1 mV or after a large input (the
model_agreement row above). The decision time hardly depends on the input size, because most of it
is the clock path and the SR latch, so a line fitted at 10 and 100 mV reads the 1 mV decision a few
per cent early. The model carries no hysteresis, memory or kickback from one decision to the next.
The drawn core has no memory to speak of either, as long as its input keeps to the timing window
above, and the first decision after a wake is amplified from an equalised state like any other:
its 1 mV decisions right after 100 or 400 mV of the other sign came within 1.8 ps of those after
1 mV at every corner, against decision times of 1.10 to 1.43 ns (memory_ps of the model bench, CI
run of commit 8c4c0c6 with every leaf extracted).

A 10-bit SAR conversion of a slow ramp with the model at tt (``make sar-record``, an ideal DAC) gave
a worst DNL of -0.20 LSB, a worst INL of +0.18 LSB and no missing codes. The record and its run are
in the SAR conversion record.

Curves
------

The curves are drawn by ``make plots`` (``scripts/plots.py``) from ``signoff sim`` runs at tt, each
named below with its date and commit. The drawn cells were extracted in every run.

.. figure:: plots/wake_warm.png

   A warm wake after 5 us of power-down at 85 C and 0.2 V of common mode. ready rises at the first
   falling edge after the release and the first decision follows 75 ns after it. The held bias
   steps back by 17 mV at the release, undoing the step that the preamplifier's power-down put on it
   at entry. Wakeup bench, 2026-12-25 06:26 UTC, commit 92801f0.

.. figure:: plots/wake_cold.png

   A cold start, with the held node starting at vdd and at vss. The generator charges the hold
   capacitor within 0.2 us of the release, and ready rises N_COLD = 12 cycles after it, 0.675 us
   to the first decision. Coldstart bench, 2026-12-25 06:27 UTC, commit 92801f0 with the new warm-wake
   picture as its local change.

.. figure:: plots/offset.png

   Input offset of 30 fixed-seed mismatch samples at each common mode (sigma 2.82 mV at both).
   Offset bench, 2026-12-25 06:28 UTC, commit 92801f0 with the new wake pictures as its local
   changes.

.. figure:: plots/decision_time.png

   Decision time from the clock edge to out against the input difference, for the extracted core
   and for the model with the parameters fitted at 10 and 100 mV. Model bench, 2026-12-25 06:29
   UTC, commit 92801f0 with the new wake and offset pictures as its local changes.

Layout
------

.. figure:: layout/comparator.png

   The macro's top cell, 68.9 um by 114.2 um: the sequencer at the bottom left with the clock gate
   above it, the bias generator and the hold capacitor above those, and the signal path (preamp,
   StrongARM, SR latch) on one vertical axis at the right, inputs at the top edge.

The top cell is enclosed by two 2 um metal4 bands, vss outside and vdd inside, which the leaves and
the sequencer's own straps join. vdd and vss are pins on those bands at the left edge (metal4), inp
and inn leave at the top edge and the digital pins at the bottom edge (metal3). The LEF is of class
BLOCK, and its obstructions cover the whole cell on metal1 to metal4 and metal5 over the hold
capacitor, so a grid above can't couple into the held node. A power grid on metal5 elsewhere over
the cell is allowed; the supplies connect at the vdd and vss pins.

.. list-table::
   :header-rows: 1

   * - Preamplifier
     - StrongARM
     - SR latch
   * - .. image:: layout/preamp.png
     - .. image:: layout/strongarm.png
     - .. image:: layout/srlatch.png
   * - Bias generator
     - Hold switch and capacitor
     - Clock gate
   * - .. image:: layout/bias.png
     - .. image:: layout/hold.png
     - .. image:: layout/clockgate.png
