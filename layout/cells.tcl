# Bulseg drawn core: the leaf cells cam10t, cam_tie1 and cam_tie0.
#
# Drawn by painting diffusion and poly where devices share diffusion (every device here does):
# Magic extracts each poly crossing of ndiff or pdiff as an nfet_01v8 or pfet_01v8.
# Coordinates are um relative to the cell's centre line xm = cell_w / 2, bottom edge y = 0.
#
# Bottom to top (the compare width wc moves only the compare strip's top, SL/SLB contacts):
#   ntap and VDD rail; the pull-up strip (PU1 PU2) in the n-well; the cross-coupling;
#   the storage strip BL|PG1|D|PD1|VSS|PD2|DB|PG2|BLB; the WL contacts;
#   the compare strip B|MB1(SL)|N1|MT1(DB)|T|MT2(D)|N2|MB2(SLB)|B; the SL/SLB contacts;
#   ptap and VSS rail. DB and D are single vertical poly lines through all three strips.
# met1 columns: BL SL SLB BLB (full height), risers B_L and B_R (over the contacts, to the VG
# track) and T (to the M2 track); the row puts a via1 where a riser meets its net's met2 track,
# and lengthens the risers of the NAND bits to their chain tracks.

source [file join [file dirname [info script]] lib.tcl]

# compare device width (um), as MT1 MB1 MT2 MB2 in xschem/cam10t.sch and the tie cells;
# the row pitch holds 0.5 to 1.65 (DRC checked at 0.5, 1.0 and 1.5)
if {![info exists wc]} { set wc 1.5 }

# fixed y of the strips and contacts (see lib.tcl for the met2 tracks)
set yc0 3.45                 ;# compare strip bottom

# x offsets from the centre line
set x_db   -0.35              ;# DB poly centre (D at +0.35)
set x_sl   -0.71              ;# SL poly centre (SLB at +0.71)
set x_b    -0.925             ;# B contacts and B_L riser (B_R at +0.925)
set x_slm  -0.46              ;# SL met1 column (SLB at +0.46)
set x_blm  -1.325             ;# BL met1 column (BLB at +1.325)
set x_wl   -0.78              ;# WL poly of PG1 (PG2 at +0.78)
set x_blc  -0.995             ;# BL diffusion contact (BLB at +0.995)
set x_dc   -0.565             ;# D contacts in the storage and pull-up strips (DB at +0.565)

