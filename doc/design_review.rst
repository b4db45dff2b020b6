Design review
=============

The plan of the macro was reviewed before any circuit was drawn, and reviewed again later by
reading the plan against the specification. Each finding below is kept with the case that breaks
the design, how bad it is, what was changed, and the bench or run that now covers it. Where the
circuit departs from the plan, the reason is given here too.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 85 C and 0.2 V of common mode the diode loads must run near 0.1 V of overdrive to keep
       the pair's drains below the common mode plus its threshold, so plain diode loads give a gain
       near 1.5, and the latch then dominates offset and noise.
     - blocks offset and noise
     - A cross-coupled nfet_01v8 pair across the outputs at about 0.7 of the diodes' gm, kept below
       the point where the load latches.
     - preamp bench (gain and hysteresis at 0.2 and 0.6 V), offset and noise rows at both common modes
   * - 2
     - Power-down holds vbp_gen at vdd, the very state in which the start-up injects, so the start-up
       current flows for the whole sleep.
     - blocks power-down current
     - A series device in the start-up path that is off while bias_pd is high.
     - current bench, power-down current of each block printed beside the total
   * - 3
     - pd rising 0.3 to 3 ns after a clock edge stops the StrongARM part-way, and the SR latch settles
       either way after ready has fallen.
     - breaks function
     - Set and reset of the SR latch are blocked while pd is high or ready is low. Every sequencer
       flop that a runt clock can reach is reset by pd, except held_ok.
     - function bench: pd at 0.3, 1, 2 and 3 ns after a rising edge and from a rising-edge flop;
       any move of out while ready is low counts as an error
   * - 4
     - ready rises half a cycle before the first decision, so a rising-edge flop takes the stale bit
       with ready high.
     - breaks function at the flop
     - out and ready are sampled on the falling edge of clk.
     - function and wakeup benches count decisions from a falling-edge dfxtp_1
   * - 5
     - A slow supply ramp seeds the generator through its gate capacitance, so the start-up bench passes
       with the start-up circuit removed.
     - false pass
     - The startup bench releases bias_pd at 90% of a supply ramp with the hold capacitor and tail load
       attached, and also runs a plain ramp; the worse counts.
     - startup bench (bias_startup row)
   * - 6
     - With N_REC at 30 cycles, a one-conversion burst (11 cycles) leaves held_ok clear and the next wake
       is cold.
     - loses the main figure in use
     - N_REC comes from a measured warm restart of the generator alone, at most 10 cycles.
     - restart bench (bias_restart row); function bench runs a one-conversion burst, a 5 us sleep and a
       warm wake that must meet the wake-up limit
   * - 7
     - A burst that ends on the reconnection edge closes the switch 1.2 ns after pd, while the generator
       is already being pulled up.
     - eats hold margin
     - The hold switch is driven by pd or hold_q through a kit or2 in the clock gate, so pd opens it
       directly.
     - function bench enters power-down on the N_REC edge and checks the wake that follows
   * - 8
     - A bench clock buffer on the measured supply draws more than the whole power-down limit, and short
       PMOS devices that hold vdd in power-down leak hundreds of nA.
     - blocks power-down current
     - Every bench driver and flop sits on its own supply. Every PMOS that holds vdd in power-down is
       pfet_01v8_hvt or at least 1 um long, and the clock enters the and-gate on its A pin.
     - current bench at every corner, with the sequencer as its netlist of kit cells
   * - 9
     - With the held node at vdd, a 2 pF hold capacitor at cap high must be slewed by the start-up before
       the mirror conducts, so ready at a fixed N_COLD can come while the tail is still off.
     - breaks function at ss, near the 2 us limit
     - A 1 pF hold capacitor. N_COLD comes from the cold-start bench at ss, -40 C with the held node
       starting at vdd and at vss.
     - coldstart bench (cold_start row), both starting points in one run
   * - 10
     - Offset found by slow input ramps costs about 30 us of transient a sample, more than all other
       benches together.
     - eats the CI time
     - Each offset sample finds its trip point by bisection on a DC input within one run.
     - offset bench; the CI log prints its wall time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - pd rising while clk is high makes a falling edge of clk_seq while pd resets the flops that feed
       held_ok. If held_ok could change on that edge, a good held bias would be marked cold and the next
       wake would take up to 1.9 us.
     - loses the main figure
     - held_ok changes only on a rising edge of clk_seq, and its next value equals its present one
       whenever ready is low, so neither pd edge can move it.
     - function bench (warm wakes after pd at 0.3 to 3 ns after an edge); the gate-level race sweeps
       record, pd rising at every 2 ns of a period on the routed netlist (25 of 25 warm)
   * - 12
     - A release just before a falling edge: the flop that samples the release can miss the edge while
       held_ok is cleared on it, which leaves the cold-wake state with a good held bias.
     - loses the main figure
     - held_ok is cleared at a rising edge, and only once ready is already high.
     - function bench (releases 2 ns before a falling edge); the gate-level race sweeps record,
       releases every 0.2 ns from 2 ns before to 2 ns after a falling edge (every wake warm, finding 22)
   * - 13
     - A release just before a falling edge gives the preamplifier only 25 ns before the first decision,
       and no bench tested that phase.
     - wrong first decision
     - None needed in the circuit.
     - wakeup bench times a release 1 ns after and one 2 ns before a falling edge and reports the worse;
       the function bench releases at both phases
   * - 14
     - Decision time and offset were planned on the schematic core only, while the limit is for the
       extracted core.
     - false pass
     - Every analog leaf is drawn (the preamp, StrongARM and SR latch first, then the bias
       generator, the hold block and the clock gate), and every bench of the macro's sign-off runs
       them extracted. The offset sigma on the schematic is recorded beside the extracted one.
     - decision_time and offset_sigma in the sign-off run named in the README; drc, lvs and pex of
       the six cells in signoff/core.toml; `make offset-schematic` for the schematic figure
   * - 15
     - After a sleep longer than the hold time, held_ok is still set, so the macro wakes warm on a drooped
       bias and flags wrong decisions as valid.
     - wrong decisions with ready high
     - rst_n must be pulsed before the release after any sleep longer than the hold time, which the
       ports table of the datasheet states.
     - function bench pulses rst_n during a sleep and checks the cold start that follows

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The hold bench tied the tail drains to 1.2 V, so it never saw the preamp's power-down switch
       move them. In the whole macro at tt, vbp_held rose 12.6 mV within 2 ns of pd rising, as the
       tail drains went to vdd, and fell back by as much at release. The step reverses, so no row
       moved, but hold_step reported 0.52 mV as the worst excursion of the held bias.
     - false pass
     - The hold bench loads vbp_held with the preamp itself (amp_pd switching half a nanosecond after
       the switch opens) and the StrongARM in precharge. It prints the step at entry, the droop after
       it, and the held bias 200 ns after a warm release against its value before entry, with the
       input common mode at 0.2 or 0.6 V throughout and moved from one to the other during the sleep.
       hold_step now judges that wake figure and the step at closing. The entry step (13 to 17 mV)
       is printed, not judged, because the preamp is off while it lasts. No circuit change was
       needed.
     - hold bench (hold_step, hold_droop)
   * - 17
     - At the skewed process fs (slow NMOS, fast PMOS), 85 C, 1.7 V and 0.2 V of common mode, the
       preamp's pair has 0.13 V across it and its gain falls to 1.80.
     - blocks offset at that crossing
     - The diode loads and the cross-coupled pair are nfet_01v8_lvt on inner nodes, and pfet_01v8_lvt
       source followers, each in its own n-well tied to its source, lift the outputs to the StrongARM
       by about 0.4 V. The tail has six units, so the preamp still draws about 40 uA. The StrongARM's
       pair gains overdrive from it at ss, -40 C. The change was reviewed like the plan (findings
       below).
     - preamp_gain_fs in the drawn core's sign-off; the corner crossings document

