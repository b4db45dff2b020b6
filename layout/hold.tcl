# Bias hold switch and its MIM capacitor, drawn from the kit's device generators

source [file join [file dirname [info script]] shapes.tcl]

# Coordinates are in um. The transistors are drawn without gate contacts and the capacitor
# without a guard ring, so every generated cell has its origin at its centre.
proc device {type params} {
    set p [sky130::${type}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    load hold
    return $cell
}

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc fet {type w} {
    return [device $type [list w $w l 0.15 nf 1 guard 0 topc 0 botc 0]]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Magic's via3 is drawn 0.32 square, its cut and the cut's enclosure together. The metal3 pad
# is 0.5 square for the metal3 minimum area.
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# From a metal2 landing up to one plate of the capacitor, whose metal3 starts at cap_bot: the
# bottom plate is that metal3, the top plate the metal4 that starts 0.395 um above it.
proc plate_feed {x y cap_bot layer} {
    via2 $x $y
    if {$layer eq "m4"} {
        via3 $x $y
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cap_bot + 0.8}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cap_bot + 0.1}]
    }
}

# vertical metal1 strip of width 0.23 centred on x
proc strip {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

proc pin {index name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# The devices sit in a band below the capacitor: NMOS on the vss rail, PMOS under the vdd rail,
# gates contacted on two tracks between the rows (hold above, hold_n below). The held node
# leaves the band at its right end, past the ends of both tracks, and rises to the top plate.
proc draw {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_hvt

    # rows, tracks and rails
    set n_top 0.0
    set p_bot 1.6
    set n_via -0.2
    set p_via 1.8
    set t_holdn 0.5
    set t_hold 1.1
    set y_gen -0.7
    set y_held_n -1.1
    set y_held_p 2.74
    set vss_bot -2.1
    set vss_top -1.5
    set vdd_bot 3.3
    set vdd_top 3.9
    set y_stack 3.6
    set cap_bot 5.3

    # gate columns: inverter, switch, NMOS dummy, PMOS dummy, and the held node's riser
    set x_inv 1.0
    set x_sw 2.4
    set x_dmn 3.45
    set x_dmp 4.05
    set x_held 4.8

    # The capacitor's metal3 sets the cell's width: 24.06 um with the bottom plate's via3 column
    # at its right.
    set cap_w 24.06
    set cap_h 22.6
    set x_right $cap_w

    set n_small [fet $nfet 0.42]
    set n_wide [fet $nfet 0.84]
    set p_small [fet $pfet 0.42]
    set p_wide [fet $pfet 0.84]
    set mim [device sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2}]

    place Xinvn $n_small $x_inv [expr {$n_top - 0.21}]
    place Xswn $n_wide $x_sw [expr {$n_top - 0.42}]
    place Xdmn $n_small $x_dmn [expr {$n_top - 0.21}]
    place Xinvp $p_wide $x_inv [expr {$p_bot + 0.42}]
    place Xswp $p_wide $x_sw [expr {$p_bot + 0.42}]
    place Xdmp $p_small $x_dmp [expr {$p_bot + 0.21}]
    place Xchold $mim [expr {$cap_w / 2}] [expr {$cap_bot + $cap_h / 2}]

    # rails, taps and the well
    rect m1 0 $vss_bot $x_right $vss_top
    rect m1 0 $vdd_bot $x_right $vdd_top
    rail_tap psd psc 0.2 [expr {$vss_bot + 0.09}] [expr {$x_right - 0.2}] [expr {$vss_top - 0.09}]
    rail_tap nsd nsc 0.2 [expr {$vdd_bot + 0.09}] [expr {$x_right - 0.2}] [expr {$vdd_top - 0.09}]
    rect nwell 0 [expr {$p_bot - 0.4}] $x_right [expr {$vdd_top + 0.2}]

    # inverter: sources to the rails, drains joined in metal2 and dropped onto the hold_n track
    strip [expr {$x_inv - 0.22}] $vss_top [expr {$n_top - 0.2}]
    strip [expr {$x_inv - 0.22}] [expr {$p_bot + 0.6}] $vdd_bot
    set x_drain [expr {$x_inv + 0.22}]
    via1 $x_drain $n_via
    via1 $x_drain $p_via
    via1 $x_drain $t_holdn
    rect m2 [expr {$x_drain - 0.13}] [expr {$n_via - 0.16}] [expr {$x_drain + 0.13}] [expr {$p_via + 0.16}]

    # gates: the inverter's poly crosses the channel, the others stop at their own track
    rect poly [expr {$x_inv - 0.075}] $n_top [expr {$x_inv + 0.075}] $p_bot
    rect poly [expr {$x_sw - 0.075}] $n_top [expr {$x_sw + 0.075}] $t_holdn
    rect poly [expr {$x_sw - 0.075}] $t_hold [expr {$x_sw + 0.075}] $p_bot
    rect poly [expr {$x_dmn - 0.075}] $n_top [expr {$x_dmn + 0.075}] $t_hold
    rect poly [expr {$x_dmp - 0.075}] $t_holdn [expr {$x_dmp + 0.075}] $p_bot
    foreach x [list $x_inv $x_sw $x_dmn] { gate_contact $x $t_hold }
    foreach x [list $x_sw $x_dmp] { gate_contact $x $t_holdn }
    track $t_hold 0 $x_dmn
    track $t_holdn $x_drain $x_dmp

    # vbp_gen: both switch halves on one metal2 strap, out to the left edge under the NMOS row
    set x_gen [expr {$x_sw - 0.22}]
    via1 $x_gen $n_via
    via1 $x_gen $p_via
    rect m2 [expr {$x_gen - 0.13}] [expr {$y_gen - 0.13}] [expr {$x_gen + 0.13}] [expr {$p_via + 0.16}]
    rect m2 0 [expr {$y_gen - 0.13}] [expr {$x_gen + 0.13}] [expr {$y_gen + 0.13}]

    # vbp_held: the switch and dummy diffusions joined outside each row, then the riser
    foreach x [list [expr {$x_sw + 0.22}] [expr {$x_dmn - 0.22}] [expr {$x_dmn + 0.22}]] {
        strip $x [expr {$y_held_n - 0.13}] [expr {$n_top - 0.3}]
    }
    foreach x [list [expr {$x_sw + 0.22}] [expr {$x_dmp - 0.22}] [expr {$x_dmp + 0.22}]] {
        strip $x [expr {$p_bot + 0.3}] [expr {$y_held_p + 0.13}]
    }
    rect m1 [expr {$x_sw + 0.105}] [expr {$y_held_n - 0.13}] [expr {$x_held + 0.115}] [expr {$y_held_n + 0.13}]
    rect m1 [expr {$x_sw + 0.105}] [expr {$y_held_p - 0.13}] [expr {$x_held + 0.115}] [expr {$y_held_p + 0.13}]
    strip $x_held [expr {$y_held_n - 0.13}] [expr {$y_held_p + 0.13}]

    # The riser crosses the vdd rail in metal2 and turns up to the top plate over the rail, where
    # its metal3 pad keeps the 1.34 um from the capacitor that capm.11 asks of unrelated metal3.
    via1 $x_held $y_held_p
    rect m2 [expr {$x_held - 0.13}] [expr {$y_held_p - 0.16}] [expr {$x_held + 0.13}] [expr {$y_stack + 0.19}]
    plate_feed $x_held $y_stack $cap_bot m4

    # bottom plate to the vdd rail
    foreach x {8 12 16 20} {
        via1 $x [expr {($vdd_bot + $vdd_top) / 2}]
        rect m2 [expr {$x - 0.14}] [expr {$vdd_bot + 0.14}] [expr {$x + 0.14}] [expr {$y_stack + 0.19}]
        plate_feed $x $y_stack $cap_bot m3
    }

    # top plate out through the top edge, far from hold at the lower left
    set cap_top [expr {$cap_bot + $cap_h}]
    rect m4 17.5 [expr {$cap_top - 0.6}] 18.5 [expr {$cap_top + 0.2}]

    # ports in the order of the schematic
    pin 1 vdd metal1 0 $vdd_bot $x_right $vdd_top
    pin 2 vss metal1 0 $vss_bot $x_right $vss_top
    pin 3 vbp_gen metal2 0 [expr {$y_gen - 0.13}] 0.5 [expr {$y_gen + 0.13}]
    pin 4 vbp_held metal4 17.5 [expr {$cap_top - 0.1}] 18.5 [expr {$cap_top + 0.2}]
    pin 5 hold metal1 0 [expr {$t_hold - 0.13}] 0.5 [expr {$t_hold + 0.13}]
    box values 1.1um [expr {$t_holdn - 0.13}]um 1.4um [expr {$t_holdn + 0.13}]um
    label hold_n c metal1
}

source [file join [file dirname [info script]] save.tcl]
draw_and_save hold
