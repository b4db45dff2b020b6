# Pins of the sequencer, all on the die's upper edge, which faces the clock gate in the macro
# Six sit right below the clock gate's pins of their nets when the gate's origin lies 7.815 um right
# of the die's, as the top cell places it. latch_en goes over the gate to its pin on the far side and
# rst_n comes from the macro's edge. Every x lies on a met2 track (0.23 + k * 0.46 um).

set top 32.64
foreach {pin x} {hold_q 8.51 pd 9.43 clk_seq 15.41 latch_en 17.71 ready 25.53 bias_pd 27.37
                 amp_pd 29.21 rst_n 31.05} {
    place_pin -pin_name $pin -layer met2 -location [list $x $top] -pin_size {0.28 0.8} -force_to_die_boundary
}