Review of the follower change
-----------------------------

The change of finding 17 was reviewed by working cases through it and by `signoff sim` runs of a
scratch copy of commit 9111e1e on the schematic (function at tt and cm 0.2: 0 errors in 244
decisions; offset at tt: 2.99 mV; follower headroom, kickback and recovery at tt, ss_cold, ff_hot
and fs_hot from a probe bench). No case failed a row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The followers (4/1 pfet_01v8_lvt), their half-unit sources and the low-threshold loads add
       about 1.5 mV of offset in quadrature, so the offset sigma rises from 2.39 to 2.99 mV at tt.
       The row's 4 mV holds, and the plan's offset budget had no line for the followers.
     - margin
     - None now. A follower of 8/2 would about halve its share if the 2 mV stretch row is pursued.
     - offset_sigma, extracted, and `make offset-schematic`
   * - 19
     - The half unit slews each output up to about 1.31 V after amp_pd falls, so the preamp settles
       3 ns later at ss_cold and cm 0.6 (17.4 ns against the 25 ns that a release just before a
       falling edge leaves).
     - margin
     - None needed.
     - preamp_settle, extracted
   * - 20
     - At ss_cold the StrongARM's precharge kicks its inputs up to about 1.69 V for an instant, which
       leaves the half-unit source 11 mV across it. The input difference before the next edge moves
       by 0.03 mV.
     - none
     - None needed.
     - function and decision benches

