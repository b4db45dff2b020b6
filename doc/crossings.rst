Corner crossings
================

The specification's three corners (tt; ss, 1.7 V, -40 C; ff, 1.9 V, 85 C) do not reach every
combination that its ranges allow. Each block's short bench was run once more, outside CI, at the
crossings below, which `crossings/crossings.toml` defines on top of the macro's sign-off
configuration. The skewed processes matter here because the preamp is a PMOS pair on NMOS loads and
the StrongARM an NMOS pair with PMOS precharge. Note that in this kit's "fs" corner the NMOS are slow
and the PMOS fast (pfet_01v8_lvt's threshold moves 0.155 V towards zero, more than in ff), and "sf" is
the reverse.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_hot_low
     - ss
     - 1.7 V
     - 85 C
     - high
   * - sf_cold, sf_hot
     - sf
     - 1.7 V
     - -40 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.7 V
     - -40 C, 85 C
     - typical
   * - ss_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 85 C
     - high

Every run was made by `crossings/run.sh --schematic`, which calls
`signoff sim crossings/crossings.toml BENCH --corner CROSSING --schematic` for the benches startup,
restart, hold, preamp, noise and decision, one after the other. It ran on 2026-12-24 on the
first-cut schematics of commit 6d4dac9, before the preamp, StrongARM and SR latch were drawn, with
the benches of commit 2b54418. A row's own points replace the crossing's temperature or supply
where the row names them: the startup bench always runs at -40 and 85 C, the noise bench and the
droop at 85 C, and the decision bench at 1.7 V, -40 and 85 C. So the cold and hot forms of a skewed
process give the same figures for those benches, and the table gives the worst of each row's points.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Loop gain
     - Restart (cycles)
     - Droop (mV)
     - Held bias after wake (mV)
     - Preamp gain
     - Hysteresis (mV)
     - Settling (ns)
     - Noise (mV rms)
     - Decision (ns)
   * - ff_hot_low
     - 0.133
     - 0.472
     - 1
     - 0.093
     - 0.56
     - 4.32
     - 0.032
     - 10.6
     - 0.332
     - 1.88
   * - ss_hot_low
     - 0.192
     - 0.464
     - 1
     - 0.011
     - 0.41
     - 7.68
     - 0.041
     - 14.5
     - 0.218
     - 3.18
   * - sf_cold
     - 0.167
     - 0.471
     - 1
     - 0.007
     - 0.77
     - 8.81
     - 0.038
     - 12.3
     - 0.222
     - 2.35
   * - sf_hot
     - 0.167
     - 0.471
     - 1
     - 0.007
     - 0.60
     - 7.82
     - 0.036
     - 12.6
     - 0.222
     - 2.35
   * - fs_cold
     - 0.157
     - 0.464
     - 1
     - 0.102
     - 0.44
     - 6.71
     - 0.036
     - 12.2
     - 0.620
     - 2.55
   * - fs_hot
     - 0.157
     - 0.464
     - 1
     - 0.102
     - 0.42
     - **1.80**
     - 0.036
     - 12.5
     - 0.620
     - 2.55
   * - ss_passives_low
     - 0.140
     - 0.473
     - 1
     - 0.018
     - 0.70
     - 8.73
     - 0.033
     - 11.2
     - 0.227
     - 2.70
   * - ff_passives_high
     - 0.181
     - 0.455
     - 1
     - 0.078
     - 0.44
     - 5.66
     - 0.038
     - 12.6
     - 0.274
     - 2.16

Every row is met at every crossing but one. At fs_hot with 0.2 V of input common mode the preamp's
gain is 1.80 against its row's 4 (7.60 at 0.6 V). There the fast PMOS pair needs only 0.56 V from
gate to source, so its sources sit at 0.76 V, while the slow NMOS diode loads hold its drains at
0.63 V. The pair is left with 0.13 V across it and works in triode. The noise row still holds there
(0.620 mV rms against 0.8, because the latch's share is referred through the low gain) and so does
the decision time, but the offset budget assumes a gain of 4. The preamp was mended by the third
attempt below: its loads moved to low-threshold devices on inner nodes, and source followers now
lift the outputs for the StrongARM. The case stays as a row of the drawn core's sign-off
(preamp_gain_fs in `signoff/core.toml`, at fs, 85 C, 1.7 V and 0.2 V), whose figure on the drawn
preamp is in the README.

Attempts at the fs crossing
---------------------------

The preamp's output common mode is also the StrongARM's input common mode, so lowering it for the
pair's headroom at fs slows the latch at ss, -40 C, where the decision time is set.

The runs below were made with `signoff sim crossings/crossings.toml preamp --corner CROSSING
--schematic` and the other benches named, on a scratch copy of the schematics of commit 668f3ef
with each candidate preamp in place.

First, with an ideal source lowering the loads' common mode by a set amount (a diagnostic, not a
candidate): the gain at fs_hot, cm 0.2 needs about 0.1 V less (3.97 at 0.08 V, 4.57 at 0.10 V), while
the StrongARM's decision time at ss_cold, cm 0.6 rises from 1.92 ns to 2.78 ns at 0.03 V and 8.96 ns
at 0.10 V, because its nfet_01v8_lvt pair is already near its threshold there. So neither wider or
low-threshold loads nor more bleed current can serve both corners while the loads' drains also
drive the StrongARM.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Attempt
     - Change
     - Figures
     - Outcome
   * - 1
     - Input pair at 5/2 instead of 10/1 a finger (the same 40 um2 a side), for a larger overdrive
       that lifts the pair's sources at cm 0.2.
     - Gain 2.25 at fs_hot cm 0.2, 3.88 at ff_hot cm 0.2; tail 0.20 V from its rail at ss_cold.
       The sources rose 0.144 V but the saturation voltage rose almost as much.
     - fails
   * - 2
     - Loads and cross-coupled pair as nfet_01v8_lvt on inner nets load_p and load_n, and pfet_01v8_lvt
       source followers (4/1, each in its own n-well tied to its source, fed by half bias units through
       hvt power-down switches) from those nets to the StrongARM.
     - Gain 4.39 at fs_hot cm 0.2, 6.11 to 8.05 at the specification's corners; StrongARM 0.29 ns at
       ss_cold; preamp 46.1 uA at tt.
     - gain met, preamp current over its 40 uA budget
   * - 3
     - Attempt 2 with one tail unit fewer (six units, the bleed unit and two half units make 40 uA).
     - Gain 5.62 at fs_hot cm 0.2, 7.12 at ff_hot cm 0.2 and 6.85 or more at every crossing; settling
       17.4 ns at worst (ss_cold); StrongARM 0.28 ns and the macro's decision bench 1.05 ns at ss_cold,
       cm 0.6, -40 C; noise 0.25 mV at worst; preamp 41.1 uA at tt; held bias after a warm wake
       0.56 mV and wake-up 75.2 ns as before.
     - met; taken into the design

Crossings with the equaliser
----------------------------

The preamp gained an equaliser across its inner nodes, and the StrongARM its drive, so the preamp
bench and the new recovery bench were run again at every crossing by
``BENCHES="preamp recovery" crossings/run.sh -j 5`` on commit 84dcd13 with documents as local
changes, this time with the preamp, StrongARM and SR latch extracted from their layouts. Every row
of both benches was met at every crossing and both common modes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (V/V)
     - Hysteresis (mV)
     - Settling (ns)
     - Recovery errors
     - Recovery time (ns)
   * - ff_hot_low
     - 6.85
     - 0.055
     - 14.7
     - 0
     - 1.11
   * - ss_hot_low
     - 8.56
     - 0.074
     - 21.2
     - 0
     - 1.41
   * - sf_cold
     - 9.41
     - 0.069
     - 19.0
     - 0
     - 1.10
   * - sf_hot
     - 7.99
     - 0.064
     - 17.8
     - 0
     - 1.12
   * - fs_cold
     - 9.09
     - 0.069
     - 19.3
     - 0
     - 1.09
   * - fs_hot
     - 5.61
     - 0.065
     - 18.3
     - 0
     - 1.47
   * - ss_passives_low
     - 9.82
     - 0.063
     - 17.7
     - 0
     - 1.28
   * - ff_passives_high
     - 7.42
     - 0.066
     - 17.7
     - 0
     - 1.11

Each figure is the worse of the two common modes: the least gain, and the greatest hysteresis,
settling and recovery time.

Crossings with every leaf drawn
-------------------------------

Once the bias generator, the hold block and the clock gate were drawn, the benches of those blocks
were run again at every crossing by ``BENCHES="startup restart hold decision" crossings/run.sh -j 3``
on commit 36b6258, with all six leaves extracted from their layouts. Every row of the four benches
was met at every crossing. The decision time grew most where the clock gate is slowest, because
the drawn clock path is about 40% slower than its schematic was (the clock gate's own row in the
drawn leaves' sign-off).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Loop gain
     - Restart (cycles)
     - Droop (mV)
     - Hold step (mV)
     - Decision time (ns)
   * - ff_hot_low
     - 0.147
     - 0.470
     - 1
     - 0.270
     - 0.894
     - 1.157
   * - ss_hot_low
     - 0.209
     - 0.465
     - 1
     - 0.157
     - 0.898
     - 1.497
   * - sf_cold
     - 0.175
     - 0.468
     - 1
     - 0.175
     - 1.158
     - 1.177
   * - sf_hot
     - 0.175
     - 0.468
     - 1
     - 0.175
     - 1.071
     - 1.177
   * - fs_cold
     - 0.174
     - 0.467
     - 1
     - 0.240
     - 0.749
     - 1.554
   * - fs_hot
     - 0.174
     - 0.467
     - 1
     - 0.240
     - 0.784
     - 1.554
   * - ss_passives_low
     - 0.149
     - 0.475
     - 1
     - 0.185
     - 1.143
     - 1.459
   * - ff_passives_high
     - 0.200
     - 0.453
     - 1
     - 0.214
     - 0.730
     - 1.254

Each figure is the worst over the row's own points: the start-up time and the loop gain at -40 and
85 C, the droop at 85 C and the decision time at 1.7 V, -40 and 85 C.

Crossings with the equaliser held by ready
------------------------------------------

The StrongARM's drive now also holds the equaliser closed while ready is low, and the inverter
that reads its release delay changed, so the equaliser opens later at the slow corners. The
recovery bench was run again at every crossing by ``BENCHES="recovery" crossings/run.sh -j 2`` on
commit 1769daa, whose local changes touched neither the circuits nor this bench, with all six
leaves extracted, and every recovering decision was right at every
crossing and both common modes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Recovery errors
     - Margin at the load nodes (mV)
     - Recovery time (ns)
   * - ff_hot_low
     - 0
     - 6.81
     - 1.22
   * - ss_hot_low
     - 0
     - 6.93
     - 1.57
   * - sf_cold
     - 0
     - 8.95
     - 1.20
   * - sf_hot
     - 0
     - 7.36
     - 1.23
   * - fs_cold
     - 0
     - 8.78
     - 1.22
   * - fs_hot
     - 0
     - 5.55
     - 1.63
   * - ss_passives_low
     - 0
     - 9.18
     - 1.42
   * - ff_passives_high
     - 0
     - 7.24
     - 1.21

Each figure is the worse of the two common modes: the least margin and the greatest recovery time.
