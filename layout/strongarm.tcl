# StrongARM latch, drawn from the kit's device generators

# Coordinates are in um. Each generated cell is measured for the centre of its gate, and the
# cell is placed by that point.
proc device {type w l pads} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    switch $pads {
        top {dict set p botc 0}
        bottom {dict set p topc 0}
        none {dict set p topc 0; dict set p botc 0}
    }
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    load $cell
    select top cell
    select area nmos,nmoslvt,pmos,pmoshvt
    # select bbox answers in internal units of 5 nm
    lassign [select bbox] x1 y1 x2 y2
    set ::centre($cell) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    load strongarm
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

# via1 with its extra metal enclosure along m1dir and m2dir (h or v)
proc via1 {x y {m1dir v} {m2dir v}} {
    set a [expr {$x - 0.13}]; set b [expr {$y - 0.13}]
    set c [expr {$x + 0.13}]; set d [expr {$y + 0.13}]
    rect via1 $a $b $c $d
    if {$m1dir eq "v"} {
        rect m1 $a [expr {$b - 0.03}] $c [expr {$d + 0.03}]
    } else {
        rect m1 [expr {$a - 0.03}] $b [expr {$c + 0.03}] $d
    }
    if {$m2dir eq "v"} {
        rect m2 $a [expr {$b - 0.03}] $c [expr {$d + 0.03}]
    } else {
        rect m2 [expr {$a - 0.03}] $b [expr {$c + 0.03}] $d
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# metal1 strap on a ring's centreline from (x1, y1) to (x2, y2); its contacts stop short
# of the ends to keep clear of the contacts on the next side
proc strap {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# tap ring on centrelines x1..x2, y1..y2, strapped with metal1 on the sides listed (b l r t)
proc ring {x1 y1 x2 y2 tap contact well metal} {
    set p [dict merge $sky130::ruleset [dict create \
        plus_diff_type $tap plus_contact_type $contact sub_type $well full_metal 1 \
        viagl 0 viagr 0 viagt 0 viagb 0]]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $p
    foreach side $metal {
        switch $side {
            b {strap $x1 $y1 $x2 $y1}
            t {strap $x1 $y2 $x2 $y2}
            l {strap $x1 $y1 $x1 $y2}
            r {strap $x2 $y1 $x2 $y2}
        }
    }
}

# poly contact brought up to metal1
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} { port make $index }
}

# mirror-symmetric about x = 0: NMOS in a p-tap ring below, PMOS in an n-well ring above
proc draw {} {
    # rows and straps, bottom to top
    set y_tail 2.0
    set y_pair 6.4
    set y_xp 8.45
    set y_xn 8.95
    set y_nmos 10.3
    set y_outp 12.2
    set y_outn 12.7
    set y_pmos 14.4
    set y_pre 14.9
    set y_eqp 16.8
    set y_outp_eq 17.4
    set y_outn_eq 17.88
    set y_eqn 18.5
    set y_rail 19.22
    set y_long 19.95
    set y_long_gate 20.46
    set y_nrow 20.75
    set y_gate 21.9
    set y_prow 22.3
    set y_release 22.8
    set y_release_low 21.45
    set y_tap 23.78
    set y_edge 24.2
    set ring_x 4.05
    set ring_n 12.0
    set ring_p 12.7
    set ring_top 16.15

    set tail [device sky130_fd_pr__nfet_01v8 2 0.15 bottom]
    set pair [device sky130_fd_pr__nfet_01v8_lvt 3 0.5 bottom]
    set nmos [device sky130_fd_pr__nfet_01v8 2 0.15 top]
    set pmos [device sky130_fd_pr__pfet_01v8 2 0.15 bottom]
    set pre [device sky130_fd_pr__pfet_01v8 1 0.15 top]
    set eq_p [device sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 none]
    set eq_n [device sky130_fd_pr__nfet_01v8 0.42 0.15 none]
    set long [device sky130_fd_pr__nfet_01v8 0.42 7.8 none]
    set cap [device sky130_fd_pr__nfet_01v8 2.5 2.5 top]
    set std_p [device sky130_fd_pr__pfet_01v8 0.84 0.15 none]
    set hvt_p [device sky130_fd_pr__pfet_01v8_hvt 0.84 0.15 none]
    set pull_p [device sky130_fd_pr__pfet_01v8_hvt 1 0.15 none]

    # The two tail halves share their drain diffusion at x = 0.
    place XMtail1 $tail -0.22 $y_tail
    place XMtail2 $tail 0.22 $y_tail

    # Input pair A B B A with dummies at the ends. The inner fingers share a tail diffusion at
    # x = 0 and every drain faces a drain of the other side, so xp and xn see the same neighbours.
    place XMdl $pair -3.095 $y_pair
    place XMip1 $pair -1.745 $y_pair
    place XMin1 $pair -0.395 $y_pair
    place XMin2 $pair 0.395 $y_pair
    place XMip2 $pair 1.745 $y_pair
    place XMdr $pair 3.095 $y_pair

    place XMnp $nmos -0.62 $y_nmos
    place XMnn $nmos 0.62 $y_nmos
    place XMpp $pmos -0.62 $y_pmos
    place XMpn $pmos 0.62 $y_pmos
    place XMrp $pre -1.62 $y_pre
    place XMrn $pre 1.62 $y_pre
    place XMrxp $pre -2.62 $y_pre
    place XMrxn $pre 2.62 $y_pre

    # Equaliser NAND above the n-well ring: its pfets share the drain eq, and its nfets form two
    # series stacks that meet on eq, each output gating one upper and one lower nfet.
    place XMep1 $eq_p -0.22 $y_eqp
    place XMep2 $eq_p 0.22 $y_eqp
    place XMen2 $eq_n -0.66 $y_eqn
    place XMen1 $eq_n -0.22 $y_eqn
    place XMen3 $eq_n 0.22 $y_eqn
    place XMen4 $eq_n 0.66 $y_eqn

    # Release delay above the p-tap rail, away from outp and outn: the long nfet across the whole
    # width, then the capacitor and a row of inverters whose drains face the next stage's gate.
    # The ready gate's pair stands past the end of the row, where its nfet meets the long nfet's
    # source.
    set x_cap -2.2
    set x_di 0.25
    set x_rs 1.25
    set x_rb 2.25
    set x_eq 3.25
    set x_ready 4.25
    place XMrs1 $long 0 $y_long
    place XMrc $cap $x_cap [expr {$y_nrow + 1.25}]
    place XMdi1 $eq_n $x_di [expr {$y_nrow + 0.21}]
    place XMrb1 $eq_n $x_rb [expr {$y_nrow + 0.21}]
    place XMeq1 $eq_n $x_eq [expr {$y_nrow + 0.21}]
    place XMrs3 $eq_n $x_ready [expr {$y_nrow + 0.21}]
    place XMdi2 $std_p $x_di [expr {$y_prow + 0.42}]
    place XMrs2 $pull_p $x_rs [expr {$y_prow + 0.5}]
    place XMrb2 $hvt_p $x_rb [expr {$y_prow + 0.42}]
    place XMeq2 $hvt_p $x_eq [expr {$y_prow + 0.42}]
    place XMrs4 $eq_p $x_ready [expr {$y_prow + 0.21}]

    # guard rings; their inner edges stay on local interconnect so that metal1 can cross
    ring -$ring_x 0 $ring_x $ring_n psd psc psub {b l r}
    ring -$ring_x $ring_p $ring_x $ring_top nsd nsc nwell {t l r}

    # tail gates joined under the shared drain, clk down to the bottom edge on metal3
    rect poly -0.06 0.56 0.06 0.89
    rect li -0.06 0.64 0.06 0.81
    rect m1 -0.365 0.61 0.365 0.84
    rect m1 -0.13 0.26 0.13 0.7
    via1 0 0.42
    via2 0 0.42
    rect m3 -0.15 -0.4 0.15 15.885

    # Tail sources out to the ring on one vss line, which screens the pair's gate straps from the
    # tail strap below it. The tail strap rises to the pair at x = 0, crossing both gate straps
    # alike, and at x = 2.6, clear of the inp straps.
    foreach s {-1 1} {
        rect m1 [expr {$s * 0.325}] 3.0 [expr {$s * 0.555}] 3.415
        rect m1 [expr {$s * 0.325}] 3.185 [expr {$s * $ring_x}] 3.415
    }
    via1 0 2.6 v h
    rect m2 -2.73 2.47 2.73 2.73
    rect m2 -0.13 2.47 0.13 5.26
    foreach s {-1 1} {
        via1 [expr {$s * 2.14}] 5.1
        rect m2 [expr {$s * 2.01}] 4.94 [expr {$s * 2.73}] 5.26
        rect m2 [expr {$s * 2.47}] 2.47 [expr {$s * 2.73}] 5.26
    }
    via1 0 5.1

    # Pair gates: inn joins the inner fingers at pad height, inp the outer ones below it. The inn
    # strap runs on past its pads to come near the length of the inp strap.
    rect m1 -0.81 4.51 0.81 4.74
    rect m1 -1.975 4.10 1.975 4.33
    foreach s {-1 1} {
        rect m1 [expr {$s * 1.515}] 4.10 [expr {$s * 1.975}] 4.74
    }
    via1 -0.65 4.215 h v
    via2 -0.65 4.215
    via1 0.65 4.625 h v
    via2 0.65 4.625

    # The inp strap is the longer and runs nearer the vss line, so inn gets a metal2 plate over the
    # ring's bottom strap, away from the tail and clk. Its length was set from the core's systematic
    # offset, which moves by about 0.75 mV a fF of load difference between inp and inn, because the
    # pair's own gate charge kicks both inputs at every clock edge. The plate leaves inn 0.08 fF
    # lighter, which offsets its stronger coupling to the pair's drains at pad height.
    via2 0.65 -0.12
    rect m2 0.51 -0.33 2.3 0.17
    rect m3 -0.8 -0.4 -0.5 4.79
    rect m3 0.5 -0.4 0.8 4.79

    # dummies tied to vss
    foreach s {-1 1} {
        rect m1 [expr {$s * $ring_x}] 4.51 [expr {$s * 2.865}] 4.74
        rect m1 [expr {$s * 3.605}] 7.9 [expr {$s * 3.375}] 8.18
        rect m1 [expr {$s * 2.815}] 7.9 [expr {$s * 2.585}] 8.18
        rect m1 [expr {$s * $ring_x}] 7.95 [expr {$s * 2.585}] 8.18
    }

    # Inner nodes: every pair drain runs up to the upper strap, and the two straps and the
    # links up to the latch are mirror images, so that xp and xn see the same wiring.
    foreach x {-1.35 -0.79 0.79 1.35} {
        rect m1 [expr {$x - 0.115}] 7.9 [expr {$x + 0.115}] [expr {$y_xn + 0.16}]
    }
    foreach x {-0.79 0.79 -0.39} { via1 $x $y_xp v h }
    foreach x {-1.35 1.35 0.39} { via1 $x $y_xn v h }
    rect m2 -2.53 [expr {$y_xp - 0.13}] 1.51 [expr {$y_xp + 0.13}]
    rect m2 -1.51 [expr {$y_xn - 0.13}] 2.53 [expr {$y_xn + 0.13}]
    foreach s {-1 1} {
        rect m1 [expr {$s * 0.285}] [expr {$y_xp - 0.16}] [expr {$s * 0.515}] [expr {$y_nmos - 1.0}]
        rect m2 [expr {$s * 2.53}] [expr {$y_xp - 0.13}] [expr {$s * 2.27}] [expr {$y_pmos + 0.46}]
        via1 [expr {$s * 2.4}] [expr {$y_pmos + 0.3}]
    }

    # Outputs: each drain link jogs out to clear the crossing strap's via on the gate link.
    foreach s {-1 1} {
        via1 [expr {$s * 0.84}] $y_nmos v h
        rect m2 [expr {$s * 1.23}] [expr {$y_nmos - 0.13}] [expr {$s * 0.84}] [expr {$y_nmos + 0.13}]
        rect m2 [expr {$s * 1.23}] [expr {$y_nmos - 0.13}] [expr {$s * 0.97}] [expr {$y_pmos + 0.46}]
        rect m1 [expr {$s * 0.765}] [expr {$y_nmos + 1.16}] [expr {$s * 0.475}] [expr {$y_pmos - 1.205}]
        via1 [expr {$s * 0.84}] [expr {$y_pmos + 0.3}]
        via1 [expr {$s * 1.4}] [expr {$y_pmos + 0.3}]
        rect m2 [expr {$s * 1.56}] [expr {$y_pmos + 0.14}] [expr {$s * 0.68}] [expr {$y_pmos + 0.46}]
    }

    # cross-coupling straps
    via1 0.62 $y_outp v h
    rect m2 -1.23 [expr {$y_outp - 0.13}] 0.78 [expr {$y_outp + 0.13}]
    via1 -0.62 $y_outn v h
    rect m2 -0.78 [expr {$y_outn - 0.13}] 1.23 [expr {$y_outn + 0.13}]

    # PMOS sources: latch pair up to the top edge, precharge down to the bottom edge
    strap -$ring_x $ring_p -1.84 $ring_p
    strap 1.84 $ring_p $ring_x $ring_p
    foreach s {-1 1} {
        via1 [expr {$s * 0.4}] [expr {$y_pmos + 0.75}]
        rect m2 [expr {$s * 0.5}] [expr {$y_pmos + 0.75}] [expr {$s * 0.3}] $ring_top
        via1 [expr {$s * 0.4}] $ring_top
        foreach x {1.84 2.84} {
            rect m1 [expr {$s * ($x - 0.115)}] $ring_p [expr {$s * ($x + 0.115)}] [expr {$y_pre - 0.5}]
        }
    }

    # precharge gates on one clk strap
    set y_clk [expr {$y_pre + 0.82}]
    rect m1 -2.765 [expr {$y_clk - 0.115}] 2.765 [expr {$y_clk + 0.115}]
    via1 0 $y_clk h v
    via2 0 $y_clk

    # NAND: well joined to the ring's, p-tap rail on top fed with vss from the p-tap ring
    rect nwell -0.9 16.2 0.9 17.25
    rect psd -3.9 [expr {$y_rail - 0.21}] 3.9 [expr {$y_rail + 0.21}]
    rect li -3.855 [expr {$y_rail - 0.085}] 3.855 [expr {$y_rail + 0.085}]
    rect psc -3.775 [expr {$y_rail - 0.085}] 3.775 [expr {$y_rail + 0.085}]
    rect mcon -3.775 [expr {$y_rail - 0.085}] 3.775 [expr {$y_rail + 0.085}]
    rect m1 -4.165 [expr {$y_rail - 0.25}] [expr {$x_ready + 0.45}] [expr {$y_rail + 0.25}]
    foreach s {-1 1} {
        via1 [expr {$s * $ring_x}] 11.5
        rect m2 [expr {$s * ($ring_x - 0.13)}] 11.34 [expr {$s * ($ring_x + 0.13)}] [expr {$y_rail + 0.16}]
        via1 [expr {$s * $ring_x}] $y_rail
    }

    # NAND sources to the rails, decided from both drains up to the release delay's first gate
    foreach s {-1 1} {
        rect m1 [expr {$s * 0.325}] $ring_top [expr {$s * 0.555}] $y_eqp
        rect m1 [expr {$s * 0.765}] $y_eqn [expr {$s * 0.995}] $y_rail
    }
    via1 0 $y_eqp
    via1 0 $y_eqn
    rect m2 -0.13 [expr {$y_eqp - 0.16}] 0.13 [expr {$y_gate + 0.16}]
    via1 0 $y_gate h v

    # NAND gates: outp on the left pfet and the right lower nfet, outn on their mirror images
    foreach x {-0.22 0.22} {
        rect poly [expr {$x - 0.075}] [expr {$y_eqp + 0.25}] [expr {$x + 0.075}] [expr {$y_eqn - 0.25}]
    }
    foreach x {-0.66 0.66} {
        rect poly [expr {$x - 0.075}] [expr {$y_outp_eq - 0.165}] [expr {$x + 0.075}] [expr {$y_eqn - 0.25}]
    }
    gate_contact -0.22 $y_outp_eq
    gate_contact 0.66 $y_outp_eq
    gate_contact 0.22 $y_outn_eq
    gate_contact -0.66 $y_outn_eq
    rect m1 -1.26 [expr {$y_outp_eq - 0.13}] 0.805 [expr {$y_outp_eq + 0.13}]
    rect m1 -0.805 [expr {$y_outn_eq - 0.13}] 1.26 [expr {$y_outn_eq + 0.13}]
    foreach s {-1 1} {
        rect m2 [expr {$s * 1.23}] [expr {$y_pmos + 0.46}] [expr {$s * 0.97}] [expr {$y_outn_eq + 0.16}]
    }
    via1 -1.1 $y_outp_eq h v
    via1 1.1 $y_outn_eq h v

    # Long nfet: its source up its right end to the ready gate's nfet, release up its left end to
    # the capacitor's gate
    rect m1 3.915 [expr {$y_long - 0.21}] 4.16 [expr {$y_nrow + 0.1}]
    set y_cap_gate [expr {$y_nrow + 2.775}]; # the generator's gate contact over the capacitor
    rect m1 -4.16 [expr {$y_long - 0.21}] -3.93 [expr {$y_cap_gate + 0.14}]
    rect m1 -4.16 [expr {$y_cap_gate - 0.12}] -3.0 [expr {$y_cap_gate + 0.14}]

    # Its gate is contacted once, under the drain of decided's inverter, so that the vss lines
    # of the row above can cross it anywhere else.
    rect poly [expr {$x_di + 0.315}] $y_long [expr {$x_di + 0.585}] $y_long_gate
    gate_contact [expr {$x_di + 0.45}] $y_long_gate
    rect m1 [expr {$x_di + 0.105}] [expr {$y_long_gate - 0.13}] [expr {$x_di + 0.335}] $y_nrow

    # nfet sources and the capacitor's diffusions down to the p-tap rail
    foreach x [list [expr {$x_cap - 1.395}] [expr {$x_cap + 1.395}]] {
        rect m1 [expr {$x - 0.115}] [expr {$y_rail + 0.08}] [expr {$x + 0.115}] [expr {$y_nrow + 0.1}]
    }
    foreach x [list $x_di $x_rb $x_eq] {
        rect m1 [expr {$x - 0.335}] [expr {$y_rail + 0.08}] [expr {$x - 0.105}] [expr {$y_nrow + 0.1}]
    }
    rect m1 [expr {$x_ready + 0.105}] [expr {$y_rail + 0.08}] [expr {$x_ready + 0.335}] [expr {$y_nrow + 0.1}]

    # n-well and n-tap rail of the pfet row, fed with vdd on metal2 from the n-well ring
    # The feed rises at x = 3.4 past the NAND and only then turns out past the row's end, to keep
    # it away from outn and from the row's own metal2, and its mirror image at x = -3.4 gives outp
    # the same coupling to vdd.
    set x_feed [expr {$x_ready + 0.85}]
    rect nwell -0.3 [expr {$y_prow - 0.22}] [expr {$x_feed + 0.35}] [expr {$y_tap + 0.39}]
    rect nsd 0.3 [expr {$y_tap - 0.21}] [expr {$x_feed + 0.17}] [expr {$y_tap + 0.21}]
    rect li 0.345 [expr {$y_tap - 0.085}] [expr {$x_feed + 0.125}] [expr {$y_tap + 0.085}]
    rect nsc 0.425 [expr {$y_tap - 0.085}] [expr {$x_feed + 0.045}] [expr {$y_tap + 0.085}]
    rect mcon 0.425 [expr {$y_tap - 0.085}] [expr {$x_feed + 0.045}] [expr {$y_tap + 0.085}]
    rect m1 -0.12 [expr {$y_tap - 0.25}] [expr {$x_feed + 0.17}] [expr {$y_tap + 0.25}]
    foreach x [list $x_di $x_rs $x_rb $x_eq] {
        rect m1 [expr {$x - 0.335}] [expr {$y_prow + 0.4}] [expr {$x - 0.105}] $y_tap
    }
    rect m1 [expr {$x_ready - 0.335}] [expr {$y_prow + 0.1}] [expr {$x_ready - 0.105}] $y_tap
    foreach s {-1 1} {
        via1 [expr {$s * 3.4}] $ring_top
        rect m2 [expr {$s * 3.27}] $ring_top [expr {$s * 3.53}] 19.81
    }
    rect m2 3.27 19.55 [expr {$x_feed + 0.13}] 19.81
    rect m2 [expr {$x_feed - 0.13}] 19.55 [expr {$x_feed + 0.13}] $y_tap
    via1 $x_feed $y_tap

    # Inverters: every drain runs from nfet to pfet, every gate is contacted on its source side
    # between the rows, and each drain feeds the next gate to the right.
    foreach x [list $x_di $x_rb $x_eq] {
        rect poly [expr {$x - 0.075}] [expr {$y_nrow + 0.3}] [expr {$x + 0.075}] [expr {$y_prow + 0.1}]
        rect m1 [expr {$x + 0.105}] [expr {$y_nrow + 0.1}] [expr {$x + 0.335}] [expr {$y_prow + 0.5}]
    }
    rect poly [expr {$x_rs - 0.075}] [expr {$y_gate - 0.165}] [expr {$x_rs + 0.075}] [expr {$y_prow + 0.1}]
    rect m1 [expr {$x_rs + 0.105}] [expr {$y_release_low - 0.13}] [expr {$x_rs + 0.335}] [expr {$y_prow + 0.5}]
    foreach x [list $x_di $x_rs $x_rb $x_eq $x_ready] {
        rect poly [expr {$x - 0.385}] [expr {$y_gate - 0.165}] [expr {$x + 0.075}] [expr {$y_gate + 0.165}]
        gate_contact [expr {$x - 0.25}] $y_gate
    }

    # Ready gate: one gate over both rows, the pfet's drain to release on a lower metal2 track that
    # passes under the row's gates, ready up to the top edge
    rect poly [expr {$x_ready - 0.075}] [expr {$y_nrow + 0.3}] [expr {$x_ready + 0.075}] [expr {$y_prow + 0.1}]
    rect m1 [expr {$x_ready + 0.105}] [expr {$y_release_low - 0.13}] [expr {$x_ready + 0.335}] [expr {$y_prow + 0.32}]
    via1 [expr {$x_rs + 0.22}] $y_release_low h v
    via1 [expr {$x_ready + 0.22}] $y_release_low h v
    rect m2 [expr {$x_rs + 0.09}] [expr {$y_release_low - 0.13}] [expr {$x_ready + 0.35}] [expr {$y_release_low + 0.13}]
    via1 [expr {$x_ready - 0.25}] $y_gate v h
    rect m2 [expr {$x_ready - 0.38}] [expr {$y_gate - 0.13}] [expr {$x_ready - 0.12}] $y_edge
    foreach x [list $x_di $x_rs $x_rb] {
        rect m1 [expr {$x + 0.105}] [expr {$y_gate - 0.13}] [expr {$x + 0.895}] [expr {$y_gate + 0.13}]
    }

    # release from the capacitor's gate over to the pull-up's drain, eq up to the top edge
    via1 -1.6 $y_cap_gate
    rect m2 -1.73 [expr {$y_release - 0.13}] -1.47 $y_cap_gate
    rect m2 -1.73 [expr {$y_release - 0.13}] [expr {$x_rs + 0.35}] [expr {$y_release + 0.13}]
    via1 [expr {$x_rs + 0.22}] $y_release
    via1 [expr {$x_eq + 0.22}] [expr {$y_prow + 0.42}]
    rect m2 [expr {$x_eq + 0.09}] [expr {$y_prow + 0.3}] [expr {$x_eq + 0.35}] $y_edge

    # labels
    pin vdd metal1 -1 [expr {$ring_top - 0.115}] 1 [expr {$ring_top + 0.115}] 1
    pin vss metal1 -1 -0.115 1 0.115 2
    pin clk metal3 -0.15 -0.4 0.15 -0.1 3
    pin inp metal3 -0.8 -0.4 -0.5 -0.1 4
    pin inn metal3 0.5 -0.4 0.8 -0.1 5
    pin outp metal2 -1.23 10.8 -0.97 11.8 6
    pin outn metal2 0.97 10.8 1.23 11.8 7
    pin eq metal2 [expr {$x_eq + 0.09}] [expr {$y_edge - 0.3}] [expr {$x_eq + 0.35}] $y_edge 8
    pin ready metal2 [expr {$x_ready - 0.38}] [expr {$y_edge - 0.3}] [expr {$x_ready - 0.12}] $y_edge 9
    pin xp metal2 -0.3 [expr {$y_xp - 0.13}] 0.3 [expr {$y_xp + 0.13}]
    pin xn metal2 -0.3 [expr {$y_xn - 0.13}] 0.3 [expr {$y_xn + 0.13}]
    pin decided metal2 -0.13 19.6 0.13 19.9
    pin release metal2 -1.0 [expr {$y_release - 0.13}] -0.6 [expr {$y_release + 0.13}]
}

source [file join [file dirname [info script]] save.tcl]
draw_and_save strongarm
