# Bulseg row controllers ml_ctrl and replica_ctrl, from the kit's device generators and straight wires

if {[llength [info commands port_label]] == 0} {
    source [file join [file dirname [info script]] lib.tcl]
}

# device widths (um), every length 0.15 um
array set ml_ctrl_w {
    MP1 0.42 MP3 0.42 MP4 0.42 MP5 1.8 MP6 0.6 MPP 0.42 MPI 1.5 MPR 2.0
    MNC1 0.42 MNP 0.42 MNI 0.42 MN3 2.0 MN4 1.05 MN5 1.05
}
array set replica_ctrl_w {
    MP1 0.42 MP3 0.42 MP4 0.42 MP5 1.8 MPP 0.42 MPI 1.5
    MNC1 0.42 MNP 0.42 MNI 0.42 MN3 2.0 MN5 1.05 MNVG 0.42 MNST 4.0
    MPS1 1.68 MNS1 0.42 MPS2 0.84 MNS2 0.84
}
set fet_l 0.15

# terminals: gate, then the two diffusion nets
array set ml_ctrl_net {
    MP1 {PREB M1 VDDML} MP3 {PREB C2 VDDML} MP4 {PREB C3 VDDML} MP5 {PREB M2 VDDML}
    MP6 {PREB ML VDDML} MPP {PREB PRE VDDML} MPI {M1 M1B VDDML} MPR {M2 ML VDDML}
    MNC1 {PRE C1 VSS} MNP {PREB PRE VSS} MNI {M1 M1B VSS} MN3 {M1B VG VSS} MN4 {M2 ML X}
    MN5 {M1B X VSS}
}
array set replica_ctrl_net {
    MP1 {PREB M1 VDDML} MP3 {PREB C2 VDDML} MP4 {PREB C3 VDDML} MP5 {PREB M2R VDDML}
    MPP {PREB PRE VDDML} MPI {M1 M1B VDDML} MNC1 {PRE C1 VSS} MNP {PREB PRE VSS}
    MNI {M1 M1B VSS} MN3 {M1B VG ST} MN5 {M1B VSS VSS} MNVG {PRE VDDML VG} MNST {STG ST VSS}
    MPS1 {M2R STB VDDML} MNS1 {M2R STB VSS} MPS2 {STB STG VDDML} MNS2 {STB STG VSS}
}

# ---------------------------------------------------------------- frame

# A finger's diffusion regions are 0.29 um wide, and fingers of one gate share them at a 0.44 um pitch.
set ctrl_sd 0.29
set ctrl_pitch 0.44
set ctrl_space 0.27

# the vertical plan, from the row pitch and the row's met2 tracks
proc ctrl_frame {} {
    global row_pitch track_y ctrl_plan
    set h $row_pitch
    set ctrl_plan(h) $h
    set ctrl_plan(rail) 0.48
    set ctrl_plan(strap0) [expr {$h - 0.44}]
    set ctrl_plan(strap1) [expr {$h - 0.14}]
    set ctrl_plan(ptop) [expr {$ctrl_plan(strap0) - 0.14}]
    set ctrl_plan(nbot) 0.72

    # internal met2 tracks continue the row's 0.4 um grid below VG
    foreach name {B3 B2 B1 N2 N1 N0} k {1 2 3 4 5 6} {
        set ctrl_plan($name) [expr {$track_y(VG) - 0.4 * $k}]
    }
    # nfets hang from nt and pfets stand on pb, so that gate spots on B1 to B3 clear both
    set ctrl_plan(nt) [expr {$ctrl_plan(B1) - 0.3}]
    set ctrl_plan(pb) [expr {$track_y(VG) + 0.195}]
    set ctrl_plan(nmax) [expr {$ctrl_plan(nt) - $ctrl_plan(nbot)}]
    set ctrl_plan(pmax) [expr {$ctrl_plan(ptop) - $ctrl_plan(pb)}]
    if {$ctrl_plan(N0) < $ctrl_plan(rail) + 0.3 || $ctrl_plan(nmax) < 0.84 || $ctrl_plan(pmax) < 1.0} {
        error [format "ctrl: a %.3f um row with VG at %.3f um leaves no room for the controller" $h $track_y(VG)]
    }

    # gate pads: li centre lines of the nfet (top) and pfet (bottom) contacts
    set ctrl_plan(npad) [expr {$ctrl_plan(nt) + 0.275}]
    set ctrl_plan(ppad) [expr {$ctrl_plan(pb) - 0.32}]

    # left columns: VDDML and PREB on met2, the n-tap, and the first device
    set ctrl_plan(vddml) {0.14 0.54}
    set ctrl_plan(preb) {0.82 1.12}
    set ctrl_plan(ntap) {0.82 1.23}
    set ctrl_plan(xleft) [expr {[lindex $ctrl_plan(preb) 1] + 0.3}]
    set ctrl_plan(x0) 1.5
}

