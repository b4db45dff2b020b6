# Preamplifier layout, drawn from the kit's device generators

load preamp
drc off
box values 0 0 0 0

# Coordinates are in um. Devices are placed by their centre, and the gencells keep the
# gate contacts at both ends, so every device is symmetric about its origin.

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    box_um [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    box_um [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc device {name model x y params} {
    set p [sky130::${model}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    dict set p guard 0
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    # box values come in internal units of 5 nm
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) * 0.0025}]
    set half_height [expr {($y2 - $y1) * 0.0025}]
    move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    select clear
}

# A device with its gate contact at one end only is placed by the centre of its gate.
proc device_by_gate {name model x y params} {
    set p [sky130::${model}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    dict set p guard 0
    set cell [magic::gencell_makecell sky130::$model {*}$p]
    load $cell
    select top cell
    select area nmos
    # select bbox answers in internal units of 5 nm
    lassign [select bbox] x1 y1 x2 y2
    load preamp
    getcell $cell child 0 0 parent [format %.3fum [expr {$x - ($x1 + $x2) / 400.0}]] \
        [format %.3fum [expr {$y - ($y1 + $y2) / 400.0}]]
    identify $name
    select clear
}

proc via3 {x y} {
    box_um [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Tap strip on a centre line (kind n or p), with licon, mcon and metal1 along it.
# The contacts stop 0.3 um short of the ends so that the cuts of a ring's corners keep apart.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]]
    } else {
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]]
    }
    rect ${kind}sc {*}$cut
    rect mcon {*}$cut
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1
    tap $kind $x1 $y2 $x2 $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Row centres
set yt 0.0
set yp -6.2
set y1 -17.2
set y2 -29.2
set yl1 -39.4
set yl2 -44.8
set yb -49.5
set ye -52.9
set yr -54.6
set top [expr {$yt + 3.3}]
set bottom [expr {$yr - 0.3}]

# Source and drain strips of a nf=1 device sit at +-0.645 um (l = 1), +-1.145 um (l = 2)
# or +-0.22 um (l = 0.15) from its centre. Every transistor has its drain on the left, except
# on the right-hand side of the output stage, which mirrors the left.

# Tail units, the bleed reference and the followers' half units, one row between dummies
set tail_units {MTD1 -11 MSP -9 MT1 -7 MT2 -5 MT3 -3 MT4 -1 MBR 1 MT5 3 MT6 5 MTD3 7 MSN 9 MTD2 11}
foreach {name x} $tail_units {
    set w [expr {[string match MS? $name] ? 2 : 4}]
    device $name sky130_fd_pr__pfet_01v8 $x $yt [list w $w l 1]
}
hwire m2 [expr {$yt + 1.2}] -7.85 4.55
hwire m2 $yt -11.9 11.9
foreach {name x} $tail_units {
    switch -glob $name {
        MTD* {
            rect m1 [expr {$x - 0.76}] [expr {$yt + 1.8}] [expr {$x + 0.76}] [expr {$yt + 3.0}]
        }
        MS? {
            set side [expr {$x < 0 ? -1 : 1}]
            via1 [expr {$x + $side * 0.645}] [expr {$yt - 0.6}]
            via1 [expr {$x - $side * 0.645}] $yt
        }
        MBR {
            via1 [expr {$x - 0.645}] [expr {$yt - 1.2}]
            via1 [expr {$x + 0.645}] $yt
        }
        default {
            via1 [expr {$x - 0.645}] [expr {$yt + 1.2}]
            via1 [expr {$x + 0.645}] $yt
        }
    }
}

