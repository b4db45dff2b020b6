# Layout of the blocked NAND SR latch

source [file join [file dirname [info script]] shapes.tcl]

snap internal
load srlatch

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device with its gate centred at x and its diffusion centred at y
proc fet {name type w x y} {
    box 0 0 0 0
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[um $x] - ($x2 - $x1) / 2}] [expr {[um $y] - ($y2 - $y1) / 2}]
    select clear
}

# Metal1 strips are narrower than a via, so each via gets its own metal1 landing.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc label_on {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {index name layer x1 y1 x2 y2} {
    label_on $name $layer $x1 $y1 $x2 $y2
    port make $index
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# Gate positions of the set side, left of the axis; the reset side is its mirror image. NMOS sit
# below, PMOS above, and their gates meet in poly across a channel that carries metal1 tracks.
set p -6.30
set a1 -5.22
set a2 -4.78
set b1 -3.70
set b2 -3.26
set b3 -2.82
set c1 -1.74
set c2 -1.30

# rows and channel tracks
set n_top 0.0
set p_bot 3.4
set n_via -0.2
set p_via 3.6
for {set k 1} {$k <= 6} {incr k} { set t$k [expr {0.5 + 0.48 * ($k - 1)}] }
set x_left -7.0
set x_right 7.0
set vss_bot -3.0
set vss_top -2.4
set vdd_bot 6.3
set vdd_top 6.9

# pd inverter, left end
fet Men $nfet 0.42 $p [expr {$n_top - 0.21}]
fet Mep $pfet 0.84 $p [expr {$p_bot + 0.42}]

# input inverters, two PMOS fingers on one drain
foreach s {1 -1} {
    set suffix [expr {$s > 0 ? "s" : "r"}]
    fet M${suffix}n $nfet 0.65 [expr {$s * $a2}] [expr {$n_top - 0.325}]
    fet M${suffix}p1 $pfet 1.3 [expr {$s * $a1}] [expr {$p_bot + 0.65}]
    fet M${suffix}p2 $pfet 1.3 [expr {$s * $a2}] [expr {$p_bot + 0.65}]

    # blocking NAND3, stacked NMOS on shared diffusion
    set index 1
    foreach x [list $b1 $b2 $b3] {
        fet M${suffix}b$index $nfet 2 [expr {$s * $x}] [expr {$n_top - 1.0}]
        fet M${suffix}b[expr {$index + 3}] $pfet 1 [expr {$s * $x}] [expr {$p_bot + 0.5}]
        incr index
    }

    # latch NAND2
    set name [expr {$s > 0 ? "Mq" : "Mqb"}]
    fet ${name}1 $nfet 1.5 [expr {$s * $c1}] [expr {$n_top - 0.75}]
    fet ${name}2 $nfet 1.5 [expr {$s * $c2}] [expr {$n_top - 0.75}]
    fet ${name}3 $pfet 2.5 [expr {$s * $c1}] [expr {$p_bot + 1.25}]
    fet ${name}4 $pfet 2.5 [expr {$s * $c2}] [expr {$p_bot + 1.25}]
}

# output driver on the axis, two fingers on one drain
fet Mon1 $nfet 0.65 -0.22 [expr {$n_top - 0.325}]
fet Mon2 $nfet 0.65 0.22 [expr {$n_top - 0.325}]
fet Mop1 $pfet 2 -0.22 [expr {$p_bot + 1.0}]
fet Mop2 $pfet 2 0.22 [expr {$p_bot + 1.0}]

# well and taps
rect nwell [expr {$x_left - 0.1}] [expr {$p_bot - 0.4}] [expr {$x_right + 0.1}] 7.1
rail_tap psd psc [expr {$x_left + 0.1}] -2.91 [expr {$x_right - 0.1}] -2.49
rail_tap nsd nsc [expr {$x_left + 0.1}] 6.39 [expr {$x_right - 0.1}] 6.81
rect metal1 $x_left $vss_bot $x_right $vss_top
rect metal1 $x_left $vdd_bot $x_right $vdd_top

# sources to the rails, as x of the strip and width of its device
proc to_vss {x w} {
    global vss_top n_top
    rect metal1 [expr {$x - 0.115}] $vss_top [expr {$x + 0.115}] [expr {$n_top - $w}]
}
proc to_vdd {x w} {
    global vdd_bot p_bot
    rect metal1 [expr {$x - 0.115}] [expr {$p_bot + $w}] [expr {$x + 0.115}] $vdd_bot
}
to_vss [expr {$p - 0.22}] 0.42
to_vdd [expr {$p - 0.22}] 0.84
foreach s {1 -1} {
    foreach {x w} [list $a2 0.65 $b3 2.0 $c2 1.5 -0.66 0.65] { to_vss [expr {$s * ($x + 0.22)}] $w }
    foreach {x w} [list [expr {$a1 - 0.44}] 1.3 $a2 1.3 $b1 1.0 $b3 1.0 $c1 2.5 -0.66 2.0] {
        to_vdd [expr {$s * ($x + 0.22)}] $w
    }
}

# gates across the channel
set gates [list $p -0.22 0.22]
foreach x [list $a2 $b1 $b2 $b3 $c1 $c2] { lappend gates $x [expr {-$x}] }
foreach x $gates { rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bot }

# The first PMOS finger of each input inverter has no NMOS below it, so it stops at the contact.
rect poly [expr {$a1 - 0.075}] $t2 [expr {$a1 + 0.075}] $p_bot
rect poly [expr {-$a1 - 0.075}] $t2 [expr {-$a1 + 0.075}] $p_bot