Findings while planting the last faults
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The StrongARM's pair-gate wiring couples inp more strongly to the tail node than inn (0.63
       against 0.44 fF in the extracted cell). A tail that swings far, as the planted L 15 tail does
       at each clock edge, turns that into several millivolts of offset. The real tail barely swings,
       and the mean of the 30 offset samples in the CI run of e9a8700 was 0.2 mV against a sigma of
       2.8 mV.
     - margin
     - None in the real cell. The fault's patch reroutes the tail strap and the outer pair taps, so
       that the faulty cell fails on its decision time and not on a wrong decision.
     - offset_sigma, extracted; the strongarm_tail_length fault
   * - 22
     - A release that reaches the pins 0.2 ns or less before a falling clock edge falls inside the
       recovery window of the falling-edge flops, so ready rises at the next falling edge and the
       first decision comes 76.2 ns after the release instead of 26 ns. The wake stays warm, its
       first decision is right, and the hold switch closes N_REC cycles after ready. The race
       sweep's rule asks for ready at the first falling edge, which no synchroniser meets for a
       release at the edge itself, so the record lists both points as misses.
     - none
     - None needed. The datasheet gives 75 ns plus the decision time as the longest warm wake.
     - ``make race-sweeps`` (gate-level race sweeps record)

Recovery and the drawn core
---------------------------