# vbp to the tail gates, passing under the dummy at 7 to reach MSN
# vbp rises to the top edge left of the tail bus, so that it crosses only vdd.
rect m1 -9.13 [expr {$yt - 2.435}] 5.48 [expr {$yt - 2.205}]
rect m1 -9.13 [expr {$yt - 2.435}] -8.87 [expr {$yt - 1.205}]
rect m1 5.22 [expr {$yt - 3.115}] 5.48 [expr {$yt - 2.205}]
rect m1 5.22 [expr {$yt - 3.115}] 9.13 [expr {$yt - 2.885}]
rect m1 8.87 [expr {$yt - 3.115}] 9.13 [expr {$yt - 1.205}]
via1 -8.2 [expr {$yt - 2.32}]
via2 -8.2 [expr {$yt - 2.32}]
vwire m3 -8.2 [expr {$yt - 2.32}] $top

# Supply rail and well tap
tap n -12.0 [expr {$yt + 3.0}] 12.0 [expr {$yt + 3.0}]
rect m1 -12.1 [expr {$yt + 2.7}] 12.1 [expr {$yt + 3.3}]

# Power-down switch, sources to the tail and drains to common
device MPD sky130_fd_pr__pfet_01v8_hvt -2 $yp {w 5 l 0.15 nf 4}
hwire m2 [expr {$yp + 1.0}] -3.16 -0.84
foreach x {-2.96 -2.0 -1.04} {
    via1 $x [expr {$yp + 1.0}]
}
# The tail drop keeps near the axis, clear of inp.
via2 -1.0 [expr {$yp + 1.0}]
via2 -1.0 [expr {$yt + 1.2}]
vwire m3 -1.0 [expr {$yp + 1.0}] [expr {$yt + 1.2}]
hwire m2 [expr {$yp - 1.0}] -2.68 0.2
foreach x {-2.48 -1.52} {
    via1 $x [expr {$yp - 1.0}]
}
via2 0 [expr {$yp - 1.0}]

# The fingers' gate contacts alternate between top and bottom, so a loop joins them.
rect m1 -3.6 [expr {$yp + 2.705}] -1.135 [expr {$yp + 2.935}]
rect m1 -10.03 [expr {$yp - 2.935}] 10.03 [expr {$yp - 2.705}]
rect m1 -3.6 [expr {$yp - 2.935}] -3.35 [expr {$yp + 2.935}]

# Bleed switch, its gate on the power-down loop
device MBS sky130_fd_pr__pfet_01v8_hvt 2 $yp {w 2 l 0.15}
rect m1 1.855 [expr {$yp - 2.935}] 2.145 [expr {$yp - 1.205}]
rect m1 1.7 [expr {$yp + 1.205}] 2.3 [expr {$yp + 1.435}]

# bleed_ref from the reference unit, bleed_gate off to the sinks
via1 0.355 [expr {$yt - 1.2}]
vwire m2 0.355 [expr {$yp + 0.5}] [expr {$yt - 1.2}]
hwire m2 [expr {$yp + 0.5}] 0.155 1.89
via1 1.76 [expr {$yp + 0.5}]
via1 2.24 [expr {$yp - 0.5}]
via2 2.24 [expr {$yp - 0.5}]
via3 2.24 [expr {$yp - 0.5}]
rect m3 1.99 [expr {$yp - 0.75}] 2.49 [expr {$yp - 0.25}]

# amp_pd port, the mirror image of vbp about the inputs
# It joins the power-down loop through the top gate contact of MWN, above the end of outn, so
# that the two outputs see it alike.
via1 8.2 [expr {$yp + 1.32}]
via2 8.2 [expr {$yp + 1.32}]
vwire m3 8.2 [expr {$yp + 1.32}] $top
rect m1 8.07 [expr {$yp + 1.205}] 9.885 [expr {$yp + 1.435}]

# Output switches, shift_p and shift_n from the half units above, gates on the power-down loop
foreach {name side} {MWP -1 MWN 1} {
    set x [expr {$side * 9.885}]
    device $name sky130_fd_pr__pfet_01v8_hvt $x $yp {w 2 l 0.15}
    rect m1 [expr {$x - 0.145}] [expr {$yp - 2.935}] [expr {$x + 0.145}] [expr {$yp - 1.205}]
    rect m1 [expr {$x - 0.3}] [expr {$yp + 1.205}] [expr {$x + 0.3}] [expr {$yp + 1.435}]
    vwire m2 [expr {$side * 9.645}] [expr {$yp + 0.5}] [expr {$yt - 0.6}]
    via1 [expr {$side * 9.645}] [expr {$yp + 0.5}]
    via1 [expr {$side * 10.125}] [expr {$yp - 0.5}]
    via2 [expr {$side * 10.125}] [expr {$yp - 0.5}]
}