# drains across the channel in metal2, from the NMOS strip to the PMOS strip
proc drain {x} {
    global n_via p_via
    via1 $x $n_via
    via1 $x $p_via
    rect metal2 [expr {$x - 0.13}] [expr {$n_via - 0.16}] [expr {$x + 0.13}] [expr {$p_via + 0.16}]
}
foreach x [list [expr {$p + 0.22}] 0.0] { drain $x }
foreach x [list [expr {$a1 + 0.22}] [expr {$b1 - 0.22}] [expr {$c1 - 0.22}]] {
    drain $x
    drain [expr {-$x}]
}

# PMOS drains of the NAND3 and the NAND2 joined over the PMOS row
foreach {x1 x2} [list [expr {$b1 - 0.22}] [expr {$b2 + 0.22}] [expr {$c1 - 0.22}] [expr {$c2 + 0.22}]] {
    foreach s {1 -1} {
        via1 [expr {$s * $x2}] $p_via
        set left [expr {min($s * $x1, $s * $x2)}]
        set right [expr {max($s * $x1, $s * $x2)}]
        rect metal2 [expr {$left - 0.16}] [expr {$p_via - 0.13}] [expr {$right + 0.16}] [expr {$p_via + 0.13}]
    }
}

# pd in, set and reset to the first NAND3 gate
gate_contact $p $t1
rect metal1 [expr {$p - 0.2}] [expr {$t1 - 0.13}] [expr {$p + 0.2}] [expr {$t1 + 0.13}]
foreach s {1 -1} {
    gate_contact [expr {$s * $b1}] $t1
    via1 [expr {$s * ($a1 + 0.22)}] $t1
    track $t1 [expr {min($s * ($a1 + 0.22), $s * $b1)}] [expr {max($s * ($a1 + 0.22), $s * $b1)}]
}

# outn and outp on both fingers, ready to the second NAND3 gate
rect poly [expr {$a1 - 0.135}] [expr {$t2 - 0.165}] [expr {$a2 + 0.135}] [expr {$t2 + 0.165}]
rect poly [expr {-$a2 - 0.135}] [expr {$t2 - 0.165}] [expr {-$a1 + 0.135}] [expr {$t2 + 0.165}]
foreach x [list $a1 $a2 [expr {-$a1}] [expr {-$a2}] $b2 [expr {-$b2}]] { gate_contact $x $t2 }
track $t2 $a1 $a2
track $t2 [expr {-$a2}] [expr {-$a1}]
track $t2 $b2 [expr {-$b2}]

# pd_b to the third NAND3 gate on both sides
via1 [expr {$p + 0.22}] $t3
gate_contact $b3 $t3
gate_contact [expr {-$b3}] $t3
track $t3 [expr {$p + 0.22}] [expr {-$p - 0.22}]

# The pd inverter's wiring is mirrored at the right end without devices, with pd_b on its drain
# strap and vss on its gate pad, so that outp, reset and reset_b see what outn, set and set_b see.
drain [expr {-$p - 0.22}]
via1 [expr {-$p - 0.22}] $t3
rect metal1 [expr {-$p - 0.2}] [expr {$t1 - 0.13}] [expr {-$p + 0.2}] [expr {$t1 + 0.13}]
rect metal1 [expr {-$p + 0.105}] $vss_top [expr {-$p + 0.335}] [expr {$t1 + 0.13}]
to_vdd [expr {-$p + 0.22}] 0.84

# set_b and reset_b to the latch
foreach s {1 -1} {
    via1 [expr {$s * ($b1 - 0.22)}] $t4
    gate_contact [expr {$s * $c1}] $t4
    track $t4 [expr {min($s * ($b1 - 0.22), $s * $c1)}] [expr {max($s * ($b1 - 0.22), $s * $c1)}]
}

# cross-coupling, q_b also to the output driver
via1 [expr {$c1 - 0.22}] $t5
gate_contact [expr {-$c2}] $t5
track $t5 [expr {$c1 - 0.22}] [expr {-$c2}]
via1 [expr {-$c1 + 0.22}] $t6
rect poly -0.355 [expr {$t6 - 0.165}] 0.355 [expr {$t6 + 0.165}]
foreach x [list $c2 -0.22 0.22] { gate_contact $x $t6 }
track $t6 $c2 [expr {-$c1 + 0.22}]

# ports in the order of the schematic, and the latch nodes that benches set
pin 1 vdd metal1 $x_left $vdd_bot $x_right $vdd_top
pin 2 vss metal1 $x_left $vss_bot $x_right $vss_top
pin 3 outp metal1 [expr {-$a2}] [expr {$t2 - 0.13}] [expr {-$a1}] [expr {$t2 + 0.13}]
pin 4 outn metal1 $a1 [expr {$t2 - 0.13}] $a2 [expr {$t2 + 0.13}]
pin 5 pd metal1 [expr {$p - 0.2}] [expr {$t1 - 0.13}] [expr {$p + 0.2}] [expr {$t1 + 0.13}]
pin 6 ready metal1 -0.5 [expr {$t2 - 0.13}] 0.5 [expr {$t2 + 0.13}]
pin 7 out metal2 -0.13 1.0 0.13 2.0
label_on q metal1 -0.5 [expr {$t5 - 0.13}] 0.5 [expr {$t5 + 0.13}]
label_on q_b metal1 -0.5 [expr {$t6 - 0.13}] 0.5 [expr {$t6 + 0.13}]

source [file join [file dirname [info script]] save.tcl]
save_with_prefix srlatch
quit -noprompt
