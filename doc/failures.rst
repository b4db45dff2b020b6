Design failures
===============

Each failure met while building the macro, with its cause and the fix. Figures come from
`signoff sim` runs of the named bench at the named corner while designing, or from block benches
in a scratch folder that were not kept.

Bias generator
--------------

Start-up stalled with the hold capacitor attached
   The first start-up was a source follower from vbp_gen into the NMOS gate. With the 1 pF hold
   capacitor on vbp_gen its push faded as vbp_gen fell, and the generator stuck near 1.06 V with a
   few nA of current (tt, -40 C). The start-up now senses the current of the 1x device and holds its
   injector on until the mirror really conducts, pulling vbp_gen down through a series device that is
   off while bias_pd is high.

Start-up gate on the wrong node passed the start-up row
   With the injector's gate tied to vdd, so that it never lets go, start_us still came out at
   0.83 to 0.90 us, inside the limit, with hundreds of uA in the tail. The startup bench now also
   prints the loop gain at the operating point, which the stuck injector drives negative, and the
   bias_loop_gain row holds it between 0 and 1.

Kit model bins that fail at ss
   A pfet_01v8 of 0.42/20 and a pfet_01v8_hvt of 0.42/0.5 fail BSIM4's parameter check at ss in
   plain ngspice (negative Dsub and Pclm). The pull-up is two 0.42/10 devices in series and the
   clamp is at L = 0.15.

Preamplifier
------------

Gain below 4 at ff, 85 C and 0.2 V
   Diode loads and a cross-coupled pair alone gave a gain of 2.8 there, because the input pair's
   output conductance reaches 23 uS at only 0.2 V across it. Bleed sinks of 10 uA a side now take
   over half of each side's current past the loads, which lowers their Vgs and gm, and the gain is
   5.2 at that corner.

Slow settling from amp_pd
   The first bleed mirror had 40 um2 of gate on 5 uA and took 26 to 33 ns to settle after amp_pd
   fell, beyond the 25 ns that a release just before a falling edge allows. A 10 um2 mirror settles
   in 9 to 14 ns.

Current over budget
   Eight tail units and one bleed unit drew 45 uA. Seven tail units and the bleed unit draw 40 uA
   at tt, and the gain at ff, 85 C rose to 5.2.

Pair in triode at fs, 85 C and 0.2 V
   At the kit's fs process the pfet_01v8_lvt threshold moves 0.155 V towards zero while the NMOS
   slow down, so at 85 C, 1.7 V and 0.2 V of input common mode the pair's sources sat at 0.76 V and
   its drains, the diode loads' Vgs, at 0.63 V. The gain fell to 1.80. Lowering the loads' Vgs alone
   would starve the StrongARM at ss, -40 C, whose input common mode it also was, and a longer pair
   raised its saturation voltage as much as its sources. The loads are now low-threshold devices on
   inner nodes, and source followers drive the StrongARM (corner crossings document, attempt 3).

Wrong 1 mV decisions after a large input of the other sign
   In a SAR a residue of about 1 mV often follows one of 100 mV or more and the other sign. Fed
   that way, with the input moving at the falling edge through 2 kOhm, the drawn core decided 4 to 8
   of 8 such decisions wrong at tt and at ss, -40 C, at both common modes, and 2 to 4 of 85 in
   complete conversions, while no schematic run failed. The high-gain load saturates at about 0.6 V
   across load_p and load_n, and must recover within the 25 ns low phase. At ss, -40 C and 0.2 V
   the schematic crossed zero 23 ns after the step, 2 ns before the edge, and the drawn preamp's
   extra 25 fF a node made it 35 ns. No bench had fed a large input before a small one. An
   equaliser across load_p and load_n, closed by the StrongARM's decision, now starts every input
   from zero difference, and the recovery and SAR benches hold it at every corner. With the
   equaliser held off in a scratch copy of the recovery bench on the drawn core, 4 of 4 recovering
   decisions were wrong at ss, -40 C and 3 to 4 at tt, with -32 to -44 mV at the load nodes at the
   edge.

