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

# A script's closing: its draw procedure run in the top cell, then the cell saved and Magic left.
# Magic returns 0 after a Tcl error, so on an error nothing is written and make finds no views.
proc draw_and_save {top} {
    load $top
    units internal
    box values 0 0 0 0
    if {[catch {draw} message]} {
        puts stderr "$top: $message"
        quit -noprompt
    }
    save_with_prefix $top
    quit -noprompt
}