# ---------------------------------------------------------------- drawing primitives

proc ctrl_m1 {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

proc ctrl_li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }

# met1-met2 via with enclosures, met1 long in y and met2 long in x
proc ctrl_via {x y} {
    crect metal1 $x $y 0.26 0.32
    crect metal2 $x $y 0.32 0.26
    crect via1 $x $y 0.26 0.26
}

# li-met1 contact with its met1 cover
proc ctrl_mcon {x y} {
    crect locali $x $y 0.17 0.17
    crect metal1 $x $y 0.23 0.29
    crect mcon $x $y 0.17 0.17
}

# li to met2 at x y: the li under it is the caller's
proc ctrl_spot {x y} {
    ctrl_mcon $x $y
    ctrl_via $x $y
}

# met2 at y over every x given (numbers or lists of them)
proc ctrl_track {y args} {
    set xs [lsort -real [concat {*}$args]]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}

# ---------------------------------------------------------------- devices

# one generator finger of TYPE (n or p) and width W: {cell x1 y1 x2 y2}, the box in its own um
proc ctrl_finger {type w} {
    global ctrl_fingers fet_l
    set key $type/$w
    if {[info exists ctrl_fingers($key)]} { return $ctrl_fingers($key) }
    if {$type eq "n"} {
        set device sky130_fd_pr__nfet_01v8
        set pads {topc 1 botc 0}
    } else {
        set device sky130_fd_pr__pfet_01v8
        set pads {topc 0 botc 1}
    }
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $fet_l nf 1 guard 0 viagate 0] $pads]
    box values 0 0 0 0
    set inst [magic::gencell_create $device sky130 $params]
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    set inst [getcell $cell child 0 0 parent 0 0]
    select cell $inst
    set b [box values]
    delete
    select clear
    set ctrl_fingers($key) [list $cell {*}$b]
    return $ctrl_fingers($key)
}

# folding: {fingers width} for a device of width W under a finger limit
proc ctrl_fold {w limit} {
    set nf [expr {int(ceil($w / $limit - 1e-9))}]
    for {set k $nf} {$k < $nf + 4} {incr k} {
        set wf [expr {$w / $k}]
        if {abs($wf * 200.0 - round($wf * 200.0)) < 1e-6} { return [list $k [g $wf]] }
    }
    return [list $nf [g [expr {$w / $nf}]]]
}

# Place DEVICES ({name leftnet} pairs) of TYPE in a row from the left diffusion edge X, and
# return the right edge. Neighbours share a diffusion region when their fingers match in width
# and gate and the nets meet; otherwise they keep the diffusion spacing.
proc ctrl_row {type x devices} {
    global ctrl_plan ctrl_sd ctrl_pitch ctrl_space ctrl_dev_w ctrl_dev_net ctrl_strips ctrl_pads ctrl_dry
    set limit [expr {$type eq "n" ? $ctrl_plan(nmax) : $ctrl_plan(pmax)}]
    set prev ""
    set right $x
    foreach {dev left} $devices {
        lassign $ctrl_dev_net($dev) gate a b
        set other [expr {$left eq $a ? $b : $a}]
        lassign [ctrl_fold $ctrl_dev_w($dev) $limit] nf wf
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $other : $left}] }
        if {$prev ne "" && [lindex $prev 0] == $wf && [lindex $prev 1] eq $gate && [lindex $prev 2] eq $left} {
            set start [expr {$right - $ctrl_sd}]
            set first 1
        } else {
            set start [expr {$prev eq "" ? $x : $right + $ctrl_space}]
            set first 0
        }
        if {$type eq "n"} {
            set ylo [expr {$ctrl_plan(nt) - $wf}]; set yhi $ctrl_plan(nt)
        } else {
            set ylo $ctrl_plan(pb); set yhi [expr {$ctrl_plan(pb) + $wf}]
        }
        for {set k $first} {$k <= $nf} {incr k} {
            lappend ctrl_strips [list [g [expr {$start + 0.145 + $ctrl_pitch * $k}]] [lindex $nets $k] $type $ylo $yhi $dev]
        }
        if {$first} {
            # the shared region belongs to both devices
            set last [lindex $ctrl_strips end-$nf]
            lset ctrl_strips end-$nf end [concat [lindex $last end] $dev]
        }
        if {!$ctrl_dry} {
            lassign [ctrl_finger $type $wf] cell bx1 by1 bx2 by2
            set oy [expr {$type eq "n" ? $ctrl_plan(nt) + 0.44 - $by2 : $ctrl_plan(pb) - 0.5 - $by1}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xg [g [expr {$start + 0.365 + $ctrl_pitch * $k}]]
            if {!$ctrl_dry} {
                getcell $cell child 0 0 parent $xg [g $oy]
                identify ${dev}_$k
            }
            lappend ctrl_pads [list $xg $type $gate]
        }
        set right [expr {$start + $ctrl_sd + $ctrl_pitch * $nf}]
        set prev [list $wf $gate [lindex $nets end]]
    }
    select clear
    return [g $right]
}