Equaliser opened before the DAC had moved
   The first equaliser opened with the StrongARM's precharge, at the falling edge. The ADC moves its
   DAC only after its flop has taken out at that edge, and an old input that outlasts the opening
   by about 1 ns drives the preamp back into saturation. At ss, -40 C and 0.2 V, with 500 mV and
   then 1 mV of the other sign, the margin at the load nodes was 10.3 mV with the step at the
   falling edge, 7.6 mV with it 1 ns later, and -5 mV with four wrong decisions at 2 ns (window
   bench, schematic). A release delay in the StrongARM's drive (a long nfet into a MOS capacitor)
   now keeps the equaliser closed about 10 ns past the precharge, so the input may move during that
   time.

First decision after a wake followed the input held before ready
   The equaliser closed only on a decision, so before the first decision of a wake it was open: in
   sleep, through the 49 ns from a warm release to ready, and through a cold wake. The preamp then
   saturated on whatever the ADC left at its input while it waited, and had only the 25 ns from
   the falling edge that raises ready to recover. With 20 or 100 mV of the other sign held until
   that edge and then 1 or 2 mV, 18 of the 60 first decisions of the extracted top cell were wrong:
   4 of 5 in every run at ss, -40 C, and 2 of 5 at tt with 100 mV at 0.6 V (``signoff sim`` of the
   wake_overdrive row on e1f5ed5 with the bench as local changes), while the decisions that
   followed were right. No bench had held a large input before ready: the wakeup bench steps its
   input at entry, and the recovery and SAR benches keep the sequencer in its run state. ready now
   also holds the release node of the StrongARM's drive high, so the equaliser is closed whenever
   ready is low and opens about 10 ns after the falling edge that raises ready, as after any
   decision. The same row then decided all 60 right (on 3cd50a1 with the repair as local changes).

Release delay's reading inverter off in sleep
   With release held high through sleep, the release delay's reading inverter sits with its output
   low, and its standard-threshold 0.84/0.15 pfet leaked 32 nA at ff, 1.9 V, 85 C against 0.3 nA
   before (scratch runs of the StrongARM schematic alone from ideal sources). The pfet is hvt
   again and its nfet back at minimum width, which keeps the trip point up at ss, -40 C. From an
   ideal clock edge the equaliser now opens 9.2 ns (ff, 85 C) to 11.4 ns (ss, -40 C) later on the
   schematic, against 8.9 to 9.8 ns before, so the stretch at ss, -40 C is back at 1.24 (Release
   delay stretched at ss, -40 C below).

Latches
-------

SR latch delay over its budget at ss
   With minimum-size hvt PMOS the SR latch took 0.93 ns at ss, -40 C, 1.7 V. Upsizing brought it to
   0.79 ns, still above its 0.7 ns share but inside the 5 ns decision time with 1.8 ns to spare.

SR latch metastable from the operating point
   The DC operating point leaves the NAND latch near 0.85 V on both sides, which draws 172 uA at
   ff, 85 C, and an initial condition on out alone does not set it (out moved 0.02 ns into the run).
   Every bench now sets the latch's two nodes with an initial condition.

Release delay stretched at ss, -40 C
   As first sized, the release delay was 1.27 times longer at ss, -40 C than at ff, 85 C (9.4
   against 12.0 ns, schematic, on 6061df1), which took time from the preamp where it is slowest.
   The inverter that reads the slow node had an hvt pfet, which hardly turns on at ss, -40 C and
   1.7 V, so it tripped late. With standard-threshold pfets in the two inverters that are on in
   sleep and the reading inverter's nfet doubled, the ratio is 1.15 (9.2 against 10.5 ns, on
   5cb205a).

Sequencer and clock gate
------------------------

Binary counter over the cell budget
   A saturating binary counter for N_COLD synthesised to about 24 gates. The counter is now a
   shift register whose feedback locks it at all ones, seeded at elaboration so that it locks after
   exactly N_COLD rising edges, and each compare looks only at the bits that tell its state apart.

Counter thrown off its sequence by a release with clk high
   When pd falls while clk is high, clk_seq rises just as the flops leave reset, so every counter bit
   races its reset and the register can land off its sequence. A falling-edge flop (counting), reset
   by pd, now holds the counter until half a cycle after release.

Outputs low at the start of the co-simulation
   d_cosim drives every output at 0 until the model first runs, which left bias_pd and amp_pd low at
   the operating point and for 0.4 ns. The co-simulation wrapper carries hold_q, bias_pd and amp_pd
   inverted, and inverting output bridges turn them back.