Once the core was drawn, it was fed as a SAR feeds it: the input moving at every falling edge, and
a small residue often right after a large one of the other sign. Findings 23 to 27 came from review
runs on the drawn core and from reading its extracted netlists and layout scripts; finding 28 came
from the window bench written for the datasheet's input timing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - 1 mV right after 100 mV of the other sign, input moving at the falling edge through 2 kOhm:
       4 to 8 of 8 decisions wrong on the drawn core at tt and ss, -40 C, at both common modes, and
       2 to 4 of 85 in complete 10-bit conversions (review runs on fc88812). The preamp's load saturates at about 0.6 V
       across load_p and load_n and, drawn, takes about 35 ns to cross zero at ss, -40 C.
     - breaks function inside a SAR
     - An nfet_01v8 equaliser (0.7/0.15) across load_p and load_n, closed by a NAND of the
       StrongARM's outputs once it has decided, so every input is amplified from zero difference.
       In the CI run of 1e904d2 no decision of the recovery or SAR bench was wrong at any corner,
       and the recovering 1 mV decisions took 1.29 ns at worst.
     - recovery bench (rows recovery_errors and recovery_time), SAR bench (row sar_errors); a
       scratch copy of the recovery bench with the equaliser held off decided 4 of 4 recovering
       decisions wrong at ss, -40 C on the drawn core (on e186f08)
   * - 24
     - With mismatch off the drawn core's trip point sat 287 uV from the schematic's at tt (preamp
       alone 107, StrongARM 41, SR latch 70 uV). vbp coupled 2.1 fF to the tail bus, the StrongARM's
       input straps differed (2.79 against 2.25 fF), bleed_gate coupled to one side of the outputs
       (1.25 against 0.01 fF) and load_p and load_n saw 5.2 fF to each other (the cells of fc88812
       extracted one at a time).
     - margin
     - The differential nets are routed as pairs with equal neighbours, bleed_gate runs up the
       axis, a vss shield separates the load lines, the StrongARM's straps are balanced and the SR
       latch's pd inverter wiring is mirrored. vbp against the tail stays at 2.09 fF, most of it
       inside the six tail units, where it is common to both sides. q and q_b of the SR latch still
       differ by 0.8 fF and the output driver's gate, worth 2 uV. Each block alone now adds 2 to
       6 uV, and the whole drawn core 53 uV (on fb04ed8), against a random sigma of 2.8 mV.
     - ``make offset-systematic`` (systematic offset record, before on fc88812 and after on
       fb04ed8); the
       core's DRC, LVS and extraction in signoff/core.toml
   * - 25
     - An input at the trip point leaves the StrongARM undecided for longer than usual, so the
       equaliser does not close in that cycle and the next input starts from what the preamp holds.
     - none
     - None needed. While ready is high the equaliser only closes on a decision, and the
       precharge clears the StrongARM regardless. In every recovery run on e186f08, schematic and drawn, the StrongARM
       resolved 0 V and 50 uV within 0.7 to 1 ns, and the 1 mV decision after each was right.
     - recovery bench (0 V and 50 uV after 100 mV, each followed by 1 mV of both signs)
   * - 26
     - With ready low the equaliser stayed open, so a wake's first decision followed the input held
       before ready (20 mV, then 1 mV of the other sign: wrong at ss_cold).
     - breaks function
     - ready low closes it.
     - wake_overdrive_errors (top cell)
   * - 27
     - The equaliser's channel charge and its mismatch leave a residue at load_p and load_n when it
       opens, and the step couples back to the inputs through the pair's Cgd into 2 kOhm.
     - margin
     - A switch no wider than the residue needs and no dummy half: its charge is under 1 fC and
       lands alike on both nodes. Drawn, the kick at the inputs was 20 to 32 uV of difference in the
       equaliser study on 0e7302e, and
       the residue at the next edge was 0.3 uV at worst in the CI run of 1e904d2.
     - eq_residue_mv of the recovery bench (the difference left at the next rising edge after an
       equalised cycle with 0 V in); offset_sigma and the systematic offset record, both with the
       equaliser
   * - 28
     - The first equaliser opened with the StrongARM's precharge, at the falling edge. The ADC moves
       its DAC only after its flop has taken out at that edge, and an old input that outlasted the
       opening by about 1 ns saturated the preamp again: 500 mV, then 1 mV of the other sign with
       its step 2 ns after the falling edge, gave four wrong decisions at ss, -40 C (window bench
       on the schematic core of 1362f68).
     - breaks function inside a SAR
     - A release delay in the StrongARM's drive (a 0.42/7.8 nfet into a 50 fF MOS capacitor)
       keeps the equaliser closed 10.3 to 13.45 ns past the falling edge on the drawn cell (input
       timing window record on c3f44d2, and a scratch run of its bench at fs, 1.7 V, 85 C), so the
       input may move during that time.
     - window bench (``make input-window``, input timing window record); the window in the
       datasheet