rect nwell -12.4 [expr {$yp - 3.3}] 12.4 [expr {$yt + 3.4}]

# Input pair, ABBA over BAAB with a dummy at each end of a row
# A is XMinp (gate inp, drain load_n), B is XMinn (gate inn, drain load_p).
set pair_rows [list \
    $y1 {MPDUM1 -5 MINP1 -3 MINN1 -1 MINN2 1 MINP2 3 MPDUM2 5} [expr {$y1 + 2.5}] [expr {$y1 - 2.5}] \
    $y2 {MPDUM3 -5 MINN3 -3 MINP3 -1 MINP4 1 MINN4 3 MPDUM4 5} [expr {$y2 - 2.5}] [expr {$y2 + 2.5}]]
foreach {y row load_p_y load_n_y} $pair_rows {
    foreach {name x} $row {
        device $name sky130_fd_pr__pfet_01v8_lvt $x $y {w 10 l 1}
        switch -glob $name {
            MPDUM* {
                rect m1 [expr {$x - 0.76}] [expr {$y + 4.8}] [expr {$x + 0.76}] [expr {$y + 5.435}]
                rect m1 [expr {$x - 0.76}] [expr {$y - 5.435}] [expr {$x + 0.76}] [expr {$y - 4.8}]
                set side [expr {$x < 0 ? -1 : 1}]
                rect m1 [expr {min($x + $side * 0.53, $side * 6.4)}] [expr {$y - 4.5}] \
                    [expr {max($x + $side * 0.53, $side * 6.4)}] [expr {$y + 4.5}]
            }
            MINP* {
                via1 [expr {$x - 0.645}] $load_n_y
                via1 [expr {$x + 0.645}] $y
                via1 $x [expr {$y + 5.32}]
            }
            MINN* {
                via1 [expr {$x - 0.645}] $load_p_y
                via1 [expr {$x + 0.645}] $y
                via1 $x [expr {$y - 5.32}]
            }
        }
    }
    # One load track in each row spans only the middle pair of fingers, the two short ones mirror
    # each other, and each side's tracks cross two of the other side's drains in all.
    hwire m2 $y -3.85 3.85
    if {$y == $y1} {
        hwire m2 $load_p_y -2.2 1.85
        hwire m2 $load_n_y -3.85 3.85
    } else {
        hwire m2 $load_p_y -3.85 3.85
        hwire m2 $load_n_y -1.85 2.2
    }
    hwire m2 [expr {$y + 5.32}] -4.2 3.2
    hwire m2 [expr {$y - 5.32}] -3.2 4.2
    via2 -4 [expr {$y + 5.32}]
    via2 4 [expr {$y - 5.32}]
    via2 0 $y
    via2 -2 $load_p_y
    via2 2 $load_n_y
}

# Inputs, common and the loads on metal3
vwire m3 -4 [expr {$y2 - 5.32}] $top
vwire m3 4 [expr {$y2 - 5.32}] $top
vwire m3 0 $y2 [expr {$yp - 1.0}]
vwire m3 -2 [expr {$yb + 0.6}] [expr {$y1 + 2.5}]
vwire m3 2 [expr {$yb + 0.6}] [expr {$y1 + 2.5}]