Clock path slow at ss
   With an and2_2 for clk_seq the path from clk to the latch clock took 0.72 ns at ss, 1.7 V, close to
   its 0.8 ns share. An and2_4 gives 0.60 ns for 0.3 uA more clock current.

Layout
------

Kit generators with two or more fingers at L = 0.15
   The nf=2 and nf=4 cells put their gate contacts at alternate ends, whatever topc and botc say,
   and their small metal1 pads block the drain strip and fail met1.6 on their own. The StrongARM's
   tail, the SR latch's wide inverters and its output driver are drawn as nf=1 cells on a shared
   diffusion, and the schematics list them so. The preamp's power-down switch keeps nf=4 with a
   metal1 loop that joins and covers its pads.

Devices placed off their grid
   A generated pfet's bounding box includes its n-well, and a cell with one gate contact is not
   centred on its gate, so placing cells by their boxes put the StrongARM's PMOS 0.18 um off. Cells
   are now placed from the centre of their gate, measured once after generation.

Guard rings left open
   The StrongARM's first rings set the generator's keys for the ring vias under the wrong names, so
   the rings were not strapped to metal and LVS found 19 nets against 10. The kit rings' metal
   strips also met at the corners and failed mcon.2 and met1.1. Each cell now draws its own tap
   rings, with contacts kept 0.3 um from the corners.

Unbalanced StrongARM inner nodes
   With the xn drains at the ends of the input row, beside the dummies, xn had 1.68 fF to vss and xp
   0.78 fF, a systematic offset. The row is now dummy A B B A dummy with each drain facing a drain
   of the other net, and the extracted inner nodes carry 4.71 and 4.74 fF.

Rule faults met on the way
   A via1 at the corner of the preamp pair's n-well ring left a 0.105 um metal1 notch (met1.2), a via1
   on a generator's 0.23 um metal1 strip failed its enclosure (via.5a), and a StrongARM gate contact
   sat 0.205 um from the p-tap (licon.9 with psdm.5a needs 0.235 um). Each was moved or given a
   landing pad. In the preamp's redraw a load gate line brought its via pads 0.085 um from the
   pair's p-ring (met1.2), and the metal3 pads of bleed_gate's via stack were below the minimum
   area (met3.6); the line moved by 0.1 um and the pads grew to 0.5 by 0.5 um. The StrongARM's
   release delay met five more: the long gate's contact pad 5 nm from its poly end (poly.2), the
   generated pfet's n-well 0.31 um below its diffusion (diff/tap.9), gate contacts too near the pfet
   diffusion (licon.9 with psdm.5a), the n-tap implant merging with the capacitor's (nsdm.2) and
   the tap contacts' local-interconnect enclosure (li.5). The pfet row was raised, the poly bridge
   widened and the tap shortened. The ready gate's lower release track first put its via's metal1
   0.13 um above the new nfet's drain contact (met1.2 in both decks); the via now has its metal1
   extension across the track, not along it.

Equaliser NAND against the StrongARM's balance
   The NAND that drives the equaliser hangs on outp and outn. As first drawn (b12f170) it moved the
   StrongARM's systematic offset from +41 to +52 uV, with mismatch off and the StrongARM alone
   extracted. Risers of equal length from each output, the tail strap moved below the vss line, and
   a metal2 plate that makes up inn's shorter strap brought it to +3.9 uV (daef042). The plate's
   length is tuned: the offset moves about 0.75 mV for each fF of difference between the input
   straps.
   The release delay's first vdd feed, at x = 2.0, put 56 aF more on outn than on outp and moved
   the offset to +5.9 uV (a scratch run before 5cb205a). The feed now rises at x = 3.4 with a mirror
   image at x = -3.4, and the StrongARM alone is back at +3.9 uV.

Magic scripts that stopped or wrote empty cells
   A Tcl error stops Magic's script without writing any view and without a failing exit code, so the
   make rule checks that both views were written anew. `writeall force` also tries to write Magic's
   unnamed default cell. The scripts delete it first. Two labels under one box made `port make`
   fail, so every label box is small and apart from the others.

