# Bulseg drawn core: shared drawing helpers and the row plan.
# Sourced by layout/cells.tcl, layout/rows.tcl, layout/ctrl.tcl and layout/build.tcl.
# All coordinates are in um, on the kit's 5 nm grid.
#
# Row plan (every row, the replica included; rows abut bottom to top, never mirrored):
#   row_pitch  height of a row: of cam10t, cam_tie1, cam_tie0, ml_ctrl and replica_ctrl.
#   met1       runs in columns: BL, BLB, SL, SLB (0.14 wide) through all 17 rows (BL and BLB
#              through the 16 word rows), and each cell's short T and B risers (0.26 wide).
#   met2       runs along the row, one track for each net, centred on these y:
#                VDD  0.34 (rail 0.40 wide, over the cells' n-well and ntaps)
#                VSSS 2.44 (storage VSS, 0.26 wide; a VSS net, tied to VSS at the row's ends)
#                WL   2.925 (0.14 wide)
#                VG 3.325   C1 3.725   M2 4.125   C2 4.525   C3 4.925   M1 5.325
#              (0.14 wide, with 0.32 x 0.26 pads at the vias; M2 crosses the compare strip and VG
#              runs just under it, so that a NOR bit's risers are little more than its contacts,
#              and over bits 4 to 15 no track runs next to M2)
#                VSS  5.795 (rail 0.40 wide, over the ptaps)
#              A controller meets these tracks at its right edge with met2 pins at the same y
#              (M2 is M2R in the replica row). Its PREB and VDDML run up it on met2, the height
#              of the row, so that they join from row to row. The replica's VDDML stops 0.3 um
#              short of its bottom edge, since it is the array's VDDMLR, apart from the words'.
#   li1        local wiring inside the cells only. met3 and above are free.
#   n-well     the cells' n-well (VDD) spans y 0 to 1.6 along the row; the controllers' n-well
#              (VDDML) must stay apart from it: the row leaves ctrl_sep um between a controller's
#              right edge and bit 0, so a controller's n-well may reach its own right edge.

set row_pitch 6.1

# width of cam10t and the tie cells; the gap between a controller and bit 0 (ctrl_sep, which
# is not ctrl.tcl's own ctrl_gap)
set cell_w 3.05
set ctrl_sep 1.3

# met2 track centres (um from the row's bottom edge) and widths
array set track_y {VDD 0.34 VSSS 2.44 WL 2.925 VG 3.325 C1 3.725 M2 4.125 C2 4.525 C3 4.925 M1 5.325 VSS 5.795}
array set track_w {VDD 0.40 VSSS 0.26 WL 0.14 VG 0.14 C1 0.14 M2 0.14 C2 0.14 C3 0.14 M1 0.14 VSS 0.40}
# met1 column width
set col_w 0.14

# ---------------------------------------------------------------- helpers

# snap a coordinate to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint LAYER over the rectangle x1 y1 x2 y2 (um, any corner order)
proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# rectangle of width W and height H centred on x y
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# a port label on LAYER over the rectangle, with its port index; the rectangle is painted
# in the edit cell too, so that the label sits on its own cell's metal
proc port_label {name layer x1 y1 x2 y2 index {class inout} {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# met1-met2 via centred on x y (0.26 um square: cut and enclosures), with a met2 pad that
# reaches 0.03 um further along x (a row track); the met1 under it is the caller's
proc via1_at {x y} {
    crect metal2 $x $y 0.32 0.26
    crect via1 $x $y 0.26 0.26
}

# start a fresh, empty cell and make it the edit cell (a copy in memory or on disk is emptied)
proc new_cell {name} {
    load $name -silent
    select top cell
    set b [box values]
    if {[lindex $b 2] > [lindex $b 0] || [lindex $b 3] > [lindex $b 1]} {
        select area
        catch {delete}
        erase *
        erase labels
    }
    select clear
    catch {property FIXED_BBOX ""}
    box values 0 0 0 0
}

# the outline of the edit cell, W by H um from its origin (the abutment box)
proc set_outline {w h} {
    property FIXED_BBOX "0 0 [g $w] [g $h]"
}

# place CELL with its lower left corner at x y, instance NAME
proc place {cell name x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child ll
    identify $name
    return $name
}
