# Saving a drawn cell, shared by the layout scripts

# Generated cells are named alike in every cell's session, so they take the cell's prefix before
# the cell and its own generated cells are written.
proc save_with_prefix {top} {
    set cells $top
    foreach cell [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cell]} {
            cellname rename $cell ${top}_$cell
            lappend cells ${top}_$cell
        }
    }
    writeall force {*}$cells
    gds write $top
}
