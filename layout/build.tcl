# Bulseg drawn core: the entry. From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# writes build/layout/CELL.mag and CELL.gds for the leaf cells, the rows and the array (and the
# .mag of the controllers and of the generators' device cells that they use). Exits 1 on an error.

set here [file normalize [file dirname [info script]]]
units microns
snap internal
drc off
file mkdir build/layout
foreach f [glob -nocomplain build/layout/*.mag build/layout/*.gds] { file delete $f }
cd build/layout

if {[catch {
    source [file join $here rows.tcl]
    draw_cam10t
    draw_tie cam_tie1 VDD
    draw_tie cam_tie0 VSS
    draw_ctrls
    draw_row cam_row word
    draw_row replica_row replica
    draw_array
    # each cell with its outline's size; then every cell, the generators' ones too, so that
    # each .mag reads back whole
    foreach c {cam10t cam_tie1 cam_tie0 cam_row replica_row cam_array} {
        load $c
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        puts [format "layout %-12s %8.3f x %7.3f um  %10.2f um2" $c \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
        gds write $c.gds
    }
    writeall force
} err]} {
    puts "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