# strips of DEVICE on NET: their x
proc ctrl_sx {dev net} {
    global ctrl_strips
    set found {}
    foreach s $ctrl_strips {
        lassign $s x n type ylo yhi devs
        if {$n eq $net && [lsearch $devs $dev] >= 0} { lappend found $x }
    }
    if {$found eq ""} { error "ctrl: $dev has no $net strip" }
    return $found
}

# gate centres of DEVICE
proc ctrl_gx {dev} {
    set xs [ctrl_sx_any $dev]
    set found {}
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] { lappend found [g [expr {($x1 + $x2) / 2.0}]] }
    return $found
}

# strips of DEVICE, left to right
proc ctrl_sx_any {dev} {
    global ctrl_strips
    set found {}
    foreach s $ctrl_strips {
        if {[lsearch [lindex $s 5] $dev] >= 0} { lappend found [lindex $s 0] }
    }
    return [lsort -real $found]
}

# the strip of TYPE at x: {x net type ylo yhi devs}
proc ctrl_strip_at {type x} {
    global ctrl_strips
    foreach s $ctrl_strips {
        if {[lindex $s 2] eq $type && abs([lindex $s 0] - $x) < 1e-6} { return $s }
    }
    error "ctrl: no $type strip at $x"
}

# met2 on a strip at y: lengthen the strip's met1 to the via
proc ctrl_tap {type x y} {
    lassign [ctrl_strip_at $type $x] sx net t ylo yhi
    ctrl_m1 $x [expr {min($ylo, $y - 0.16)}] [expr {max($yhi, $y + 0.16)}]
    ctrl_via $x $y
}

# all strips of DEVICE on NET to a met2 track at y
proc ctrl_taps {dev net y} {
    global ctrl_strips
    foreach s $ctrl_strips {
        lassign $s x n type ylo yhi devs
        if {$n eq $net && [lsearch $devs $dev] >= 0} { ctrl_tap $type $x $y }
    }
    return [ctrl_sx $dev $net]
}

# pfet strips of NET in DEVICES joined under the diffusion, clear of the other strips' ends
proc ctrl_pbar {net args} {
    global ctrl_plan ctrl_strips
    set xs {}
    foreach s $ctrl_strips {
        lassign $s x n type ylo yhi devs
        if {$type ne "p" || $n ne $net} continue
        foreach d $args {
            if {[lsearch $devs $d] >= 0} { lappend xs $x; break }
        }
    }
    if {[llength $xs] < 2} return
    set y0 [expr {$ctrl_plan(pb) - 0.34}]
    set y1 [expr {$ctrl_plan(pb) - 0.2}]
    foreach x $xs { ctrl_m1 $x $y0 $ctrl_plan(pb) }
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] $y0 [expr {[lindex $xs end] + 0.115}] $y1
}

# ---------------------------------------------------------------- common wiring