Generated cells of the same size share a name
   The generators name a cell by a hash of its parameters, so the three scripts would write
   different cells of the same name into build/layout. Every script renames its generated cells
   with its own name as a prefix before saving.

The bias resistor at a width the generator does not draw
   The schematic's res_high_po was 1 um wide and 31 um long. The kit's Magic generator draws this
   resistor only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). The resistor is now
   res_high_po_0p69 of 21.07 um, one straight strip with a dummy strip on each side, and its
   length was found by a sweep at tt so that the branch current stayed at 5.05 uA.

Finger count changed the model bin
   The generator's 1:4 pair was written as w=10 nf=2 and w=40 nf=8. ngspice bins an nf device by its
   whole width, so those took the 7 to 100 um bin while each drawn 5 um finger takes the 3 to 5 um
   bin, and the schematic ran 0.5 to 0.9% away from the extracted cell at ss, ff and fs (3.72
   against 3.70 uA at ss_cold). The fingers are now written out as ten 5/1 devices, and schematic
   and extracted currents agree to the last printed digit. The preamp's power-down switch still
   has nf=4 in its schematic, which only the schematic runs see.

Via3 and MIM spacing in the hold block
   Magic stopped with "no room for contacts" on a via3 drawn 0.2 um square, because its via3 is
   0.32 um with its enclosure. The held node's metal3 pad then broke capm.11 and met3.6: it sat
   closer than 1.34 um to the capacitor and was too small. The via stack moved down over the vdd
   rail and the pad grew to 0.5 um square. An n-tap 0.1 um inside the n-well broke diff/tap.10
   (0.18 um), so the taps sit 0.2 um in from the cell edge.

Kit cells saved back into the kit
   The clock gate places kit cells from the kit's mag folder, which is writable here. A
   ``writeall`` would save the kit's own views again, so the script saves its top cell alone.

Sequencer routed on three layers with no layer for its clock
   To keep metal4 and metal5 free for the top cell's ring, the flow was told to route the sequencer
   on metal1 to metal3 only. ORFS then stopped with ODB-0137 (minimum routing layer above the
   maximum), because the clock's minimum layer defaults to metal4. Its minimum clock layer is set to
   metal2 now.

Core wire estimates in the top cell's LVS schematic
   LVS of the first top cell stopped on "the schematic holds ideal elements": the Cw_* estimates of
   spice/core.spice. The top cell draws those wires, so make types out a copy of the core without
   them for the top cell's LVS, and the benches keep the estimates.

Sequencer cells that failed DRC inside the top cell
   Reading the flow's GDS as editable cells gave one KLayout nsdm.1 marker where a flop, a tap and
   an inverter abut, and Magic 14 licon.8a markers inside the flow's own copy of clkdlybuf4s15_1,
   which differs from the kit's. Flattening the block gave 581 licon.11 markers. The block is now
   read read-only over the kit cells' own views (``gds noduplicates``) and kept as a cell, which
   is clean in both decks.

Notches and slivers at the top cell's pins
   A strap that covered only part of the sequencer's amp_pd pin left a metal2 notch (m2.2 and
   met2.2, four markers), and the clk pin was drawn with a 0.045 um sliver of metal3 that broke
   met3.6 at the bottom pads. Straps now cover whole pins, the pads are taller with the label below
   the via, and the via stack of eq has a 0.5 um pad.

Equaliser strap coupled to one side
   The first route of eq passed nearer amp_n than amp_p, 0.62 fF against 0.17 fF in the extracted
   top cell, which is a systematic offset term at every release of the equaliser. eq now runs up the
   StrongARM's axis on metal4 and enters with stubs of equal length, 0.273 and 0.280 fF.

Wire estimates left on the nets that had none
   The top cell's extraction showed 21 fF of wire on amp_pd and 14 fF on pd between blocks, where
   the core had no estimate, and clk_latch, ready, eq, arm_p and arm_n above theirs by less than
   half. The core now carries the extracted figure of every net between blocks, rounded up to
   whole femtofarads, and the block benches the same loads. The held node's estimate fell from
   15 fF to 3 fF, since a larger one flatters its step and droop.

Benches and tools
-----------------

Droop too small to print in mV
   The drawn hold block's droop over 5 us is under 0.01 mV at tt, and signoff took 0.0066 as a
   figure not printed in mV, so the row went unmeasured. The bench now lists droop_mv under
   ``as_printed``.

