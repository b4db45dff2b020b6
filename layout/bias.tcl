# Bias generator, drawn from the kit's device generators

source [file join [file dirname [info script]] shapes.tcl]

# Coordinates are in um. Each generated cell is measured for the centre of its gate, and the
# cell is placed by that point.
proc device {type w l {nf 1} {pads both}} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    switch $pads {
        top {dict set p botc 0}
        bottom {dict set p topc 0}
        none {dict set p topc 0; dict set p botc 0}
    }
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    load $cell
    select top cell
    select area nmos,pmos,pmoshvt
    # select bbox answers in internal units of 5 nm
    lassign [select bbox] x1 y1 x2 y2
    set ::centre($cell) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    load bias
    return $cell
}

proc place {name cell x y} {
    lassign $::centre($cell) dx dy
    getcell $cell child 0 0 parent [expr {$x - $dx}]um [expr {$y - $dy}]um
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The kit's via procedures add the metal below along x and the metal above along y.
proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# tap strip along y from x1 to x2 (kind n or p), contacted up to metal1
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc draw {} {
    # rows, bottom to top
    set y_rail_bottom -8.8
    set y_res -6.3
    set y_rail_mid -3.5
    set y_pair 0.0
    set y_rail_top 3.75
    set y_nrow 4.5
    set y_gate 7.0
    set y_pd_n 7.4
    set y_vn 8.2
    set y_gen 9.0
    set y_prow 10.3
    set y_mirror 12.3
    set y_vdd 15.6
    set y_pull 16.6
    set x_edge 13.6
    set x_bar 13.2
    set x_sense -11.0
    set x_enable -8.2
    set x_inject -6.6

    set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
            [dict create l 21.07 nx 3 guard 0]]]
    set finger [device sky130_fd_pr__nfet_01v8 5 1 1 top]
    set unit [device sky130_fd_pr__pfet_01v8 4 1]
    set sense [device sky130_fd_pr__nfet_01v8 2 1 2 top]
    set switch [device sky130_fd_pr__nfet_01v8 1 0.5 1 top]
    set clamp [device sky130_fd_pr__nfet_01v8 0.42 0.5 1 top]
    set inv_n [device sky130_fd_pr__nfet_01v8 0.42 0.15 1 none]
    set inv_p [device sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 1 none]
    set pull [device sky130_fd_pr__pfet_01v8 0.42 10 1 top]

    # Matching. Xm1 and Xm2 set the generator's current through their 1:4 ratio, so their ten
    # fingers share one row around a common centre (B B A B B B B A B B) with a dummy at each end,
    # and the two halves are mirror images, which gives A one finger of each orientation. Every
    # finger has its own diffusion, because Xm1's source is vss and Xm2's is ns. Xm3 and Xm4 are
    # the preamp's tail unit, drawn and turned as in its tail row, so that the tail mirrors the
    # current of Xm4 at the unit ratio.

    # vss rails and the straps at both edges that join them
    foreach y [list $y_rail_bottom $y_rail_mid $y_rail_top] {
        tap p -12.8 12.8 $y
        rect m1 -13.5 [expr {$y - 0.3}] 13.5 [expr {$y + 0.3}]
    }
    foreach s {-1 1} {
        rect m1 [expr {$s * 12.9}] [expr {$y_rail_bottom - 0.3}] [expr {$s * 13.5}] [expr {$y_rail_top + 0.3}]
    }

    # Resistor across the width below the pair, between two dummy strips tied to vss, so that its
    # edges are etched as inside an array and its width does not move with the neighbours.
    getcell $res 90 child 0 0 parent 0um ${y_res}um
    identify Xr1
    rect m1 10.48 [expr {$y_res - 1.465}] 13.5 [expr {$y_res + 1.465}]
    foreach s {-1 1} {
        set y [expr {$y_res + $s * 1.17}]
        rect m1 -13.5 [expr {$y - 0.295}] -10.48 [expr {$y + 0.295}]
    }
    via1 -11.5 $y_res
    rect m2 -11.63 [expr {$y_res - 0.18}] -11.37 [expr {$y_pair - 0.72}]

    # NMOS pair: dummy, then B B A B B B B A B B, then dummy
    set kinds {D B B A B B B B A B B D}
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {-11 + 2 * $k}]
        set kind [lindex $kinds $k]
        set side [expr {$x < 0 ? -1 : 1}]
        set drain [expr {$x + $side * 0.645}]
        set source [expr {$x - $side * 0.645}]
        place X${kind}$k $finger $x $y_pair
        switch $kind {
            B {
                via1 $drain [expr {$y_pair + 0.9}]
                via1 $source [expr {$y_pair - 0.9}]
            }
            A {
                rect m1 [expr {$drain - 0.115}] [expr {$y_pair + 2.4}] [expr {$drain + 0.115}] [expr {$y_pair + 2.89}]
                rect m1 [expr {$source - 0.115}] [expr {$y_rail_mid + 0.2}] [expr {$source + 0.115}] [expr {$y_pair - 2.4}]
            }
            D {
                rect m1 [expr {$x - 0.76}] [expr {$y_pair + 2.4}] [expr {$x + 0.76}] [expr {$y_pair + 2.89}]
                foreach strip [list $drain $source] {
                    rect m1 [expr {$strip - 0.115}] [expr {$y_rail_mid + 0.2}] [expr {$strip + 0.115}] [expr {$y_pair - 2.4}]
                }
            }
        }
    }

    # gates and the diode drains on one vn strap, vbp_gen and ns on metal2 across the row
    rect m1 -9.48 [expr {$y_pair + 2.66}] 9.48 [expr {$y_pair + 2.89}]
    rect m2 -9.8 [expr {$y_pair + 0.72}] 9.8 [expr {$y_pair + 1.08}]
    rect m2 -11.63 [expr {$y_pair - 1.08}] 8.5 [expr {$y_pair - 0.72}]

    # vn and vbp_gen rise to the mirror past the vss rail
    via1 -1.645 [expr {$y_pair + 2.775}]
    rect m2 -1.775 [expr {$y_pair + 2.775}] -1.515 [expr {$y_mirror - 0.8}]
    rect m2 0.225 [expr {$y_pair + 0.72}] 0.485 [expr {$y_mirror - 0.8}]

    # PMOS mirror between dummies tied to vdd
    place Xdl $unit -3 $y_mirror
    place Xm3 $unit -1 $y_mirror
    place Xm4 $unit 1 $y_mirror
    place Xdr $unit 3 $y_mirror
    foreach x {-3 3} {
        rect m1 [expr {$x - 0.76}] [expr {$y_mirror + 1.8}] [expr {$x + 0.76}] [expr {$y_vdd - 0.3}]
    }
    via1 -1.645 [expr {$y_mirror - 0.8}]
    via1 0.355 [expr {$y_mirror - 0.8}]
    foreach x {-0.355 1.645} {
        via1 $x [expr {$y_mirror + 0.5}]
        rect m2 [expr {$x - 0.13}] [expr {$y_mirror + 0.5}] [expr {$x + 0.13}] $y_vdd
        via1 $x $y_vdd
    }
    rect m1 -1.48 [expr {$y_prow - 0.39}] 1.48 [expr {$y_prow - 0.16}]
    via1 0.355 [expr {$y_prow - 0.275}]

    # Long nets cross the channel on metal3, over the two metal2 risers of the mirror.
    rect m3 [expr {$x_enable - 0.19}] [expr {$y_pd_n - 0.2}] 11.87 [expr {$y_pd_n + 0.2}]
    rect m3 -11.835 [expr {$y_vn - 0.2}] 6.295 [expr {$y_vn + 0.2}]
    rect m3 -$x_edge [expr {$y_gen - 0.2}] 7.37 [expr {$y_gen + 0.2}]
    via2 -1.645 $y_vn
    via2 0.355 $y_gen

    # Start-up, left of the mirror: sense, then enable and injector in series through su
    set y_switch [expr {$y_nrow + 0.5}]
    set y_pad_switch [expr {$y_nrow + 1.275}]
    place Xsu_sense $sense $x_sense [expr {$y_nrow + 1.0}]
    place Xsu_en $switch $x_enable $y_switch
    place Xsu_inj $switch $x_inject $y_switch
    foreach x [list [expr {$x_sense - 1.29}] [expr {$x_sense + 1.29}] [expr {$x_enable - 0.395}]] {
        rect m1 [expr {$x - 0.115}] [expr {$y_rail_top + 0.2}] [expr {$x + 0.115}] [expr {$y_nrow + 0.1}]
    }
    rect m1 [expr {$x_enable + 0.28}] [expr {$y_switch - 0.15}] [expr {$x_inject - 0.28}] [expr {$y_switch + 0.15}]

    # vn on both sense gates
    set y_pad_sense [expr {$y_nrow + 2.275}]
    rect m1 [expr {$x_sense - 1.125}] [expr {$y_pad_sense - 0.115}] [expr {$x_sense + 1.125}] [expr {$y_pad_sense + 0.115}]
    rect m1 [expr {$x_sense - 0.76}] $y_pad_sense [expr {$x_sense - 0.53}] [expr {$y_vn + 0.13}]
    via12 -11.645 $y_vn

    # st from the sense drain to the injector gate, and up to the pull-ups
    via1 $x_sense $y_pad_switch
    via1 $x_inject $y_pad_switch
    rect m2 $x_sense [expr {$y_pad_switch - 0.18}] $x_inject [expr {$y_pad_switch + 0.18}]
    rect m2 [expr {$x_sense - 0.13}] $y_pad_switch [expr {$x_sense + 0.13}] $y_pull

    # pd_n on the enable gate
    rect m1 [expr {$x_enable - 0.115}] $y_pad_switch [expr {$x_enable + 0.115}] [expr {$y_pd_n + 0.13}]
    via12 $x_enable $y_pd_n

    # injector drain out to the right, then up to vbp_gen
    via1 [expr {$x_inject + 0.395}] $y_switch
    rect m2 [expr {$x_inject + 0.265}] [expr {$y_switch - 0.18}] -5.27 [expr {$y_switch + 0.18}]
    rect m2 -5.53 [expr {$y_switch - 0.18}] -5.27 $y_gen
    via2 -5.4 $y_gen

    # Power-down chain right of the mirror, bias_pd entering at the right edge. Each inverter's
    # drain runs from nfet to pfet on its left, and its gate is contacted on the source side.
    set x_inv1 11.9
    set x_inv2 10.4
    set x_inv3 8.9
    set x_gen 7.4
    set x_clamp 6.5
    set y_inv_n [expr {$y_nrow + 0.21}]
    set y_inv_p [expr {$y_prow + 0.21}]
    foreach {name x} [list 1 $x_inv1 2 $x_inv2 3 $x_inv3] {
        place Xinv${name}n $inv_n $x $y_inv_n
        place Xinv${name}p $inv_p $x $y_inv_p
        rect poly [expr {$x - 0.075}] [expr {$y_nrow + 0.42}] [expr {$x + 0.075}] $y_prow
        rect poly [expr {$x - 0.075}] [expr {$y_gate - 0.165}] [expr {$x + 0.385}] [expr {$y_gate + 0.165}]
        gate_contact [expr {$x + 0.25}] $y_gate
        rect m1 [expr {$x - 0.335}] $y_nrow [expr {$x - 0.105}] [expr {$y_prow + 0.42}]
        rect m1 [expr {$x + 0.105}] [expr {$y_rail_top + 0.2}] [expr {$x + 0.335}] [expr {$y_nrow + 0.1}]
        rect m1 [expr {$x + 0.105}] [expr {$y_prow + 0.32}] [expr {$x + 0.335}] [expr {$y_vdd - 0.2}]
    }
    place Xpd_gen $inv_p $x_gen $y_inv_p
    rect poly [expr {$x_gen - 0.075}] [expr {$y_gate - 0.165}] [expr {$x_gen + 0.075}] $y_prow
    rect poly [expr {$x_gen - 0.075}] [expr {$y_gate - 0.165}] [expr {$x_gen + 0.385}] [expr {$y_gate + 0.165}]
    gate_contact [expr {$x_gen + 0.25}] $y_gate
    rect m1 [expr {$x_gen + 0.105}] [expr {$y_prow + 0.32}] [expr {$x_gen + 0.335}] [expr {$y_vdd - 0.2}]

    # bias_pd in, each drain on to the next gate
    rect m1 [expr {$x_inv1 + 0.25}] [expr {$y_gate - 0.13}] $x_edge [expr {$y_gate + 0.13}]
    foreach {from to} [list $x_inv1 $x_inv2 $x_inv2 $x_inv3 $x_inv3 $x_gen] {
        rect m1 [expr {$to + 0.105}] [expr {$y_gate - 0.13}] [expr {$from - 0.105}] [expr {$y_gate + 0.13}]
    }

    # pd_n onto metal3 for the start-up's enable
    via12 [expr {$x_inv1 - 0.22}] $y_pd_n

    # pd_d over to the vn clamp's gate on metal2
    place Xpd_vn $clamp $x_clamp $y_inv_n
    set y_pd_d 7.8
    via1 [expr {$x_inv2 - 0.22}] $y_pd_d
    rect m2 [expr {$x_clamp + 0.27}] [expr {$y_pd_d - 0.18}] [expr {$x_inv2 - 0.09}] [expr {$y_pd_d + 0.18}]
    rect m1 [expr {$x_clamp - 0.115}] [expr {$y_nrow + 0.695}] [expr {$x_clamp + 0.115}] [expr {$y_pd_d + 0.13}]
    rect m1 [expr {$x_clamp - 0.115}] [expr {$y_pd_d - 0.13}] [expr {$x_clamp + 0.53}] [expr {$y_pd_d + 0.13}]
    via1 [expr {$x_clamp + 0.4}] $y_pd_d

    # clamp drain to vn, source to vss; vbp_gen clamp drain to vbp_gen
    via1 [expr {$x_clamp - 0.395}] $y_inv_n
    rect m2 [expr {$x_clamp - 0.525}] $y_inv_n [expr {$x_clamp - 0.265}] $y_vn
    via2 [expr {$x_clamp - 0.395}] $y_vn
    rect m1 [expr {$x_clamp + 0.28}] [expr {$y_rail_top + 0.2}] [expr {$x_clamp + 0.51}] [expr {$y_nrow + 0.1}]
    rect m1 [expr {$x_gen - 0.335}] $y_gen [expr {$x_gen - 0.105}] [expr {$y_prow + 0.42}]
    via12 [expr {$x_gen - 0.22}] $y_gen

    # n-well over the PMOS rows, with its vdd rail
    rect nwell -13.4 [expr {$y_prow - 0.7}] 13.4 [expr {$y_pull + 1.1}]
    tap n -12.8 12.8 $y_vdd
    rect m1 -13.5 [expr {$y_vdd - 0.3}] 13.5 [expr {$y_vdd + 0.3}]

    # Start-up pull-ups in series along the top, gates on vss from the right edge
    set x_pull2 -5.855
    set x_pull1 5.2
    place Xsu_pull2 $pull $x_pull2 $y_pull
    place Xsu_pull1 $pull $x_pull1 $y_pull
    rect m1 [expr {$x_pull2 + 5.03}] [expr {$y_pull - 0.21}] [expr {$x_pull1 - 5.03}] [expr {$y_pull + 0.21}]
    rect m1 [expr {$x_pull1 + 5.03}] [expr {$y_vdd + 0.2}] [expr {$x_pull1 + 5.26}] $y_pull
    set y_pad_pull [expr {$y_pull + 0.53}]
    rect m1 [expr {$x_pull2 - 4.95}] [expr {$y_pad_pull - 0.115}] [expr {$x_bar + 0.13}] [expr {$y_pad_pull + 0.115}]
    via1 [expr {$x_pull2 - 5.145}] $y_pull
    via1 $x_bar $y_rail_top
    rect m2 [expr {$x_bar - 0.13}] $y_rail_top [expr {$x_bar + 0.13}] $y_pad_pull
    via1 $x_bar $y_pad_pull

    # ports in the order of the schematic, and the inner nets that benches probe
    pin vdd metal1 -13.5 [expr {$y_vdd - 0.3}] -12.5 [expr {$y_vdd + 0.3}] 1
    pin vss metal1 -13.5 [expr {$y_rail_bottom - 0.3}] -12.5 [expr {$y_rail_bottom + 0.3}] 2
    pin bias_pd metal1 [expr {$x_edge - 0.5}] [expr {$y_gate - 0.13}] $x_edge [expr {$y_gate + 0.13}] 3
    pin vbp_gen metal3 -$x_edge [expr {$y_gen - 0.2}] [expr {0.5 - $x_edge}] [expr {$y_gen + 0.2}] 4
    pin vn metal1 -0.5 [expr {$y_pair + 2.66}] 0.5 [expr {$y_pair + 2.89}]
    pin ns metal2 -0.5 [expr {$y_pair - 1.08}] 0.5 [expr {$y_pair - 0.72}]
    pin st metal2 [expr {$x_sense - 0.13}] 10.0 [expr {$x_sense + 0.13}] 11.0
    pin pd_n metal3 2.0 [expr {$y_pd_n - 0.2}] 3.0 [expr {$y_pd_n + 0.2}]
}

source [file join [file dirname [info script]] save.tcl]
drc off
draw_and_save bias