# supply straps, through lines between stacked strips of one net, joined pfet strips, merged pads
proc ctrl_common {} {
    global ctrl_plan ctrl_strips ctrl_pads
    foreach s $ctrl_strips {
        lassign $s x net type ylo yhi
        if {$type eq "p" && $net eq "VDDML"} { ctrl_m1 $x $yhi $ctrl_plan(strap0) }
        if {$type eq "n" && $net eq "VSS"} { ctrl_m1 $x 0 $ylo }
        if {$type eq "n" && $net ni {VSS VDDML}} {
            foreach t $ctrl_strips {
                lassign $t tx tnet ttype tylo
                if {$ttype eq "p" && $tnet eq $net && abs($tx - $x) < 1e-6} { ctrl_m1 $x $yhi $tylo }
            }
        }
    }
    set seen {}
    foreach s $ctrl_strips {
        lassign $s x net type ylo yhi devs
        if {$type ne "p" || $net eq "VDDML"} continue
        foreach d $devs {
            if {[lsearch $seen $d/$net] < 0} {
                lappend seen $d/$net
                ctrl_pbar $net $d
            }
        }
    }
    set pads [lsort -real -index 0 $ctrl_pads]
    foreach p1 $pads {
        lassign $p1 x1 t1 n1
        set x2 [expr {$x1 + 0.44}]
        if {[lsearch -exact $pads [list [g $x2] $t1 $n1]] >= 0} {
            if {$t1 eq "n"} {
                rect poly $x1 [expr {$ctrl_plan(nt) + 0.11}] $x2 [expr {$ctrl_plan(nt) + 0.44}]
            } else {
                rect poly $x1 [expr {$ctrl_plan(pb) - 0.485}] $x2 [expr {$ctrl_plan(pb) - 0.155}]
            }
            ctrl_gate_bar $t1 $x1 $x2
        }
    }
}

# li along the gate pads of TYPE from gate x1 to gate x2
proc ctrl_gate_bar {type x1 x2} {
    global ctrl_plan
    set y [expr {$type eq "n" ? $ctrl_plan(npad) : $ctrl_plan(ppad)}]
    ctrl_li [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x2 + 0.165}] [expr {$y + 0.085}]
}

# li from the nfet pad up to the pfet pad at gate x
proc ctrl_gate_column {x} {
    global ctrl_plan
    ctrl_li [expr {$x - 0.085}] [expr {$ctrl_plan(npad) - 0.085}] [expr {$x + 0.085}] [expr {$ctrl_plan(ppad) + 0.085}]
}

# gate li at xg up or down to y, across to xs, and up to met2 there
proc ctrl_gate_spot {xg y xs} {
    global ctrl_plan
    set y0 $ctrl_plan(npad)
    ctrl_li [expr {$xg - 0.085}] [expr {min($y, $y0) - 0.085}] [expr {$xg + 0.085}] [expr {max($y, $y0) + 0.085}]
    ctrl_li [expr {min($xg, $xs) - 0.085}] [expr {$y - 0.085}] [expr {max($xg, $xs) + 0.085}] [expr {$y + 0.085}]
    ctrl_spot $xs $y
}

# pfet gate li at xg across to xs at the pad level, up or down to y, and up to met2 there
proc ctrl_pgate_spot {xg y xs} {
    global ctrl_plan
    set y0 $ctrl_plan(ppad)
    ctrl_li [expr {min($xg, $xs) - 0.085}] [expr {$y0 - 0.085}] [expr {max($xg, $xs) + 0.085}] [expr {$y0 + 0.085}]
    ctrl_li [expr {$xs - 0.085}] [expr {min($y, $y0) - 0.085}] [expr {$xs + 0.085}] [expr {max($y, $y0) + 0.085}]
    ctrl_spot $xs $y
}

# A strip's met1 meets an nfet gate pad from above. The contact sits 0.015 um over the pad
# centre, so that its met1 keeps 0.14 um from the met1 of the strips under the pad.
proc ctrl_drop_to_gate {x xg} {
    global ctrl_plan
    set y [expr {$ctrl_plan(nt) + 0.29}]
    ctrl_m1 $x [expr {$y - 0.145}] $ctrl_plan(pb)
    ctrl_mcon $x $y
    ctrl_li [expr {min($x, $xg) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $xg) + 0.085}] [expr {$y + 0.085}]
}

# a pfet strip reaches the nfet pad level and joins a gate li there
proc ctrl_strip_to_gate {x xg} {
    global ctrl_plan
    lassign [ctrl_strip_at p $x] sx net type ylo
    ctrl_m1 $x [expr {$ctrl_plan(npad) - 0.145}] $ylo
    ctrl_mcon $x $ctrl_plan(npad)
    ctrl_li [expr {min($x, $xg) - 0.085}] [expr {$ctrl_plan(npad) - 0.085}] [expr {max($x, $xg) + 0.085}] [expr {$ctrl_plan(npad) + 0.085}]
}