The rest of the macro drawn
---------------------------

The bias generator, the hold block and the clock gate were drawn last. Findings 29 to 33 came from
comparing each drawn block with its schematic in its own bench (the drawn leaves' sign-off), from
reading the extracted netlists, and from the hold-time target.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The drawn clock path is about 40% slower than its schematic: 0.72 against 0.52 ns from clk to
       clk_latch at ss, -40 C, because the extracted kit cells carry their own inner wiring and the
       schematic cells carry none. The macro's decision time at ss, -40 C rose from 1.41 to 1.50 ns
       (decision bench, on the schematic and on the drawn clock gate, commit 4fc1f53).
     - margin
     - None needed. The clock path stays 10% inside its 0.8 ns share, and the decision time at
       1.50 ns against 5 ns. The and2_4 and clkbuf_4 stay as sized.
     - clock_path_delay in the drawn leaves' sign-off; decision_time
   * - 30
     - The drawn hold block couples vbp_held to vbp_gen by 0.32 fF across the open switch. When the
       generator's power-down lifts vbp_gen by about 1.1 V, the held node steps by 0.25 to 0.32 mV,
       against 0.02 to 0.04 mV on the schematic (hold block's bench at four corners, commit 012fbeb).
     - margin
     - None needed: the step is a tenth of the 5 mV that the hold_step row allows. vbp_held leaves
       the top plate on metal4, away from hold and hold_n (0.09 and 0.16 fF).
     - hold_cell_step in the drawn leaves' sign-off; hold_step
   * - 31
     - Magic counts the metal4-over-metal3 overlap of the MIM capacitor's plates as wiring, on top of
       the kit's MIM device: a lone 22.2 um cap_mim_m3_1 extracted with 43.9 fF between its plates
       beside the device (a scratch extraction of the kit's generated cell). The top plate is
       connected to the metal4 above it, so no field crosses there, and the held node is about 4%
       heavier in every extracted run than in silicon.
     - margin
     - The figures on the held node (step, droop, hold time) read about 4% low. The hold time stated
       in the datasheet rests on the droop budget, not on the extracted droop alone, and the rows
       keep margins far wider than 4%.
     - hold_cell_droop and hold_droop (more than 20 and 7 times inside their limits); the hold-time
       record
   * - 32
     - The generator's 1:4 pair was written with nf, and ngspice bins a device by its whole width, so
       the schematic took the 7 to 100 um model bin while each drawn 5 um finger takes the 3 to
       5 um bin. The schematic ran 0.5 to 0.9% away from the drawn cell at ss, ff and fs.
     - margin
     - The fingers are written out as ten 5/1 devices, and the schematic and the extracted branch
       currents agree to the printed digit at all four corners (generator bench, commit e2d3556).
     - bias_unit_current_drawn in the drawn leaves' sign-off
   * - 33
     - The datasheet's hold time (30 us) is the 2 mV droop budget over the droop rate of the
       hold_droop row, not a run, and says nothing of how long the warm wake itself works. Review
       runs on fc88812 (schematic hold) found it right after 5 ms at ff, 85 C and after 50 ms at tt.
     - none
     - The hold time stays 30 us, the sleep within the droop budget that the rows characterise. The
       hold-time target runs warm wakes after sleeps of 1 to 500 ms on the whole macro with every
       leaf extracted and states where the first decision turns wrong: right after 17.4 ms at ff,
       85 C (236 mV of droop) and wrong after 20 ms, right after 240 ms at tt and wrong after
       289 ms (run finished on 3e104be).
     - ``make hold-time`` (hold time record and its droop plot in the datasheet); hold_droop

The top cell
------------

Findings 34 to 36 came from the first extraction of the whole top cell, read net by net against the
core's estimates (wire loads record, ``make wire-loads`` on 015d1d2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The core carried estimates on eight nets only. The drawn wires between the blocks put 21 fF
       on amp_pd, 14 fF on pd and 8.5 fF on clk where there was no estimate, and 9.4 fF on
       clk_latch and 10.5 fF on ready against estimates of 8 and 6 fF. No estimate was low by more
       than half.
     - margin
     - The core now carries the extracted wiring of every net between blocks, rounded up to whole
       femtofarads, and each block bench carries the same loads. The clock path at ss, -40 C went
       from 0.719 to 0.723 ns (clock gate bench, scratch run on 015d1d2).
     - every row of the macro and the drawn leaves, which run on these loads; the wire loads record
   * - 35
     - The held node's estimate (15 fF) was six times its drawn wire between the blocks (2.6 fF). A
       larger capacitance there flatters the held node's step and droop, by about 1% here.
     - margin
     - The estimate is 3 fF, as drawn, rounded up.
     - hold_step and hold_droop; hold_cell_step and hold_cell_droop
   * - 36
     - The first route of eq in the top cell passed nearer amp_n than amp_p (0.62 against 0.17 fF),
       so every release of the equaliser would kick the two preamp outputs unequally, a systematic
       offset that no bench of the core sees, because the core's benches run the leaves with
       estimated wires between them.
     - margin
     - eq runs up the StrongARM's axis on metal4 and enters with stubs of equal length: 0.273 and
       0.280 fF in the top cell's extraction.
     - no bench measures the offset: the couplings are read from the top cell's extraction. The
       whole-macro rows run on that extraction, macro_wake_errors and macro_wakeup with 2 mV, and
       wake_overdrive_errors with first decisions of 1 and 2 mV.

Departures from the plan
------------------------

The circuits follow the plan except where a measurement moved them. Figures of the present design
are from the sign-off run named in the README; those of earlier versions are from `signoff sim`
runs of the same bench while designing.

* The preamplifier's tail is six bias units (30 uA), not eight. One unit feeds bleed sinks that take
  10 uA from each load, because the cross-coupled pair alone gave a gain of 2.8 at ff, 85 C and 0.2 V
  of common mode (preamp bench), and two half units feed source followers between the loads and the
  StrongARM (finding 17). The loads are nfet_01v8_lvt rather than nfet_01v8. The block still draws
  about 40 uA at tt.
* N_REC is 4 and N_COLD is 12. The warm restart of the generator takes one cycle at every corner
  (restart bench, 36 ns at ss_cold) and its cold start with the hold capacitor attached settles in
  0.22 us at worst (startup bench), so both counts keep a wide margin while a cold start stays near
  0.7 us.
* The sequencer counts rising edges from the first falling edge after release, not from the release,
  because a release while clk is high gives a rising edge of clk_seq that races the counter's reset.
  The hold switch so closes N_REC cycles after ready in a warm wake, and held_ok is set one and a half
  cycles after the switch closes (half a cycle after ready in a cold wake).
* The reconnection flop is not gated by not pd at its input. It is reset by pd, which does the same.
* The bias block reaches the vbp_gen pull-up through three inverters rather than two, because a PMOS
  pull-up needs an active-low gate.
* The equaliser opens about 10 ns after the StrongARM's precharge rather than at it (finding 28),
  and it is also held closed while ready is low (finding 26). Its drive, the NAND, the ready gate
  and the release delay, sits in the StrongARM's cell, where its inputs are.
* The SAR bench runs three conversions rather than two: 1 mV from the 255/256 and 767/768
  transitions, where 249 mV is followed by 1 mV of the other sign, and 1.2 mV below the 511/512
  transition.
* The generator's resistor is res_high_po_0p69 of 21.07 um rather than res_high_po of 1 by 31 um,
  because the kit's generator draws this resistor only at its fixed widths. The length keeps the
  branch current at 5.05 uA at tt. The resistor is one straight strip with a dummy strip on each
  side.