# Pair well with its vdd ring, and the substrate ring around it
rect nwell -6.7 [expr {$y2 - 6.3}] 6.7 [expr {$y1 + 6.3}]
ring n -6.4 [expr {$y2 - 6.0}] 6.4 [expr {$y1 + 6.0}]
ring p -7.35 [expr {$y2 - 7.0}] 7.35 [expr {$y1 + 7.0}]
foreach side {-1 1} {
    via1 [expr {$side * 5.5}] [expr {$y1 + 6.0}]
    hwire m2 [expr {$y1 + 6.0}] [expr {min($side * 5.37, $side * 11.9)}] [expr {max($side * 5.37, $side * 11.9)}]
    vwire m2 [expr {$side * 11.7}] [expr {$y1 + 6.0}] [expr {$yt + 3.0}]
    via1 [expr {$side * 11.7}] [expr {$yt + 3.0}]
}

# Source followers beside the pair, each in its own well with an n-tap on its source
# Gates on load_p and load_n from the metal3 of the loads, sources on outp and outn down to the
# bottom edge, drains to the substrate ring.
set yf -18.27
foreach {name side} {MFP -1 MFN 1} {
    set x [expr {$side * 9.48}]
    device $name sky130_fd_pr__pfet_01v8_lvt $x $yf {w 4 l 1}
    set source [expr {$x + $side * 0.645}]
    set drain [expr {$x - $side * 0.645}]
    set body [expr {$side * 10.79}]
    tap n $body [expr {$yf - 2.0}] $body [expr {$yf + 2.0}]
    rect nwell [expr {min($side * 11.1, $side * 8.51)}] [expr {$yf - 2.5}] \
        [expr {max($side * 11.1, $side * 8.51)}] [expr {$yf + 2.5}]
    rect m1 [expr {min($body, $source)}] [expr {$yf + 0.8}] [expr {max($body, $source)}] [expr {$yf + 1.2}]
    rect m1 [expr {min($drain, $side * 7.35)}] [expr {$yf - 0.2}] [expr {max($drain, $side * 7.35)}] [expr {$yf + 0.2}]
    via1 $source $yf
    via2 $source $yf
    vwire m3 $source $bottom [expr {$yp - 0.5}]
    set gate [expr {$yf + 2.32}]
    via1 $x $gate
    hwire m2 $gate [expr {min($x, $side * 2)}] [expr {max($x, $side * 2)}]
    via2 [expr {$side * 2}] $gate
}

# Diode loads and cross-coupled pair as a cross-quad (dp xp xn dn over dn xn xp dp)
# Each row: device, x, width, drain net, gate net. Gate lines sit on the wide devices' contacts.
set load_rows [list \
    $yl1 1 {MNDUM1 -5 3.5 - - MDP1 -3 3.5 load_p load_p MXP1 -1 2.5 load_p load_n \
            MXN1 1 2.5 load_n load_p MDN1 3 3.5 load_n load_n MNDUM2 5 3.5 - -} \
    $yl2 -1 {MNDUM3 -5 3.5 - - MDN2 -3 3.5 load_n load_n MXN2 -1 2.5 load_n load_p \
            MXP2 1 2.5 load_p load_n MDP2 3 3.5 load_p load_p MNDUM4 5 3.5 - -}]