# rails, taps, vertical wires and the strap, for an outline W wide
proc ctrl_frame_draw {w} {
    global ctrl_plan ctrl_strips track_y
    set h $ctrl_plan(h)

    # VSS rail, substrate taps, right-edge strap and the row's VSS pin
    rect metal1 0 0 $w $ctrl_plan(rail)
    rect psd 0.2 0.125 [expr {$w - 0.2}] 0.445
    rect psc 0.32 0.2 [expr {$w - 0.32}] 0.37
    rect locali 0.24 0.125 [expr {$w - 0.24}] 0.445
    rect mcon 0.4 0.2 [expr {$w - 0.4}] 0.37
    rect metal1 [expr {$w - 0.3}] 0 $w $h
    set yv $track_y(VSS)
    rect metal2 [expr {$w - 0.6}] [expr {$yv - 0.2}] $w [expr {$yv + 0.2}]
    crect via1 [expr {$w - 0.15}] $yv 0.26 0.26

    # VDDML column, strap and n-tap
    lassign $ctrl_plan(vddml) xa xb
    rect metal2 $xa $ctrl_plan(vddml_y0) $xb $h
    set xs 0
    foreach s $ctrl_strips {
        if {[lindex $s 1] eq "VDDML"} { set xs [expr {max($xs, [lindex $s 0])}] }
    }
    rect metal1 $xa $ctrl_plan(strap0) [expr {$xs + 0.115}] $ctrl_plan(strap1)
    set ym [expr {($ctrl_plan(strap0) + $ctrl_plan(strap1)) / 2.0}]
    crect via1 [expr {($xa + $xb) / 2.0}] $ym 0.26 0.26
    rect metal2 $xa [expr {$ym - 0.16}] $xb [expr {$ym + 0.16}]
    lassign $ctrl_plan(ntap) ta tb
    set tc [expr {($ta + $tb) / 2.0}]
    set ty0 $ctrl_plan(pb)
    set ty1 [expr {$ty0 + 0.41}]
    rect nsd $ta $ty0 $tb $ty1
    crect nsc $tc [expr {$ty0 + 0.205}] 0.17 0.17
    crect locali $tc [expr {$ty0 + 0.205}] 0.17 0.33
    crect mcon $tc [expr {$ty0 + 0.205}] 0.17 0.17
    rect metal1 [expr {$tc - 0.13}] [expr {$ty0 + 0.06}] [expr {$tc + 0.13}] $ctrl_plan(strap0)

    # n-well over the pfets and the tap
    set xr 0
    foreach s $ctrl_strips {
        if {[lindex $s 2] eq "p"} { set xr [expr {max($xr, [lindex $s 0])}] }
    }
    rect nwell [expr {$ta - 0.18}] [expr {$ctrl_plan(pb) - 0.5}] [expr {$xr + 0.145 + 0.18}] [expr {$h - 0.1}]

    # PREB column, down to the pfet pads
    lassign $ctrl_plan(preb) pa pb
    rect metal2 $pa 0 $pb $h
    set pc [expr {($pa + $pb) / 2.0}]
    ctrl_spot $pc $ctrl_plan(ppad)
}

# ML at the left edge, on met1
proc ctrl_left_pin {net index y xs} {
    global ctrl_plan
    ctrl_via $ctrl_plan(xleft) $y
    ctrl_track $y $ctrl_plan(xleft) $xs
    port_label $net metal1 0 [expr {$y - 0.13}] [expr {$ctrl_plan(xleft) + 0.13}] [expr {$y + 0.13}] $index output
}

# row pin at the right edge, on met2
proc ctrl_right_pin {net index y xs w} {
    ctrl_track $y $xs [expr {$w - 0.16}]
    port_label $net metal2 [expr {$w - 0.5}] [expr {$y - 0.13}] $w [expr {$y + 0.13}] $index
}

# PREB first, then VDDML at INDEX and VSS after it
proc ctrl_ports {w index} {
    global ctrl_plan track_y
    lassign $ctrl_plan(preb) pa pb
    port_label PREB metal2 $pa 0 $pb $ctrl_plan(h) 1 input
    lassign $ctrl_plan(vddml) va vb
    port_label VDDML metal2 $va $ctrl_plan(vddml_y0) $vb $ctrl_plan(h) $index inout power
    set yv $track_y(VSS)
    port_label VSS metal2 [expr {$w - 0.6}] [expr {$yv - 0.2}] $w [expr {$yv + 0.2}] [incr index] inout ground
}

