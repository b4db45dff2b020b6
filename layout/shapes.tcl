# Small shapes shared by the layout scripts, in um through each script's own rect

# poly contact brought up to metal1
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.185}] [expr {$x + 0.085}] [expr {$y + 0.185}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# metal1 track in the channel between two x positions
proc track {y x1 x2} { rect m1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}] }

# tap under a rail, contacted along its length
proc rail_tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.125}]
    set cx2 [expr {$x2 - 0.125}]
    set cy1 [expr {$y1 + 0.125}]
    set cy2 [expr {$y2 - 0.125}]
    rect li [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
}