foreach {y dir row} $load_rows {
    set track(load_p) [expr {$y + 0.8}]
    set track(load_n) [expr {$y - 0.8}]
    if {$dir > 0} {
        set line(load_p) [expr {$y + 2.07}]
        set line(load_n) [expr {$y + 2.77}]
    } else {
        set line(load_n) [expr {$y - 2.07}]
        set line(load_p) [expr {$y - 2.77}]
    }
    foreach {name x w drain gate} $row {
        device $name sky130_fd_pr__nfet_01v8_lvt $x $y [list w $w l 1]
        if {$drain eq "-"} {
            # dummy tied into the middle rail
            set near [expr {$y - $dir * 1.6}]
            set far [expr {$yl1 - 2.5}]
            if {$dir < 0} {
                set far [expr {$yl2 + 2.5}]
            }
            rect m1 [expr {$x - 0.76}] [expr {min($near, $far)}] [expr {$x + 0.76}] [expr {max($near, $far)}]
            continue
        }
        via1 [expr {$x - 0.645}] $track($drain)
        via1 [expr {$x + 0.645}] $y
        set pad [expr {$y + $dir * ($w / 2 + 0.32)}]
        rect m1 [expr {$x - 0.13}] [expr {min($pad, $line($gate))}] [expr {$x + 0.13}] [expr {max($pad, $line($gate))}]
        via1 $x $line($gate)
    }
    # Each track stops at its last drain, so it crosses the other side's strips only where it must.
    if {$dir > 0} {
        hwire m2 $track(load_p) -3.85 -1.45
        hwire m2 $track(load_n) 0.2 2.55
    } else {
        hwire m2 $track(load_p) -2.2 2.55
        hwire m2 $track(load_n) -3.85 2.2
    }
    hwire m2 $y -8.8 8.8
    via2 -2 $track(load_p)
    via2 2 $track(load_n)
    via2 -2 $line(load_p)
    via2 2 $line(load_n)
}
# Gate lines across their two contacts and the load's metal3
hwire m2 [expr {$yl1 + 2.07}] -3.2 1.2
hwire m2 [expr {$yl1 + 2.77}] -1.2 3.2
hwire m2 [expr {$yl2 - 2.07}] -3.2 2.2
hwire m2 [expr {$yl2 - 2.77}] -2.2 3.2

# Substrate rail between the load rows
tap p -8.4 [expr {$yl1 - 2.7}] 8.4 [expr {$yl1 - 2.7}]
rect m1 -8.8 [expr {$yl1 - 3.0}] 8.8 [expr {$yl1 - 2.4}]

# Bleed sinks beside their reference diode (dummy bp bd bn dummy)
device MBDUM1 sky130_fd_pr__nfet_01v8 -6 $yb {w 2 l 2}
device MBP sky130_fd_pr__nfet_01v8 -3 $yb {w 2 l 2}
device MBD sky130_fd_pr__nfet_01v8 0 $yb {w 1 l 2}
device MBN sky130_fd_pr__nfet_01v8 3 $yb {w 2 l 2}
device MBDUM2 sky130_fd_pr__nfet_01v8 6 $yb {w 2 l 2}
foreach x {-6 6} {
    rect m1 [expr {$x - 1.26}] [expr {$yb - 1.8}] [expr {$x + 1.26}] [expr {$yb - 0.8}]
}
hwire m2 $yb -8.8 8.8
foreach x {-1.855 1.145 1.855} {
    via1 $x $yb
}

# bp and bn drains, mirrored
foreach side {-1 1} {
    via1 [expr {$side * 4.145}] [expr {$yb + 0.6}]
    hwire m2 [expr {$yb + 0.6}] [expr {min($side * 4.3, $side * 1.86)}] [expr {max($side * 4.3, $side * 1.86)}]
    via2 [expr {$side * 2}] [expr {$yb + 0.6}]
}

# bleed_gate joins the diode's drain and the three gates along their lower contacts, which keeps
# it away from the load lines above the row.
rect m1 -3.98 [expr {$yb - 1.435}] 3.98 [expr {$yb - 1.205}]
rect m1 -0.98 [expr {$yb - 1.435}] 0.98 [expr {$yb - 0.705}]
rect m1 -1.26 [expr {$yb - 1.435}] -0.5 [expr {$yb - 0.3}]

# bleed_gate runs up the axis on metal4 from the diode's lower gate contact, so load_p and
# load_n, inp and inn, outp and outn all see it alike.
via1 0 [expr {$yb - 0.82}]
via2 0 [expr {$yb - 0.82}]
via3 0 [expr {$yb - 0.82}]
rect m3 -0.25 [expr {$yb - 1.07}] 0.25 [expr {$yb - 0.57}]
vwire m4 0 [expr {$yb - 0.82}] [expr {$yp - 0.3}]
hwire m4 [expr {$yp - 0.5}] -0.2 2.4

# vss shield on metal3 between the load lines, from the bleed row up to the pair
foreach y [list $yb $yl2 $yl1] {
    via2 0 $y
}
vwire m3 0 [expr {$yb - 0.19}] [expr {$y2 - 1.0}]