proc ctrl_begin {cell} {
    global ctrl_strips ctrl_pads ctrl_dev_w ctrl_dev_net ctrl_dry ctrl_plan ${cell}_w ${cell}_net
    ctrl_frame

    # The replica's VDDML column stops short of the bottom edge, so that in the array it stays
    # apart from word row 15's VDDML.
    set ctrl_plan(vddml_y0) [expr {$cell eq "replica_ctrl" ? 0.3 : 0}]

    if {!$ctrl_dry} { new_cell $cell }
    set ctrl_strips {}
    set ctrl_pads {}
    array unset ctrl_dev_w
    array unset ctrl_dev_net
    array set ctrl_dev_w [array get ${cell}_w]
    array set ctrl_dev_net [array get ${cell}_net]
}

# The outline is as wide as the wider of the two controllers, so that the vertical wires and the
# columns line up; both plans are run without drawing to find it.
set ctrl_dry 0
proc ctrl_width {} {
    global ctrl_dry
    set ctrl_dry 1
    ctrl_begin ml_ctrl
    set a [ml_ctrl_place]
    ctrl_begin replica_ctrl
    set b [replica_ctrl_place]
    set ctrl_dry 0
    return [g [expr {max($a, $b)}]]
}

# ---------------------------------------------------------------- ml_ctrl

proc ml_ctrl_place {} {
    global ctrl_plan ctrl_space
    set x $ctrl_plan(x0)
    set xp [ctrl_row p $x {MPP PRE}]
    set xn [ctrl_row n $x {MNP PRE}]
    set x [expr {max($xp, $xn) + $ctrl_space}]
    set x [ctrl_row p $x {MP6 ML MP5 VDDML}]
    set x [ctrl_row p [expr {$x + $ctrl_space}] {MP4 C3 MP3 VDDML}]
    set x [ctrl_row p [expr {$x + $ctrl_space}] {MP1 VDDML}]
    set xb [expr {$x + $ctrl_space}]
    set xp [ctrl_row p $xb {MPI VDDML}]
    set xn [ctrl_row n $xb {MNI VSS}]
    set x9 [expr {max($xp, $xn) + $ctrl_space}]
    set xp [ctrl_row p $x9 {MPR ML}]
    set xn [ctrl_row n $x9 {MN4 ML}]
    set xn [ctrl_row n [expr {$xn + $ctrl_space}] {MN5 X}]
    set xn [ctrl_row n [expr {$xn + $ctrl_space}] {MN3 VSS}]

    # MNC1 past the pfets, where its C1 strip can rise to the row's C1 track
    set xn [ctrl_row n [expr {max($xn, $xp) + $ctrl_space}] {MNC1 C1}]
    return [expr {max($xp, $xn) + $ctrl_space + 0.3}]
}

proc draw_ml_ctrl {} {
    global ctrl_plan track_y
    set w [ctrl_width]
    ctrl_begin ml_ctrl
    ml_ctrl_place
    ctrl_common
    ctrl_frame_draw $w

    # PREB pads, from the PREB column, and down to MNP
    lassign $ctrl_plan(preb) pa pb
    ctrl_gate_bar p [expr {($pa + $pb) / 2.0}] [lindex [ctrl_gx MP1] end]
    ctrl_gate_column [lindex [ctrl_gx MNP] 0]

    # PRE: MPP and MNP drains to the MNC1 gate
    set xc [lindex [ctrl_gx MNC1] 0]
    set xs [lindex [ctrl_sx MNC1 VSS] 0]
    ctrl_gate_spot $xc $ctrl_plan(B1) $xs
    set xa [ctrl_taps MNP PRE $ctrl_plan(B1)]
    ctrl_track $ctrl_plan(B1) $xa $xs

    # M1: MP1 drain to the inverter's gate
    set xi [lindex [ctrl_gx MPI] 0]
    ctrl_gate_column $xi
    ctrl_strip_to_gate [ctrl_sx MP1 M1] $xi

    # M2: MP5 drain to the MN4/MPR gate and to the row
    set x4 [lindex [ctrl_gx MN4] 0]
    ctrl_gate_column $x4
    set xs [lindex [ctrl_sx MN4 X] 0]
    ctrl_gate_spot $x4 $ctrl_plan(B2) $xs
    set xm [ctrl_taps MP5 M2 $ctrl_plan(B2)]
    ctrl_track $ctrl_plan(B2) $xm $xs
    ctrl_taps MP5 M2 $track_y(M2)

    # M1B: inverter output to the MN5 and MN3 gates. The spot sits over MN5's VSS strip, clear
    # of the bar that joins MPR's drains once MPR takes two fingers.
    set x5 [lindex [ctrl_gx MN5] 0]
    set xs [lindex [ctrl_sx MN5 VSS] 0]
    ctrl_gate_bar n $x5 [lindex [ctrl_gx MN3] end]
    ctrl_gate_spot $x5 $ctrl_plan(B3) $xs
    set xl [ctrl_taps MNI M1B $ctrl_plan(B3)]
    ctrl_track $ctrl_plan(B3) $xl $xs

    # X: MN4 source to MN5 drain
    set xa [lindex [ctrl_sx MN4 X] end]
    set xb [lindex [ctrl_sx MN5 X] 0]
    rect metal1 [expr {$xa - 0.115}] [expr {$ctrl_plan(nt) - 0.4}] [expr {$xb + 0.115}] [expr {$ctrl_plan(nt) - 0.1}]

    # ML: MP6, MPR and MN4 drains to the left pin
    ctrl_taps MP6 ML $ctrl_plan(N0)
    set xr [ctrl_taps MN4 ML $ctrl_plan(N0)]
    ctrl_left_pin ML 8 $ctrl_plan(N0) $xr

    # row pins
    foreach {net dev} {M1 MP1 C1 MNC1 C2 MP3 C3 MP4 M2 MP5} index {2 3 4 5 6} {
        set x [ctrl_taps $dev $net $track_y($net)]
        ctrl_right_pin $net $index $track_y($net) $x $w
    }
    set x [ctrl_taps MN3 VG $track_y(VG)]
    ctrl_right_pin VG 7 $track_y(VG) $x $w

    ctrl_ports $w 9
    set_outline $w $ctrl_plan(h)
}

