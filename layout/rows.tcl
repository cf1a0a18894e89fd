# Bulseg drawn core: cam_row, replica_row and cam_array.
#
# A row, left to right: its controller (ml_ctrl or replica_ctrl), a gap of ctrl_sep that keeps
# the controller's n-well (VDDML) apart from the cells' (VDD), bits 0 to 15 abutted, and an end
# strip with two met1 straps the height of the row: VSS (joining the storage VSS track and the
# VSS rail) and VDD. The straps and the columns abut from row to row in the array.
# Row-direction nets are met2 tracks (lib.tcl): the NAND chain C1 C2 C3 M1 over bits 0 to 3,
# M2 and VG over the whole row. A via1 joins each cell's T and B risers to their nets.

source [file join [file dirname [info script]] cells.tcl]

set end_w 0.8                 ;# the end strip: VSS strap at +0.2, VDD strap at +0.6

# the controller, from layout/ctrl.tcl when it exists (and no_ctrl is not set, for trials);
# else an empty stand-in of this width
set ctrl_stub_w 10.0
set ctrl_src [file join [file dirname [info script]] ctrl.tcl]
if {[file exists $ctrl_src] && ![info exists no_ctrl]} { source $ctrl_src }

# read the port labels of a saved cell: dict NAME -> {layer x1 y1 x2 y2} in um
proc mag_labels {cell} {
    set f [open $cell.mag]
    set pins [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l x1 y1 x2 y2 n] ||
            [regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l x1 y1 x2 y2 n]} {
            # .mag coordinates are in internal units (5 nm) under "magscale 1 2"
            dict set pins $n [list $l [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $f
    return $pins
}

# the controller cell of a row kind, as drawn: {name width pins}; the width is its outline's
# (FIXED_BBOX) or else its paint's right edge
proc row_ctrl_info {kind} {
    set name [expr {$kind eq "word" ? "ml_ctrl" : "replica_ctrl"}]
    load $name
    if {[catch {property FIXED_BBOX} fb] == 0 && [llength $fb] == 4} {
        set w [lindex $fb 2]
    } else {
        select top cell
        set w [lindex [box values] 2]
        select clear
    }
    return [list $name $w [mag_labels $name]]
}

# the controller cell for a row kind; draws it (or its stand-in) and returns {name width pins}
proc row_ctrl_cell {kind} {
    global ctrl_stub_w row_pitch track_y
    set name [expr {$kind eq "word" ? "ml_ctrl" : "replica_ctrl"}]
    set proc_name [expr {$kind eq "word" ? "draw_ml_ctrl" : "draw_replica_ctrl"}]
    if {[llength [info commands $proc_name]] > 0} {
        $proc_name
        load $name
        save $name
    } else {
        # stand-in: an outline and met2 pins, the row's nets at the track heights on its right edge
        new_cell $name
        set w $ctrl_stub_w
        set i 1
        set m2 [expr {$kind eq "word" ? "M2" : "M2R"}]
        foreach p [concat PREB M1 C1 C2 C3 $m2 VG [expr {$kind eq "word" ? "ML" : ""}] VDDML VSS] {
            switch -- $p {
                M1 - C1 - C2 - C3 - VG - VSS { set y $track_y($p); set xa [expr {$w - 0.5}] }
                M2 - M2R { set y $track_y(M2); set xa [expr {$w - 0.5}] }
                default { set y [expr {0.5 + 0.4 * $i}]; set xa 1.0 }
            }
            port_label $p metal2 $xa [expr {$y - 0.13}] [expr {$xa + 0.5}] [expr {$y + 0.13}] $i
            incr i
        }
        set_outline $w $row_pitch
        save $name
    }
    return [row_ctrl_info $kind]
}

# horizontal met2 track segment for NET from xa to xb
proc track {net xa xb} {
    global track_y track_w
    set y $track_y($net); set h [expr {$track_w($net) / 2.0}]
    rect metal2 $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

# draw both controllers; bit 0 of every row starts at bit0_x, ctrl_sep past the wider of them
proc draw_ctrls {} {
    global ctrl_info bit0_x ctrl_sep
    set ctrl_info(word) [row_ctrl_cell word]
    set ctrl_info(replica) [row_ctrl_cell replica]
    set bit0_x [g [expr {max([lindex $ctrl_info(word) 1], [lindex $ctrl_info(replica) 1]) + $ctrl_sep}]]
}

proc draw_row {name kind} {
    global cell_w row_pitch ctrl_sep end_w track_y track_w x_b x_slm x_blm col_w ctrl_info bit0_x
    lassign $ctrl_info($kind) cname cw pins
    # the replica: tie1 (always conducts) at the NAND bits and at bit 15, the far miss
    for {set k 0} {$k < 16} {incr k} {
        if {$kind eq "word"} {
            set cell($k) cam10t
        } else {
            set cell($k) [expr {($k <= 3 || $k == 15) ? "cam_tie1" : "cam_tie0"}]
        }
    }
    new_cell $name
    set x0 $bit0_x
    set xend [expr {$x0 + 16 * $cell_w}]
    place $cname xctrl 0 0
    for {set k 0} {$k < 16} {incr k} {
        place $cell($k) xb$k [expr {$x0 + $k * $cell_w}] 0
    }
    select clear

    # met2 tracks from the controller's right edge
    track VG $cw $xend
    track M2 $cw $xend
    track C1 $cw [expr {$x0 + 2 * $cell_w}]
    track C2 $cw [expr {$x0 + 3 * $cell_w}]
    track C3 $cw [expr {$x0 + 4 * $cell_w}]
    track M1 $cw [expr {$x0 + 4 * $cell_w}]
    # the controller's VSS joins the VSS rail across the gap
    track VSS $cw $x0
    # rails and the storage VSS track into the end strip
    foreach t {VDD VSSS VSS} { track $t [expr {$xend - 0.1}] [expr {$xend + $end_w}] }
    if {$kind eq "word"} { track WL [expr {$xend - 0.1}] [expr {$xend + 0.1}] }

    # vias where the risers meet their nets
    set tnet {C1 C2 C3 M1}
    set bnet {VSSS C1 C2 C3}
    for {set k 0} {$k < 16} {incr k} {
        set xm [expr {$x0 + $k * $cell_w + $cell_w / 2.0}]
        if {$k < 4} {
            set t [lindex $tnet $k]; set b [lindex $bnet $k]
        } else {
            set t M2; set b VG
        }
        via1_at $xm $track_y($t)
        via1_at [expr {$xm + $x_b}] $track_y($b)
        via1_at [expr {$xm - $x_b}] $track_y($b)
        if {$k < 4} {
            # lengthen the cell's risers to the chain tracks
            foreach x [list $xm [expr {$xm + $x_b}] [expr {$xm - $x_b}]] net [list $t $b $b] side {T B B} {
                lassign [riser_span $net] y0 y1
                lassign [mcon_span $side] m0 m1
                rect metal1 [expr {$x - 0.13}] [expr {min($y0, $m0)}] [expr {$x + 0.13}] [expr {max($y1, $m1)}]
            }
        }
    }

    # end strip: VSS strap (storage VSS track and VSS rail) and VDD strap, the row's height
    set xs [expr {$xend + 0.2}]
    rect metal1 [expr {$xs - 0.13}] 0 [expr {$xs + 0.13}] $row_pitch
    via1_at $xs $track_y(VSSS)
    via1_at $xs $track_y(VSS)
    set xv [expr {$xend + 0.6}]
    rect metal1 [expr {$xv - 0.13}] 0 [expr {$xv + 0.13}] $row_pitch
    via1_at $xv $track_y(VDD)

    # ports, in the order of the row's .subckt
    set i 1
    if {$kind eq "word"} {
        set y $track_y(WL)
        port_label WL metal2 [expr {$xend - 0.1}] [expr {$y - 0.07}] [expr {$xend + 0.1}] [expr {$y + 0.07}] $i input
        incr i
        foreach col {BL BLB} xo [list $x_blm [expr {-$x_blm}]] {
            for {set k 0} {$k < 16} {incr k} {
                set x [expr {$x0 + $k * $cell_w + $cell_w / 2.0 + $xo}]
                port_label $col$k metal1 [expr {$x - $col_w / 2.0}] 0 [expr {$x + $col_w / 2.0}] 0.26 $i
                incr i
            }
        }
    }
    foreach col {SL SLB} xo [list $x_slm [expr {-$x_slm}]] {
        for {set k 0} {$k < 16} {incr k} {
            set x [expr {$x0 + $k * $cell_w + $cell_w / 2.0 + $xo}]
            port_label $col$k metal1 [expr {$x - $col_w / 2.0}] 0 [expr {$x + $col_w / 2.0}] 0.26 $i input
            incr i
        }
    }
    if {$kind eq "word"} {
        set plist {PREB ML VDD VDDML VSS}
    } else {
        set plist {PREB M2R VDD VDDML VSS}
    }
    foreach p $plist {
        switch -- $p {
            VDD {
                port_label VDD metal1 [expr {$xv - 0.13}] [expr {$row_pitch - 0.3}] [expr {$xv + 0.13}] $row_pitch $i inout power
            }
            VSS {
                port_label VSS metal1 [expr {$xs - 0.13}] [expr {$row_pitch - 0.3}] [expr {$xs + 0.13}] $row_pitch $i inout ground
            }
            M2R {
                set y $track_y(M2)
                port_label M2R metal2 [expr {$xend - 0.3}] [expr {$y - 0.07}] $xend [expr {$y + 0.07}] $i
            }
            default {
                # on the controller's own pin
                lassign [dict get $pins $p] l x1 y1 x2 y2
                set use [expr {$p eq "VDDML" ? "power" : "signal"}]
                port_label $p $l $x1 $y1 $x2 $y2 $i inout $use
            }
        }
        incr i
    }
    set_outline [expr {$xend + $end_w}] $row_pitch
    save $name
}

# 16 word rows, word 0 at the bottom, and the replica row on top. The columns, the end straps
# and (by abutment) the controllers' vertical PREB and VSS wires run through all rows, VDDML
# through the word rows only.
proc draw_array {} {
    global cell_w row_pitch ctrl_sep end_w track_y x_slm x_blm col_w ctrl_info bit0_x
    lassign $ctrl_info(word) wname ww wpins
    lassign $ctrl_info(replica) rname rw rpins
    new_cell cam_array
    for {set r 0} {$r < 16} {incr r} {
        place cam_row xw$r 0 [expr {$r * $row_pitch}]
    }
    place replica_row xreplica 0 [expr {16 * $row_pitch}]
    select clear
    set x0 $bit0_x
    set xend [expr {$x0 + 16 * $cell_w}]
    set xs [expr {$xend + 0.2}]
    set xv [expr {$xend + 0.6}]
    set i 1
    # supplies and the shared controls, on row 0 (or the replica row for VDDMLR and M2R)
    foreach p {VDD VDDML VDDMLR VSS PREB M2R} {
        switch -- $p {
            VDD { port_label VDD metal1 [expr {$xv - 0.13}] 0 [expr {$xv + 0.13}] 0.3 $i inout power }
            VSS { port_label VSS metal1 [expr {$xs - 0.13}] 0 [expr {$xs + 0.13}] 0.3 $i inout ground }
            VDDML - PREB {
                lassign [dict get $wpins $p] l x1 y1 x2 y2
                port_label $p $l $x1 $y1 $x2 $y2 $i inout [expr {$p eq "VDDML" ? "power" : "signal"}]
            }
            VDDMLR {
                lassign [dict get $rpins VDDML] l x1 y1 x2 y2
                set dy [expr {16 * $row_pitch}]
                port_label VDDMLR $l $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $i inout power
            }
            M2R {
                set y [expr {16 * $row_pitch + $track_y(M2)}]
                port_label M2R metal2 [expr {$xend - 0.3}] [expr {$y - 0.07}] $xend [expr {$y + 0.07}] $i
            }
        }
        incr i
    }
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {$r * $row_pitch + $track_y(WL)}]
        port_label WL$r metal2 [expr {$xend - 0.1}] [expr {$y - 0.07}] [expr {$xend + 0.1}] [expr {$y + 0.07}] $i input
        incr i
    }
    foreach col {BL BLB SL SLB} xo [list $x_blm [expr {-$x_blm}] $x_slm [expr {-$x_slm}]] {
        for {set k 0} {$k < 16} {incr k} {
            set x [expr {$x0 + $k * $cell_w + $cell_w / 2.0 + $xo}]
            port_label $col$k metal1 [expr {$x - $col_w / 2.0}] 0 [expr {$x + $col_w / 2.0}] 0.26 $i \
                [expr {[string match SL* $col] ? "input" : "inout"}]
            incr i
        }
    }
    lassign [dict get $wpins ML] l x1 y1 x2 y2
    for {set r 0} {$r < 16} {incr r} {
        set dy [expr {$r * $row_pitch}]
        port_label ML$r $l $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $i output
        incr i
    }
    load cam_row
    set w [lindex [property FIXED_BBOX] 2]
    load cam_array
    set_outline $w [expr {17 * $row_pitch}]
    save cam_array
}