# paint relative to the centre line
proc R {layer x1 y1 x2 y2} {
    global cell_w
    set xm [expr {$cell_w / 2.0}]
    rect $layer [expr {$xm + $x1}] $y1 [expr {$xm + $x2}] $y2
}
proc RC {layer x y w h} {
    R $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# ---------------------------------------------------------------- shared parts

# y span of the mcons on a compare contact: B's below the M2 track, T's above the C1 track and
# about the M2 track (each at least 0.17 tall, the met1 riser 0.06 beyond and 0.14 clear of the
# tracks it does not meet); li carries the rest of the contact
proc mcon_span {kind} {
    global yc0 wc track_y track_w
    set c0 [expr {$yc0 + 0.06}]; set c1 [expr {$yc0 + $wc - 0.06}]
    if {$kind eq "B"} {
        set m0 $c0
        set m1 [expr {min($c1, $track_y(M2) - $track_w(M2) / 2.0 - 0.20)}]
        if {$m1 - $m0 < 0.17} { set m1 [expr {$m0 + 0.17}] }
    } else {
        set m0 [expr {max($c0, $track_y(C1) + $track_w(C1) / 2.0 + 0.20)}]
        set m1 [expr {min($c1, $track_y(M2) + 0.20)}]
        if {$m1 - $m0 < 0.17} { set m0 [expr {$m1 - 0.17}] }
    }
    return [list [g $m0] [g $m1]]
}

# y span of the met1 that meets NET's track (with the via's 0.03 um of met1 beyond it);
# the row joins it to the riser
proc riser_span {net} {
    global track_y
    return [list [expr {$track_y($net) - 0.16}] [expr {$track_y($net) + 0.16}]]
}

# the columns and rails every cell has
proc draw_frame {with_bl} {
    global cell_w row_pitch track_y track_w x_slm x_blm col_w
    set xm [expr {$cell_w / 2.0}]
    set h [expr {$col_w / 2.0}]
    # met1 columns through the row
    foreach x [list $x_slm [expr {-$x_slm}]] { R metal1 [expr {$x - $h}] 0 [expr {$x + $h}] $row_pitch }
    if {$with_bl} {
        foreach x [list $x_blm [expr {-$x_blm}]] { R metal1 [expr {$x - $h}] 0 [expr {$x + $h}] $row_pitch }
    }
    # met2 rails and the cell's own tracks
    foreach t {VDD VSSS VSS} {
        set y $track_y($t); set w $track_w($t)
        rect metal2 0 [expr {$y - $w / 2.0}] $cell_w [expr {$y + $w / 2.0}]
    }
    # ptap under the VSS rail
    set y $track_y(VSS)
    RC psubdiff 0 $y 0.41 0.25
    RC psubdiffcont 0 $y 0.17 0.17
    RC locali 0 $y 0.17 0.33
    RC mcon 0 $y 0.17 0.17
    RC metal1 0 $y 0.32 0.26
    RC via1 0 $y 0.26 0.26
}

# the compare strip with SL/SLB gates and contacts, B and T risers; DB/D gate polys are the
# caller's (cam10t continues them down to the storage strip, the tie cells tie them)
proc draw_compare {} {
    global wc yc0 x_db x_sl x_b x_slm track_y
    set yt [expr {$yc0 + $wc}]
    R ndiff -1.05 $yc0 1.05 $yt
    # contacts B_L, T, B_R: tall, 0.06 inside the strip ends, under li
    foreach x [list $x_b 0 [expr {-$x_b}]] {
        R ndiffc [expr {$x - 0.085}] [expr {$yc0 + 0.06}] [expr {$x + 0.085}] [expr {$yt - 0.06}]
        R locali [expr {$x - 0.085}] [expr {$yc0 - 0.02}] [expr {$x + 0.085}] [expr {$yt + 0.02}]
    }
    # SL and SLB gates, each with its contact just above the strip, set 0.06 um outwards of the
    # gate so that its pad clears the DB (D) poly by 0.21, and an li strap to its column
    set ypc [expr {$yt + 0.19}]
    foreach s {-1 1} {
        set xp [expr {$s * abs($x_sl)}]
        set xc [expr {$s * (abs($x_sl) + 0.06)}]
        R poly [expr {$xp - 0.075}] [expr {$yc0 - 0.13}] [expr {$xp + 0.075}] [expr {$ypc + 0.25}]
        R poly [expr {$xc - 0.135}] [expr {$ypc - 0.08}] [expr {$xc + 0.135}] [expr {$ypc + 0.25}]
        R polycont [expr {$xc - 0.085}] $ypc [expr {$xc + 0.085}] [expr {$ypc + 0.17}]
        set xs [expr {$s * abs($x_slm)}]
        if {$s < 0} {
            R locali [expr {$xc - 0.165}] $ypc [expr {$xs + 0.085}] [expr {$ypc + 0.17}]
        } else {
            R locali [expr {$xs - 0.085}] $ypc [expr {$xc + 0.165}] [expr {$ypc + 0.17}]
        }
        RC mcon $xs [expr {$ypc + 0.085}] 0.17 0.17
        RC metal1 $xs [expr {$ypc + 0.085}] 0.26 0.29
    }
    # risers: the B contacts' mcons stop below the M2 track and the T contact's above the C1
    # track, so that in a NOR bit M2 crosses no B riser and VG and C1 no T riser; a NAND bit's
    # row lengthens the risers to its chain tracks
    lassign [mcon_span B] m0 m1
    foreach x [list $x_b [expr {-$x_b}]] {
        R mcon [expr {$x - 0.085}] $m0 [expr {$x + 0.085}] $m1
        lassign [riser_span VG] y0 y1
        R metal1 [expr {$x - 0.13}] [expr {min($y0, $m0 - 0.06)}] [expr {$x + 0.13}] [expr {max($y1, $m1 + 0.06)}]
    }
    lassign [mcon_span T] m0 m1
    R mcon -0.085 $m0 0.085 $m1
    lassign [riser_span M2] y0 y1
    R metal1 -0.13 [expr {min($y0, $m0 - 0.06)}] 0.13 [expr {max($y1, $m1 + 0.06)}]
}

# ---------------------------------------------------------------- cam10t

proc draw_cam10t {} {
    global cell_w row_pitch wc yc0 x_db x_wl x_blc x_dc x_blm track_y track_w
    new_cell cam10t
    draw_frame 1
    set yt [expr {$yc0 + $wc}]

    # n-well, ntap and the VDD stack
    rect nwell 0 0 $cell_w 1.6
    set y $track_y(VDD)
    RC nsubdiff 0 $y 0.41 0.25
    RC nsubdiffcont 0 $y 0.17 0.17
    RC mcon 0 $y 0.17 0.17
    RC metal1 0 $y 0.32 0.26
    RC via1 0 $y 0.26 0.26

    # pull-up strip: D | PU1(DB) | VDD | PU2(D) | DB
    set yp0 0.735; set yp1 1.155; set ypc 0.86
    R pdiff -0.69 $yp0 0.69 $yp1
    foreach x [list [expr {-abs($x_dc)}] 0 [expr {abs($x_dc)}]] {
        R pdiffc [expr {$x - 0.085}] $ypc [expr {$x + 0.085}] [expr {$ypc + 0.17}]
    }
    # VDD li from the ntap up to the pull-ups' source
    R locali -0.085 [expr {$y - 0.165}] 0.085 [expr {$ypc + 0.25}]

    # DB and D gate polys: pull-up strip bottom to compare strip top
    foreach x [list $x_db [expr {-$x_db}]] {
        R poly [expr {$x - 0.075}] [expr {$yp0 - 0.13}] [expr {$x + 0.075}] [expr {$yt + 0.13}]
    }

    # cross-coupling: D contacts the D poly at y 1.39, DB the DB poly at y 1.87
    R polycont 0.015 1.39 0.185 1.56
    R poly -0.065 1.34 0.425 1.61
    R polycont -0.185 1.87 -0.015 2.04
    R poly -0.425 1.82 0.065 2.09
    R locali -0.65 1.39 0.265 1.56
    R locali -0.265 1.87 0.65 2.04
    # D and DB verticals from the pull-up strip to the storage strip
    R locali -0.65 [expr {$ypc - 0.08}] -0.48 2.605
    R locali 0.48 [expr {$ypc - 0.08}] 0.65 2.605

    # storage strip: BL | PG1(WL) | D | PD1(DB) | VSS | PD2(D) | DB | PG2(WL) | BLB
    set ys0 2.23; set ys1 2.65; set ysc 2.355
    R ndiff -1.12 $ys0 1.12 $ys1
    foreach x [list [expr {-abs($x_blc)}] [expr {-abs($x_dc)}] 0 [expr {abs($x_dc)}] [expr {abs($x_blc)}]] {
        R ndiffc [expr {$x - 0.085}] $ysc [expr {$x + 0.085}] [expr {$ysc + 0.17}]
    }
    # VSS: li, mcon, via1 to the storage VSS track
    R locali -0.085 [expr {$ysc - 0.08}] 0.085 [expr {$ysc + 0.25}]
    RC mcon 0 $track_y(VSSS) 0.17 0.17
    RC metal1 0 $track_y(VSSS) 0.32 0.26
    RC via1 0 $track_y(VSSS) 0.26 0.26
    # BL and BLB: li from the contact out to the met1 column
    R locali [expr {$x_blm - 0.085}] $ysc [expr {$x_blc + 0.165}] [expr {$ysc + 0.17}]
    R locali [expr {-$x_blc - 0.165}] $ysc [expr {-$x_blm + 0.085}] [expr {$ysc + 0.17}]
    foreach x [list $x_blm [expr {-$x_blm}]] {
        RC mcon $x [expr {$ysc + 0.085}] 0.17 0.17
        RC metal1 $x [expr {$ysc + 0.085}] 0.26 0.29
    }

    # WL: PG1 and PG2 gates, contacts above the storage strip, li across, via1 to the WL track
    set ywc 2.84
    foreach x [list $x_wl [expr {-$x_wl}]] {
        R poly [expr {$x - 0.075}] [expr {$ys0 - 0.13}] [expr {$x + 0.075}] [expr {$ywc + 0.25}]
        R poly [expr {$x - 0.135}] [expr {$ywc - 0.08}] [expr {$x + 0.135}] [expr {$ywc + 0.25}]
        R polycont [expr {$x - 0.085}] $ywc [expr {$x + 0.085}] [expr {$ywc + 0.17}]
    }
    R locali [expr {$x_wl - 0.165}] $ywc [expr {-$x_wl + 0.165}] [expr {$ywc + 0.17}]
    RC mcon 0 $track_y(WL) 0.17 0.17
    RC metal1 0 $track_y(WL) 0.32 0.26
    RC via1 0 $track_y(WL) 0.26 0.26
    RC metal2 0 $track_y(WL) 0.32 0.26
    set y $track_y(WL); set w $track_w(WL)
    rect metal2 0 [expr {$y - $w / 2.0}] $cell_w [expr {$y + $w / 2.0}]

    draw_compare
    cam_ports cam10t
    save_cell cam10t
}

# ---------------------------------------------------------------- tie cells

# the compare stack alone, with MT1 and MT2 gates tied to VDD (tie1) or VSS (tie0)
proc draw_tie {name tie} {
    global cell_w row_pitch wc yc0 x_db track_y
    new_cell $name
    draw_frame 0
    set yt [expr {$yc0 + $wc}]
    # DB/D gates from below the strip to above it, joined below by a bar with a contact
    foreach x [list $x_db [expr {-$x_db}]] {
        R poly [expr {$x - 0.075}] 2.85 [expr {$x + 0.075}] [expr {$yt + 0.13}]
    }
    R poly [expr {$x_db - 0.075}] 2.82 [expr {-$x_db + 0.075}] 3.15
    R poly -0.135 2.82 0.135 3.15
    R polycont -0.085 2.90 0.085 3.07
    R locali -0.085 2.82 0.085 3.15
    RC mcon 0 2.985 0.17 0.17
    if {$tie eq "VDD"} {
        set y $track_y(VDD)
    } else {
        set y $track_y(VSSS)
    }
    R metal1 -0.13 [expr {$y - 0.13}] 0.13 3.13
    RC via1 0 $y 0.26 0.26
    RC metal1 0 $y 0.32 0.26
    draw_compare
    cam_ports $name
    save_cell $name
}

# ---------------------------------------------------------------- ports

# the leaf cells' port labels: met1 columns for BL BLB SL SLB, met2 for WL VDD VSS,
# met1 risers for T (the T riser) and B (the left B riser)
proc cam_ports {name} {
    global cell_w row_pitch track_y x_slm x_blm x_b wc yc0 col_w
    set xm [expr {$cell_w / 2.0}]
    set h [expr {$col_w / 2.0}]
    set i 1
    set yt [expr {$yc0 + $wc}]
    if {$name eq "cam10t"} {
        set ports {BL BLB WL SL SLB T B VDD VSS}
    } else {
        set ports {SL SLB T B VDD VSS}
    }
    foreach p $ports {
        switch $p {
            BL  { set r [list m1 [expr {$xm + $x_blm - $h}] 0.0 [expr {$xm + $x_blm + $h}] 0.26] }
            BLB { set r [list m1 [expr {$xm - $x_blm - $h}] 0.0 [expr {$xm - $x_blm + $h}] 0.26] }
            SL  { set r [list m1 [expr {$xm + $x_slm - $h}] 0.0 [expr {$xm + $x_slm + $h}] 0.26] }
            SLB { set r [list m1 [expr {$xm - $x_slm - $h}] 0.0 [expr {$xm - $x_slm + $h}] 0.26] }
            WL  { set r [list m2 0 [expr {$track_y(WL) - 0.07}] 0.26 [expr {$track_y(WL) + 0.07}]] }
            T   { set r [list m1 [expr {$xm - 0.13}] [expr {$track_y(M2) - 0.13}] [expr {$xm + 0.13}] [expr {$track_y(M2) + 0.13}]] }
            B   { set r [list m1 [expr {$xm + $x_b - 0.13}] [expr {$track_y(VG) - 0.13}] [expr {$xm + $x_b + 0.13}] [expr {$track_y(VG) + 0.13}]] }
            VDD { set r [list m2 0 [expr {$track_y(VDD) - 0.2}] 0.4 [expr {$track_y(VDD) + 0.2}]] }
            VSS { set r [list m2 0 [expr {$track_y(VSS) - 0.2}] 0.4 [expr {$track_y(VSS) + 0.2}]] }
        }
        lassign $r layer x1 y1 x2 y2
        port_label $p $layer $x1 $y1 $x2 $y2 $i
        incr i
    }
}

proc save_cell {name} {
    global row_pitch cell_w
    # the abutment box is the outline: cell_w by row_pitch
    set_outline $cell_w $row_pitch
    save $name
}