# ---------------------------------------------------------------- replica_ctrl

proc replica_ctrl_place {} {
    global ctrl_plan ctrl_space
    set x $ctrl_plan(x0)
    set xp [ctrl_row p $x {MPP PRE}]
    set xn [ctrl_row n $x {MNP PRE}]
    set x [expr {max($xp, $xn) + $ctrl_space}]
    set xp [ctrl_row p $x {MP5 M2R}]
    set xp [ctrl_row p [expr {$xp + $ctrl_space}] {MP4 C3 MP3 VDDML}]
    set xp [ctrl_row p [expr {$xp + $ctrl_space}] {MP1 VDDML}]

    # the stop detector's nfets under MP5 and MP4, MNS1's gate right under MP5's drain
    set xn [ctrl_row n $x {MNS1 VSS MNS2 VSS}]

    # MNVG under the chain precharge, its drain on MP1's source
    set xv [expr {[lindex [ctrl_sx MP1 VDDML] 0] - 0.585}]
    if {$xv < $xn + $ctrl_space - 1e-6} { error "ctrl: MNVG does not fit under MP1" }
    set xn [ctrl_row n $xv {MNVG VG}]
    set x [expr {max($xp, $xn) + $ctrl_space}]
    set xp [ctrl_row p $x {MPI VDDML}]
    set xn [ctrl_row n $x {MNI VSS}]

    # the tail and the stop, then MNC1 as in ml_ctrl
    set xn [ctrl_row n [expr {$xn + $ctrl_space}] {MN5 VSS}]
    set xn [ctrl_row n [expr {$xn + $ctrl_space}] {MN3 ST}]
    set xn [ctrl_row n [expr {$xn + $ctrl_space}] {MNST ST}]

    # the detector's pfets over the tail, MPS2's drain right over the first MNST gate
    set xs [ctrl_row p [expr {$xp + $ctrl_space}] {MPS1 STB}]
    set x2 [expr {[lindex [ctrl_gx MNST] 0] - 0.145}]
    if {$x2 < $xs + 0.8} { error "ctrl: MPS2 does not fit over MNST" }
    set xp [ctrl_row p $x2 {MPS2 STG}]

    set xn [ctrl_row n [expr {max($xn, $xp) + $ctrl_space}] {MNC1 C1}]
    return [expr {max($xp, $xn) + $ctrl_space + 0.3}]
}

