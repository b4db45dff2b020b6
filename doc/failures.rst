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

Latches
-------

SR latch delay over its budget at ss
   With minimum-size hvt PMOS the SR latch took 0.93 ns at ss, -40 C, 1.7 V. Upsizing brought it to
   0.79 ns, still above its 0.7 ns share but inside the 5 ns decision time with 1.8 ns to spare.

SR latch metastable from the operating point
   The DC operating point leaves the NAND latch near 0.85 V on both sides, which draws 172 uA at
   ff, 85 C, and an initial condition on out alone does not set it (out moved 0.02 ns into the run).
   Every bench now sets the latch's two nodes with an initial condition.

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

Benches and tools
-----------------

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

Gate-level runs capped at 20 ps steps
   `tran 20p` also caps ngspice's internal step at 20 ps, and a 12.5 us run of the sequencer's kit-cell
   netlist took about 15 minutes. The benches give a 0.5 to 1 ns print step and leave the step to the
   truncation error control.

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

Control-language traps in ngspice
   Vectors made in one plot are gone after the next analysis, `{vdd}` is not expanded inside
   `.control`, and a failed measure voids the run. The benches carry values across in shell
   variables, read the supply from a node, and list the measures that a search expects to fail.