A .tran of parameters inside .control
   ``tran 1n {tstop}`` inside .control is not evaluated, and ngspice stopped with "TSTOP is
   invalid". The bias bench gives literal times. The hold-time bench, whose stop time follows its
   sleep, puts its .tran outside .control, where parameters are evaluated.

Model bench lost the kit cells of its fixture
   The model bench is a command that builds its decks from the netlist of the cells it lists. The
   bench's clock driver and logic drivers use clkbuf_4 and buf_2, which until then reached the
   netlist through the clock gate's schematic. With the clock gate extracted flat, the first CI run
   with every leaf drawn (on b367e6e) stopped the model's noise run with "unknown subckt
   sky130_fd_sc_hd__buf_2", so model_agreement and model_tdec_1mv had no value and the tail-length
   fault could not be judged. The bench now lists both kit cells itself.

Sleep length used only inside a .param
   The hold-time bench first set its sleep inside other .param expressions, and signoff refused it
   because the deck never used {sleep} itself. The bench now copies {sleep} into a parameter of its
   own.

d_cosim delay of 250 ps stopped the transient
   With the model's output delay at 250 ps a scratch run of the sequencer and clock gate stopped with
   'Timestep too small' at 125 ns; 100, 200, 300 and 500 ps ran cleanly. No cause was found, and the
   delay is 300 ps, which stands for the flops' clock-to-output time.

Power-down on the reconnection edge placed a cycle early
   The function bench first placed pd N_REC rising edges after the release, but the sequencer counts
   from the first falling edge after release, so the switch closes N_REC cycles after ready. pd then
   came a cycle before the reconnection and the race was not tested. The edge is now taken from ready,
   and the sign-off run at tt made before fd3947e shows pd rising 0.5 ns before the switch would
   have closed.

Parameter check left in the netlist
   An `initial assert` on N_REC and N_COLD left a `$check` cell in the Yosys netlist, which the SPICE
   writer cannot type out. The check is an elaboration-time `$error` in a named generate block.

CI over its 30 minutes with the drawn cells
   With the extracted cells and the source followers the function bench took about 25 minutes a run
   and the whole CI 50 minutes (3002 s on 8 cores, clean-clone run of 1f465f9). Its transient took
   156,000 points for 28.6 us, because ngspice caps the internal step at the print step (0.5 ns)
   unless a maximum is given. The long benches now give a 5 ns maximum, which cut a function run at
   tt from 1132 s to 898 s with the same 244 decisions and no error, and the two sign-off
   configurations run side by side. The clean-clone CI run of e9a8700 still took 2122 s. The CI run
   of 33cc892 took 1406 s, after the solver, window, bisection and burst changes listed in the
   CI wall time record.

Block benches of the drawn core on schematic leaves
   The drawn core's preamp and StrongARM benches took their bias from the schematic generator and
   hold switch, and signoff judges a row of a drawn cell only on a run whose cells are all drawn,
   so the three rows failed with "bias, hold has no layout yet". Those benches now bias the preamp
   from one tail unit and a poly resistor (about 5 uA), and the SR latch bench drives the StrongARM
   from the drawn preamp instead of a replica of the old loads.

Co-simulation benches at trtol 7 flipped a decision
   ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device, so the
   function, wakeup and coldstart benches ran with a truncation-error tolerance seven times tighter
   than the other benches. `set xtrtol=7` cut a function run's points from 52,000 to 31,600, but in
   the clean-clone CI run of c90c9c2 the function bench at ss_cold gave one wrong decision at each
   common mode: at 20.65 us, 200 ns after the release that a rising-edge flop timed, the StrongARM
   decided negative with +19.8 mV across the preamp's outputs. A rerun of that deck to 20.8 us with
   trtol 1 decided it right in 1.44 ns, like the decisions beside it, so the wrong bit came from the
   looser step control, not from the circuit. The edges of the wake-up bench also moved by up to
   138 ps against a trtol-1 run. The three benches keep trtol 1; the CI time came from KLU, shorter
   current windows, and earlier measurement in the decision, model and offset benches instead.

