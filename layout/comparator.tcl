# Macro top cell: the six drawn leaves and the routed sequencer, joined by straight straps

snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

set root [file normalize [file join [file dirname [info script]] ..]]
set block $root/build/flow/results/sky130hd/sequencer/base

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires of width w between two points on one axis, ending flush with the pads at the points
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.185}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.185}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.28}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.185}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.185}]
}

# Vias with square pads: 0.32 on via1, 0.37 on via2, 0.4 on via3
proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
    pad via1 $x $y 0.13
}
proc via2 {x y} {
    pad m2 $x $y 0.185
    pad m3 $x $y 0.185
    pad via2 $x $y 0.14
}
proc via3 {x y} {
    pad m3 $x $y 0.2
    pad m4 $x $y 0.2
    pad via3 $x $y 0.16
}

# metal1 up to metal4 over a whole rectangle; Magic cuts each via layer into an array
proc stack {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} { rect $layer $x1 $y1 $x2 $y2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# A leaf's metal1 rail carried out to a stack on the ring band centred at x_ring
proc tie {x_rail x_ring y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    rect m1 $x_rail $y1 $x_ring $y2
    stack [expr {$x_ring - 0.7}] [expr {$y - 0.5}] [expr {$x_ring + 0.7}] [expr {$y + 0.5}]
}

# Cell with its own origin at (x, y), optionally upside down (v) or mirrored left to right (h)
proc place {name cell orient x y} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

proc pin {index name layer x1 y1 x2 y2 class use} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# Bottom-edge pin: metal2 from the net's strap down to a metal3 pad on the edge, the label on
# the pad's bare metal3 below its via
proc edge_pin {index name x y_strap class} {
    vwire m2 $x 0.7 $y_strap
    via2 $x 0.7
    rect m3 [expr {$x - 0.185}] 0 [expr {$x + 0.185}] 0.885
    pin $index $name metal3 [expr {$x - 0.185}] 0 [expr {$x + 0.185}] 0.4 $class signal
}

proc draw {} {
    global block

    # Routed sequencer
    # The flow's GDS is read read-only over the kit cells' Magic views, which gds noduplicates keeps,
    # so the block is written back as the flow made it, with its cells out of the PDK's own GDS. The
    # flow's copy of clkdlybuf4s15_1 fails Magic's poly contact rule (licon.8a) where the PDK's
    # passes. Read without read-only, the block came out with nsdm between a flop and a tap that
    # the KLayout deck refuses (nsdm.1), and flattened into one cell, it failed Magic's diffusion
    # contact rule (licon.11) in 581 places.
    set masters {}
    set def [open $block/6_final.def]
    foreach line [split [read $def] "\n"] {
        if {[regexp {^\s+- \S+ (sky130_fd_sc_hd__\S+) } $line -> master]} { lappend masters $master }
    }
    close $def
    foreach master [lsort -unique $masters] { load $master }
    gds readonly true
    gds noduplicates true
    gds read $block/6_final.gds
    load comparator

    # Outline
    set width 68.9
    set height 114.2

    # Floorplan, the origins of the cells
    # The preamp, StrongARM and SR latch share one axis on the right, the hold block, bias generator,
    # clock gate and sequencer stack up on the left. The inputs enter on the upper edge and the
    # digital pins leave on the lower one. The StrongARM is upside down, so that its inputs face the
    # preamp's outputs, and the SR latch is mirrored, so that arm_p and arm_n reach it uncrossed. The
    # held node runs from the hold block's top plate to the preamp under the vdd ring, far from
    # every clock.
    set seq_x 5.4
    set seq_y 5.0
    set gate_x [expr {$seq_x + 7.815}]
    set gate_y 40.88
    set bias_x 21.1
    set bias_y 57.4
    set hold_x 7.66
    set hold_y 78.7
    set axis 50.5
    set pre_y 104.9
    set arm_y 46.9
    set sr_y 13.0

    place Xseq sequencer "" $seq_x $seq_y
    place Xgate clockgate "" $gate_x $gate_y
    place Xbias bias "" $bias_x $bias_y
    place Xhold hold "" $hold_x $hold_y
    place Xpre preamp "" $axis $pre_y
    place Xarm strongarm v $axis $arm_y
    place Xsr srlatch h $axis $sr_y

    # Ring
    # Two closed bands of 2 um metal4, vss outside and vdd inside. Each tie sees at most about
    # 2.5 ohm of band from its supply pin at res high (0.056 ohm/sq), so the 70 uA average drops
    # under 0.2 mV and each mA of a clock edge's peak about 2.5 mV; the metal1 ties add about 2 ohm
    # more. The vdd pin crosses the outer band and the sequencer's vss strap the inner one, each
    # through a gap that a metal3 bridge below closes.
    set inner_left 2.4
    set inner_right [expr {$width - 2.4}]
    set inner_top [expr {$height - 2.4}]
    rect m4 0 0 $width 2
    rect m4 0 [expr {$height - 2}] $width $height
    rect m4 [expr {$width - 2}] 0 $width $height
    rect m4 0 0 2 55.9
    rect m4 0 60.1 2 $height
    rect m4 $inner_left 2.4 27.9 4.4
    rect m4 30.9 2.4 $inner_right 4.4
    rect m4 $inner_left [expr {$height - 4.4}] $inner_right $inner_top
    rect m4 $inner_left 2.4 4.4 $inner_top
    rect m4 [expr {$width - 4.4}] 2.4 $inner_right $inner_top
    rect m4 0 56.5 $inner_left 59.5

    # bridges under the two gaps
    rect m3 0.1 54.9 1.9 61.1
    rect via3 0.2 55.0 1.8 55.8
    rect via3 0.2 60.2 1.8 61.0
    rect m3 26.9 2.5 31.9 4.3
    rect via3 27.0 2.6 27.8 4.2
    rect via3 31.0 2.6 31.8 4.2

    # sequencer straps: vdd down onto the inner band, vss through its opening to the outer one
    rect m4 [expr {$seq_x + 3.2}] 4.0 [expr {$seq_x + 4.8}] [expr {$seq_y + 0.2}]
    rect m4 [expr {$seq_x + 23.2}] 1.5 [expr {$seq_x + 24.8}] [expr {$seq_y + 0.2}]

    # leaf rails, left side
    set outer 1.0
    set inner 3.4
    tie $gate_x $outer [expr {$gate_y - 0.24}] [expr {$gate_y + 0.24}]
    tie $gate_x $inner [expr {$gate_y + 2.48}] [expr {$gate_y + 2.96}]
    tie [expr {$bias_x - 13.5}] $outer [expr {$bias_y - 9.1}] [expr {$bias_y - 8.5}]
    tie [expr {$bias_x - 13.5}] $inner [expr {$bias_y + 15.3}] [expr {$bias_y + 15.9}]
    tie $hold_x $outer [expr {$hold_y - 2.1}] [expr {$hold_y - 1.5}]
    tie $hold_x $inner [expr {$hold_y + 3.3}] [expr {$hold_y + 3.9}]

    # leaf rails, right side
    set outer [expr {$width - 1.0}]
    set inner [expr {$width - 3.4}]
    tie [expr {$axis + 7.0}] $outer [expr {$sr_y - 3.0}] [expr {$sr_y - 2.4}]
    tie [expr {$axis + 7.0}] $inner [expr {$sr_y + 6.3}] [expr {$sr_y + 6.9}]
    tie [expr {$axis + 4.165}] $inner [expr {$arm_y - 14.8}] [expr {$arm_y - 14.0}]
    tie [expr {$axis + 4.165}] $outer [expr {$arm_y - 6.4}] [expr {$arm_y - 5.6}]
    tie [expr {$axis + 8.8}] $outer [expr {$pre_y - 54.9}] [expr {$pre_y - 54.3}]
    tie [expr {$axis + 12.1}] $inner [expr {$pre_y + 2.7}] [expr {$pre_y + 3.3}]

    # preamp rail's left end up to the inner band over the held node
    set x [expr {$axis - 13.3}]
    rect m1 $x [expr {$pre_y + 2.7}] [expr {$axis - 12.1}] [expr {$pre_y + 3.3}]
    stack [expr {$x - 0.5}] [expr {$pre_y + 2.5}] [expr {$x + 0.5}] [expr {$pre_y + 3.5}]
    rect m4 [expr {$x - 0.5}] [expr {$pre_y + 2.5}] [expr {$x + 0.5}] [expr {$height - 4.2}]

    # Sequencer to clock gate, straight up from the pins of hold_q, pd, clk_seq, ready, bias_pd and
    # amp_pd. Each strap covers its whole pin, so that the flow's wire into the pin meets it without
    # a notch.
    set seq_top [expr {$seq_y + 32.64}]
    set seq_pin [expr {$seq_top - 0.615}]
    set gate_bottom [expr {$gate_y - 0.24}]
    foreach x {8.51 9.43 15.41 25.53 27.37 29.21} {
        rect m2 [expr {$seq_x + $x - 0.14}] [expr {$seq_top - 0.8}] [expr {$seq_x + $x + 0.14}] [expr {$gate_bottom + 0.16}]
    }

    # latch_en over the clock gate to its pin on the far side
    set x [expr {$seq_x + 17.71}]
    set x_gate [expr {$gate_x + 9.84}]
    vwire m2 $x $seq_pin 39.9
    via2 $x 39.9
    vwire m3 $x_gate 39.9 44.1 0.3
    via2 $x_gate 44.1
    vwire m2 $x_gate [expr {$gate_y + 2.7}] 44.1

    # Clock gate's upper pins, each up to its own track above the gate
    set tracks [dict create hold 44.54 amp_pd 44.54 bias_pd 45.24 ready 45.94 clk_latch 46.64 clk 47.34]
    foreach {net x} {hold 2.535 amp_pd 22.305 bias_pd 20.465 ready 18.625 clk_latch 16.79 clk 4.83} {
        set x [expr {$gate_x + $x}]
        set y [dict get $tracks $net]
        vwire m2 $x [expr {$gate_y + 2.75}] $y
        via2 $x $y
        set stub($net) $x
    }

    # Column between the sequencer and the latches, and the channel along the lower edge
    set column [dict create clk 38.2 rst_n 38.9 pd 39.6 amp_pd 40.3 ready 41.0 clk_latch 41.7]
    set channel [dict create pd 6.2 amp_pd 7.0 ready 7.8]

    # hold, up the left margin to the hold block
    set x 5.9
    set y_hold [expr {$hold_y + 1.1}]
    hwire m3 44.54 $x $stub(hold)
    via2 $x 44.54
    vwire m2 $x 44.54 $y_hold
    via1 $x $y_hold
    rect m1 $x [expr {$y_hold - 0.13}] $hold_x [expr {$y_hold + 0.13}]

    # vbp_gen, from the bias generator's left edge up to the hold block's
    set x 6.6
    set y_bias [expr {$bias_y + 9.0}]
    set y_hold [expr {$hold_y - 0.7}]
    rect m3 [expr {$x - 0.185}] [expr {$y_bias - 0.2}] [expr {$bias_x - 13.1}] [expr {$y_bias + 0.2}]
    via2 $x $y_bias
    vwire m2 $x $y_bias $y_hold
    rect m2 [expr {$x - 0.14}] [expr {$y_hold - 0.13}] [expr {$hold_x + 0.5}] [expr {$y_hold + 0.13}]

    # bias_pd, up the channel beside the bias generator to its right edge
    set x 36.1
    set y [expr {$bias_y + 7.0}]
    hwire m3 45.24 $stub(bias_pd) $x
    via2 $x 45.24
    vwire m2 $x 45.24 $y
    via1 $x $y
    rect m1 [expr {$bias_x + 13.1}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]

    # amp_pd, down the column, along the lower edge, up the right side and over to the preamp
    set x [dict get $column amp_pd]
    set y [dict get $channel amp_pd]
    set x_right [expr {$width - 5.2}]
    set y_top [expr {$pre_y + 4.1}]
    set x_pre [expr {$axis + 8.2}]
    hwire m3 44.54 $stub(amp_pd) $x
    via2 $x 44.54
    vwire m2 $x 44.54 $y
    via2 $x $y
    hwire m3 $y $x $x_right
    via2 $x_right $y
    vwire m2 $x_right $y $y_top
    via2 $x_right $y_top
    hwire m3 $y_top $x_pre $x_right 0.4
    rect m3 [expr {$x_pre - 0.2}] [expr {$pre_y + 3.1}] [expr {$x_pre + 0.2}] [expr {$y_top + 0.2}]

    # vbp_held, from the capacitor's top plate over to the preamp's vbp under the inner vdd band
    # The metal3 turn sits 2 um above the capacitor's metal3, past the 1.34 um that capm.11 asks.
    set x [expr {$hold_x + 18.0}]
    set x_pre [expr {$axis - 8.2}]
    rect m4 [expr {$x - 0.5}] [expr {$hold_y + 27.7}] [expr {$x + 0.5}] [expr {$y_top + 0.2}]
    via3 $x $y_top
    rect m3 [expr {$x - 0.2}] [expr {$y_top - 0.2}] [expr {$x_pre + 0.2}] [expr {$y_top + 0.2}]
    rect m3 [expr {$x_pre - 0.2}] [expr {$pre_y + 3.1}] [expr {$x_pre + 0.2}] [expr {$y_top + 0.2}]

    # ready, down the column and along the lower edge into the SR latch's centre track, then on
    # up the right side and in under the StrongARM's far end to its ready gate
    set x [dict get $column ready]
    set y [dict get $channel ready]
    set x_sr [expr {$axis - 1.0}]
    set y_sr [expr {$sr_y + 0.98}]
    set x_side [expr {$axis + 10.0}]
    set x_arm [expr {$axis + 4.0}]
    set y_arm [expr {$arm_y - 24.45}]
    hwire m3 45.94 $stub(ready) $x
    via2 $x 45.94
    vwire m2 $x 45.94 $y
    via2 $x $y
    hwire m3 $y $x $x_side
    via2 $x_sr $y
    vwire m2 $x_sr 0.7 $y_sr
    rect via1 [expr {$x_sr - 0.13}] [expr {$y_sr - 0.13}] [expr {$x_sr + 0.13}] [expr {$y_sr + 0.13}]
    edge_pin 9 ready $x_sr $y output
    vwire m3 $x_side $y $y_arm 0.3
    hwire m3 $y_arm $x_arm $x_side
    via2 $x_arm $y_arm
    vwire m2 $x_arm $y_arm [expr {$arm_y - 24.2}]

    # out, straight down from the SR latch's output strap
    edge_pin 8 out $axis [expr {$sr_y - 0.3}] output

    # pd, up the column to the sequencer and clock gate, and along the lower edge to the SR latch
    set x [dict get $column pd]
    set y [dict get $channel pd]
    set x_pd [expr {$gate_x + 1.615}]
    set x_sr [expr {$axis + 7.25}]
    set y_sr [expr {$sr_y + 0.5}]
    vwire m2 $x $y 38.4
    via2 $x 38.4
    hwire m3 38.4 $x_pd $x
    via2 $x_pd 38.4
    via2 $x $y
    hwire m3 $y $x $x_sr
    via2 $x_sr $y
    vwire m2 $x_sr $y $y_sr
    via1 $x_sr $y_sr
    rect m1 [expr {$axis + 6.1}] [expr {$y_sr - 0.13}] $x_sr [expr {$y_sr + 0.13}]
    edge_pin 6 pd $x $y input

    # rst_n, up the column and across to the sequencer
    set x [dict get $column rst_n]
    set x_seq [expr {$seq_x + 31.05}]
    via2 $x 39.1
    hwire m3 39.1 $x_seq $x
    via2 $x_seq 39.1
    vwire m2 $x_seq $seq_pin 39.1
    edge_pin 7 rst_n $x 39.1 input

    # clk, up the column and across above the clock gate to its clk pin
    set x [dict get $column clk]
    hwire m3 47.34 $stub(clk) $x
    via2 $x 47.34
    edge_pin 5 clk $x 47.34 input

    # Preamp outputs to the StrongARM's inputs, a mirror pair of metal2 straps
    set y_pair 49.0
    set y_pre [expr {$pre_y - 54.9}]
    set y_arm [expr {$arm_y + 0.4}]
    foreach side {-1 1} {
        set x_out [expr {$axis + $side * 10.125}]
        set x_in [expr {$axis + $side * 0.65}]
        rect m3 [expr {$x_out - 0.2}] [expr {$y_pair - 0.2}] [expr {$x_out + 0.2}] [expr {$y_pre + 0.1}]
        rect m3 [expr {$x_in - 0.15}] [expr {$y_arm - 0.1}] [expr {$x_in + 0.15}] [expr {$y_pair + 0.2}]
        via2 $x_out $y_pair
        via2 $x_in $y_pair
        hwire m2 $y_pair $x_out $x_in 0.28
    }

    # eq, from the StrongARM's far end up its axis on metal4, between the input straps to the
    # preamp's switch
    # The axis keeps eq as far from arm_p and amp_p as from arm_n and amp_n, and the turn at the far
    # end runs as far left of the axis as right of it, so that it crosses arm_p as it crosses arm_n.
    set x [expr {$axis + 3.47}]
    set y_far [expr {$arm_y - 23.7}]
    set y 48.0
    via2 $x $y_far
    via3 $x $y_far
    pad m3 $x $y_far 0.25
    rect m4 [expr {2 * $axis - $x - 0.2}] [expr {$y_far - 0.2}] [expr {$x + 0.2}] [expr {$y_far + 0.2}]
    rect m4 [expr {$axis - 0.2}] [expr {$y_far - 0.2}] [expr {$axis + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$axis - 0.19}] [expr {$y - 0.2}] [expr {$axis + 0.19}] [expr {$y + 0.2}]
    rect via3 [expr {$axis - 0.16}] [expr {$y - 0.16}] [expr {$axis + 0.16}] [expr {$y + 0.16}]
    vwire m3 $axis $y [expr {$y_pre + 0.2}] 0.3

    # StrongARM outputs to the SR latch, mirror images, out of the StrongARM's far end
    set y_out [expr {$arm_y - 17.7}]
    set y_turn 20.9
    set y_sr [expr {$sr_y + 0.98}]
    foreach side {-1 1} {
        set x [expr {$axis + $side * 1.1}]
        set x_sr [expr {$axis + $side * 7.85}]
        set x_track [expr {$axis + $side * 5.38}]
        via2 $x $y_out
        vwire m3 $x $y_out $y_turn 0.3
        hwire m3 $y_turn $x $x_sr
        vwire m3 $x_sr $y_turn $y_sr 0.3
        via2 $x_sr $y_sr
        via1 $x_sr $y_sr
        rect m1 $x_sr [expr {$y_sr - 0.13}] $x_track [expr {$y_sr + 0.13}]
    }

    # clk_latch, down the column and in under the StrongARM's far end to its clock strap
    # The strap runs as far right of the axis as left of it, so that arm_p and arm_n see it alike.
    set x [dict get $column clk_latch]
    set y 21.9
    hwire m3 46.64 $stub(clk_latch) $x
    via2 $x 46.64
    vwire m2 $x 46.64 $y
    hwire m2 $y $x [expr {2 * $axis - $x}] 0.28
    via2 $axis $y
    vwire m3 $axis $y [expr {$arm_y - 15.7}] 0.3

    # met5 kept off the capacitor's top plate, the held node, in the LEF only
    # Magic locks its obstruction layers, so obsm5 is unlocked first.
    tech unlock obsm5
    rect obsm5 [expr {$hold_x - 0.5}] [expr {$hold_y + 4.8}] [expr {$hold_x + 24.6}] [expr {$hold_y + 28.4}]

    # Analog pins on the upper edge
    foreach {index name side} {3 inp -1 4 inn 1} {
        set x [expr {$axis + $side * 4.0}]
        rect m3 [expr {$x - 0.2}] [expr {$pre_y + 3.1}] [expr {$x + 0.2}] $height
        pin $index $name metal3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height input analog
    }

    # Supply pins on the left edge
    pin 1 vdd metal4 0 56.5 2 59.5 inout power
    pin 2 vss metal4 0 50 2 53 inout ground
}

load comparator
if {[catch {draw} message]} {
    puts stderr "comparator: $message"
    quit -noprompt
}

# Only the top cell and the sequencer's cells are written, never the leaves or the kit's views.
property LEFclass BLOCK
select top cell
writeall force comparator sequencer {*}[lsearch -all -inline [cellname list allcells] VIA_*]
gds write comparator
lef write comparator -hide
quit -noprompt