# Equaliser between the load lines, gate contact at the bottom towards the eq port
# Drain and source leave upwards as mirror images, to load_p on the left and load_n on the right.
set eq_width 0.7
device_by_gate MEQ sky130_fd_pr__nfet_01v8 0 $ye [list w $eq_width l 0.15 topc 0]
set exit [expr {$ye + $eq_width / 2 + 0.4}]
foreach side {-1 1} {
    rect m1 [expr {min($side * 0.105, $side * 0.335)}] $ye [expr {max($side * 0.105, $side * 0.335)}] [expr {$exit + 0.13}]
    rect m1 [expr {min($side * 0.105, $side * 2.18)}] [expr {$exit - 0.13}] [expr {max($side * 0.105, $side * 2.18)}] [expr {$exit + 0.13}]
    via1 [expr {$side * 2}] $exit
    via2 [expr {$side * 2}] $exit
    vwire m3 [expr {$side * 2}] $exit [expr {$yb + 0.6}]
}
set gate [expr {$ye - $eq_width / 2 - 0.275}]
rect m1 -0.145 [expr {$gate - 0.45}] 0.145 $gate
via1 0 [expr {$gate - 0.45}]
via2 0 [expr {$gate - 0.45}]
vwire m3 0 $bottom [expr {$gate - 0.45}]

# Bottom rails and the vss straps
tap p -8.4 [expr {$yb - 2.0}] 8.4 [expr {$yb - 2.0}]
rect m1 -8.8 [expr {$yb - 2.3}] 8.8 [expr {$yb - 1.7}]
tap p -8.4 $yr 8.4 $yr
rect m1 -8.8 [expr {$yr - 0.3}] 8.8 [expr {$yr + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * 8.6}]
    rect m1 [expr {min($side * 7.35, $side * 8.8)}] [expr {$y2 - 7.115}] [expr {max($side * 7.35, $side * 8.8)}] [expr {$y2 - 6.885}]
    vwire m2 $x $yr [expr {$y2 - 7.0}]
    via1 $x [expr {$y2 - 7.0}]
    via1 $x [expr {$yl1 - 2.7}]
    via1 $x [expr {$yb - 2.0}]
    via1 $x $yr
}

# Ports and probed nets
proc pin {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
}
pin vdd metal1 -8.6 [expr {$yt + 2.8}] -7.6 [expr {$yt + 3.2}]
pin vss metal1 -8.6 [expr {$yr - 0.2}] -7.6 [expr {$yr + 0.2}]
pin inp metal3 -4.2 [expr {$top - 0.4}] -3.8 $top
pin inn metal3 3.8 [expr {$top - 0.4}] 4.2 $top
pin vbp metal3 -8.4 [expr {$top - 0.4}] -8.0 $top
pin amp_pd metal3 8.0 [expr {$top - 0.4}] 8.4 $top
pin eq metal3 -0.2 $bottom 0.2 [expr {$bottom + 0.4}]
pin outp metal3 -10.325 $bottom -9.925 [expr {$bottom + 0.4}]
pin outn metal3 9.925 $bottom 10.325 [expr {$bottom + 0.4}]
set index 1
foreach name {vdd vss inp inn vbp amp_pd eq outp outn} {
    select clear
    findlabel $name
    port make $index
    incr index
}
select clear
pin common metal3 -0.2 [expr {$y1 - 1.0}] 0.2 [expr {$y1 + 1.0}]
pin tail metal2 -7.0 [expr {$yt + 1.0}] -6.0 [expr {$yt + 1.4}]
pin load_p metal3 -2.2 [expr {$y2 - 1.0}] -1.8 [expr {$y2 + 1.0}]
pin load_n metal3 1.8 [expr {$y2 - 1.0}] 2.2 [expr {$y2 + 1.0}]

source [file join [file dirname [info script]] save.tcl]
save_with_prefix preamp
quit -noprompt