Whole-macro bench at trtol 7 decided 1 mV at random
   The bench that wakes the extracted top cell with a large input held before ready was first
   written like the macro_wake bench, with the sequencer as kit cells and so no XSPICE device,
   which leaves ngspice's trtol at 7. Through a decision its time step then grew to about 150 ps,
   and at ss, -40 C and 0.2 V the macro decided a steady +1 mV input 0 in nine of thirteen cycles
   and -1 mV 1 in seven of nine, with the preamp's outputs 8.2 mV apart the right way before every
   edge (a scratch copy of the deck cut to 3 us). The same deck at trtol 1 decided all of them
   right. The bench sets trtol 1, and it stops the clock through each sleep, which saves about as
   much as trtol 1 costs.

ORFS flow broken by a parallel build
   With the build's three parts made side by side (`make -j3 build`), the flow's own make took the
   jobserver of the make above it and stopped with no rule for its floorplan's .sdc. flow/run.sh
   clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, which then wrote the same routed
   netlist as a serial build.

Gate-level runs capped at 20 ps steps
   `tran 20p` also caps ngspice's internal step at 20 ps, and a 12.5 us run of the sequencer's kit-cell
   netlist took about 15 minutes. The benches give a 0.5 to 1 ns print step, and the long ones a
   5 ns maximum step, so that the truncation error control sets the step between edges.

vlnggen names its library after a .v file
   Given only .sv sources it writes a file called `.so`. The make rule builds in a folder of its own
   and renames the library.

Supply currents from the default integration
   With trapezoidal integration the power-down current of the logic supply came out at -0.7 nA at tt
   and ss, from charge errors at the clock edges. The current bench uses Gear integration, which gives
   3.6 nA there.

Two co-simulated sequencers in one run crash ngspice
   A deck with two macros, each holding a d_cosim instance of the same Verilator library, ended in
   a segmentation fault. The shim that vlnggen builds keeps its state in static variables, so one
   library serves one instance. The coldstart bench runs its two starting points (held node at vdd
   and at vss) as two transients of one macro, with alterparam and reset between them.

Negative power-down current at ss_cold
   The power-down current was the average of the sampled supply currents over 20 clock periods, and
   the clock edges left an error of up to 2 nA in it: the logic supply read -1.62 nA at ss_cold and
   the total -0.96 nA. The current bench now integrates each supply's current on a capacitor, which
   ngspice integrates with the same Gear formula as the devices' charges, so the charge of the edges
   cancels over whole periods. A known 2 nA load with 20 fF on the clock reads 2.0008 nA at ss_cold
   in the same run, and the power-down current there is 1.10 nA, every block positive (`signoff sim
   signoff/comparator.toml current --corner ss_cold` on commit 2b54418).

Hold bench without the preamp
   The hold bench loaded the held node with tail devices whose drains sat at 1.2 V, so it never saw
   the preamp's power-down switch let the tail drains rise to vdd. In the macro the held node rises
   13 to 17 mV at entry and falls back at release. The bench now loads the held node with the preamp
   and the StrongARM in precharge, with amp_pd switching, and judges the held bias after the wake.

Device probes in benches of drawn cells
   The preamp bench read the pair's and the tail's saturation voltages from device probes, and the
   offset bench the pair's threshold difference. The extracted cells renumber their devices, so
   the probes would void every run; the benches read node voltages instead.

SR latch bench starved at a fixed common mode
   The first SR latch bench drove the StrongARM at 0.55 V of common mode, below the preamp's output
   common mode at every corner (0.60 to 0.67 V). At ss_cold the StrongARM's falling output stalled
   near 0.62 V, above the latch's switching point, and the delay read 3.21 ns on the schematic. The
   bench now takes its common mode from a replica of one preamp load.

Control-language traps in ngspice
   Vectors made in one plot are gone after the next analysis, `{vdd}` is not expanded inside
   `.control`, and a failed measure voids the run. The benches carry values across in shell
   variables, read the supply from a node, and list the measures that a search expects to fail.
   `deriv(ln(x))` written inline returns zeros, so the StrongARM bench puts the logarithm in a
   vector of its own first.