proc draw_replica_ctrl {} {
    global ctrl_plan track_y
    set w [ctrl_width]
    ctrl_begin replica_ctrl
    replica_ctrl_place
    ctrl_common
    ctrl_frame_draw $w

    # PREB pads, the inverter to PRE included
    lassign $ctrl_plan(preb) pa pb
    ctrl_gate_bar p [expr {($pa + $pb) / 2.0}] [lindex [ctrl_gx MP1] end]
    ctrl_gate_column [lindex [ctrl_gx MNP] 0]

    # M1: MP1 drain to the inverter's gate
    set xi [lindex [ctrl_gx MPI] 0]
    ctrl_gate_column $xi
    ctrl_strip_to_gate [ctrl_sx MP1 M1] $xi

    # PRE: inverter output to the MNVG and MNC1 gates
    set xs [lindex [ctrl_sx MNVG VG] 0]
    ctrl_gate_spot [lindex [ctrl_gx MNVG] 0] $ctrl_plan(B2) $xs
    set xc [lindex [ctrl_sx MNC1 VSS] 0]
    ctrl_gate_spot [lindex [ctrl_gx MNC1] 0] $ctrl_plan(B2) $xc
    set xa [ctrl_taps MNP PRE $ctrl_plan(B2)]
    ctrl_track $ctrl_plan(B2) $xa $xs $xc

    # M1B: inverter output to the MN5 and MN3 gates, on met1 under the detector's B3
    set x5 [lindex [ctrl_gx MN5] 0]
    set xl [lindex [ctrl_sx MNI M1B] 0]
    set y [expr {$ctrl_plan(nt) + 0.29}]
    ctrl_gate_bar n $x5 [lindex [ctrl_gx MN3] end]
    rect metal1 [expr {$xl - 0.115}] [expr {$y - 0.13}] [expr {$x5 + 0.13}] [expr {$y + 0.13}]
    ctrl_mcon $x5 $y

    # ST: MN3 sources to the MNST drains
    set xa [ctrl_taps MN3 ST $ctrl_plan(N1)]
    set xb [ctrl_taps MNST ST $ctrl_plan(N1)]
    ctrl_track $ctrl_plan(N1) $xa $xb

    # M2R: MP5's drain down to MNS1, and from the M2 track to MPS1 beside its drain
    ctrl_drop_to_gate [lindex [ctrl_sx MP5 M2R] 0] [lindex [ctrl_gx MNS1] 0]
    set xc [expr {[lindex [ctrl_sx MPS1 VDDML] 0] + 0.4}]
    ctrl_pgate_spot [lindex [ctrl_gx MPS1] 0] $track_y(M2) $xc

    # STB: MNS1 drain to the MNS2 gate, and on B3 to MPS1's drain and MPS2's gate. The li to
    # MNS2 runs between the nfet pads and the PREB bar.
    set xs [lindex [ctrl_sx MNS1 STB] 0]
    set x2 [lindex [ctrl_gx MNS2] 0]
    set y [expr {$ctrl_plan(B2) - 0.025}]
    ctrl_mcon $xs $y
    ctrl_li [expr {$xs - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    ctrl_li [expr {$x2 - 0.085}] $ctrl_plan(npad) [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    ctrl_taps MNS1 STB $ctrl_plan(B3)
    set xa [ctrl_taps MPS1 STB $ctrl_plan(B3)]
    set xv [lindex [ctrl_sx MPS2 VDDML] 0]
    ctrl_pgate_spot [lindex [ctrl_gx MPS2] 0] $ctrl_plan(B3) $xv
    ctrl_track $ctrl_plan(B3) $xs $xa $xv

    # STG: MPS2 drain down onto the MNST gate bar, and on B1 to the MNS2 drain
    set gs [ctrl_gx MNST]
    ctrl_gate_bar n [lindex $gs 0] [lindex $gs end]
    set xd [lindex [ctrl_sx MPS2 STG] 0]
    ctrl_drop_to_gate $xd $xd
    ctrl_tap p $xd $ctrl_plan(B1)
    set xb [ctrl_taps MNS2 STG $ctrl_plan(B1)]
    ctrl_track $ctrl_plan(B1) $xb $xd

    # VDDML to MNVG's drain
    foreach xv [ctrl_sx MNVG VDDML] {
        lassign [ctrl_strip_at n $xv] sx net type ylo yhi
        ctrl_m1 $xv $yhi $ctrl_plan(strap0)
    }

    # row pins
    foreach {net dev} {M1 MP1 C1 MNC1 C2 MP3 C3 MP4 M2R MP5} index {2 3 4 5 6} {
        set y $track_y([expr {$net eq "M2R" ? "M2" : $net}])
        set x [ctrl_taps $dev $net $y]
        ctrl_right_pin $net $index $y $x $w
    }
    set xa [ctrl_taps MNVG VG $ctrl_plan(N2)]
    set xb [ctrl_taps MN3 VG $ctrl_plan(N2)]
    ctrl_track $ctrl_plan(N2) $xa $xb
    set x [ctrl_taps MN3 VG $track_y(VG)]
    ctrl_right_pin VG 7 $track_y(VG) $x $w

    ctrl_ports $w 8
    set_outline $w $ctrl_plan(h)
}