Recovery bench traps
   Three readings of the first recovery bench were wrong. out sits at -0.24 uV when low, so a test
   of a failed measure against zero stopped good runs; the sentinel test is now below -0.5 V. A
   measure on v(a,b) found no such vector and left its earlier value, which was printed as a time;
   the difference is now a vector of its own, and each measure starts from -1 and is tested. With
   0 V in, both StrongARM outputs cross half the supply together before one wins, so the first
   crossing named the wrong winner; the winner is now read from the levels before the falling edge,
   and its time from the last crossing of the difference.

Fault patch left behind by a port change
   The StrongARM's new eq port changed the .subckt line that the tail-length fault's patch quotes as
   context, so the patch no longer applied. It was rewritten against the new files, with its first
   lines still saying that it is a deliberate test bug.

Mismatch samples in a scratch configuration
   A scratch copy of the macro's configuration carries the offset rows, whose samples = 30 makes
   `signoff sim` run mismatch samples for every bench unless it is given --samples 0. The first
   fs_hot runs of the equaliser study were such samples and were run again.

Warm-wake picture of a sleep
   The datasheet's warm-wake picture was drawn around a fixed release time. When the wakeup bench's
   sleeps were shortened, its releases moved, and the next redraw showed 400 ns of sleep with pd
   high throughout. The picture now finds the release from pd's falling edge near the time asked
   for and stops if there is not exactly one.

Model, logic and flow
---------------------

Input steps merged in the model bench
   The model bench writes its input as a PWL of many points, first printed with four significant
   digits. From 2.5 us on, the start and end of each 200 ps ramp rounded to the same time and the
   steps merged. A unit test of the stimulus caught it, and the times are now printed with seven
   digits.

Icarus 13 and a case on a string
   The model's parameter reader first used a case statement on the key, which fails at run time in
   Icarus 13 ("%cmp/u operand width mismatch"). It is an if-else chain now.

Verilator missed a change of out
   In the model's decision testbench, ``always @(out)`` did not fire when the model's resolve task
   changed out under Verilator 5.046. ``@(posedge out or negedge out)`` does.

Routed netlist with its ports in the wrong order
   The flow's final Verilog lists the sequencer's ports alphabetically, and the current bench
   connects the sequencer by position. The first run on the routed netlist drew 222 uA active and
   153 uA in power-down, with the generator never powered down. The SPICE writer now takes the port
   order of the RTL and fails unless it names every port.

Reset held from time zero
   The first Icarus reset test saw unknown outputs in 133 of 253 checks. The RTL's flops react only
   when their reset changes, and with pd high from time zero their combined reset never did, so only
   held_ok was reset. Both logic testbenches now assert reset after time zero.

Hold repair filled the sequencer with delay cells
   With 0.25 ns of hold uncertainty and 0.2 ns of hold margin, the flow put a delay cell after 8 of
   the 9 flops (46 cells, 546 um2). The whole clock tree is two levels in a 60 um block, so the hold
   uncertainty and margin are 0.05 ns now, and the flow adds no delay cells (38 cells, 465 um2).

OpenROAD crash on a fanout count
   ``sta::max_fanout_violation_count`` crashes OpenROAD when no fanout limit is set, so the flow's
   report leaves that count out. Slew and capacitance violations are counted.

Debian's Icarus cannot read the model
   Icarus 12 stops with a syntax error in the model's parameter reader. CI checks for version 13.

Tail-length fault that stopped the bench instead of slowing it
   The planted slip that must fail model_tdec_1mv draws the StrongARM's tail at L 15 in place of
   0.15. Its first drawing, which only made room for the longer gates, gave no figure at all: the
   faulty tail's gate capacitance kicked the tail node far above the supply at each clock edge, and
   the pair-gate wiring couples inp more strongly to the tail than inn (0.63 against 0.44 fF), so
   every 1 mV and 3 mV input decided negative. The patch now also moves the tail strap and the
   outer pair taps and adds a vss line between the clk gates and the pair straps, and the faulty
   core decides every input in 8.5 to 10.5 ns. On the real layout the tail barely swings, and the
   mean of the 30 offset samples of the CI run of e9a8700 was 0.2 mV (sigma 2.8 mV).

A sweep parameter used only inside a .param
   The first race bench set its phase in a .param expression that the PWL sources used, and signoff
   refused the deck because the bench never used {phase} itself. The phase is now written straight
   into the PWL times.
