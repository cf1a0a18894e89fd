# Waveform access for ngspice wrdata tables (wr_singlescale, wr_vecnames)

namespace eval wave {
    namespace export load at level cross last_cross extreme integral names
}

proc wave::load {path} {
    if {![file readable $path]} {
        error "wave: no waveform file $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two samples"
    }
    set header [string trim [lindex $lines 0]]
    set names {}
    foreach name $header {
        lappend names [string tolower $name]
    }
    if {[lindex $names 0] ne "time"} {
        error "wave: $path has no time column"
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set row 1
    set last -1e30
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [string trim $line]
        if {[llength $fields] != $width} {
            error "wave: $path line $row has [llength $fields] fields, not $width"
        }
        set index 0
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "wave: $path line $row has a field that is not a number: $value"
            }
            lappend column($index) $value
            incr index
        }
        set now [lindex $fields 0]
        if {$now < $last} {
            error "wave: $path line $row goes back in time"
        }
        set last $now
    }
    set wave [dict create]
    set index 0
    foreach name $names {
        dict set wave $name $column($index)
        incr index
    }
    return $wave
}

proc wave::names {wave} {
    return [dict keys $wave]
}

proc wave::Column {wave name} {
    set key [string tolower $name]
    if {![dict exists $wave $key]} {
        error "wave: no signal $name"
    }
    return [dict get $wave $key]
}

# Index of the last sample at or before t (binary search)
proc wave::Index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    # times summed from a sequence land a rounding error past the last sample
    set slack 1e-15
    if {$t < [lindex $times 0] - $slack || $t > [lindex $times $high] + $slack} {
        error "wave: time $t lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::at {wave name t} {
    set times [Column $wave time]
    set values [Column $wave $name]
    set i [Index $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i + 1 >= [llength $times]} {
        return $v0
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Logic level of a node at t, or x between 20% and 80% of the supply
proc wave::level {wave name t vdd} {
    set v [at $wave $name $t]
    if {$v > 0.8 * $vdd} {
        return 1
    }
    if {$v < 0.2 * $vdd} {
        return 0
    }
    return x
}

# First time in [t0, t1] at which the signal passes level going the given way;
# empty when it never does
proc wave::cross {wave name level direction t0 {t1 {}}} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall, not $direction"
    }
    set times [Column $wave time]
    set values [Column $wave $name]
    if {$t1 eq {}} {
        set t1 [lindex $times end]
    }
    set i [Index $times $t0]
    set previous [at $wave $name $t0]
    set tprevious $t0
    set n [llength $times]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t <= $tprevious} {
            continue
        }
        if {$t > $t1} {
            set t $t1
            set v [at $wave $name $t1]
        } else {
            set v [lindex $values $i]
        }
        if {($direction eq "rise" && $previous < $level && $v >= $level)
                || ($direction eq "fall" && $previous > $level && $v <= $level)} {
            return [expr {$tprevious + ($level - $previous) * ($t - $tprevious) / ($v - $previous)}]
        }
        if {$t >= $t1} {
            break
        }
        set previous $v
        set tprevious $t
    }
    return {}
}

# Last time in [t0, t1] at which the signal passes level either way; empty when it
# never does
proc wave::last_cross {wave name level t0 t1} {
    set times [Column $wave time]
    set values [Column $wave $name]
    set i [Index $times $t0]
    set previous [at $wave $name $t0]
    set tprevious $t0
    set last {}
    set n [llength $times]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t <= $tprevious} {
            continue
        }
        if {$t > $t1} {
            set t $t1
            set v [at $wave $name $t1]
        } else {
            set v [lindex $values $i]
        }
        if {($previous < $level && $v >= $level) || ($previous > $level && $v <= $level)} {
            set last [expr {$tprevious + ($level - $previous) * ($t - $tprevious) / ($v - $previous)}]
        }
        if {$t >= $t1} {
            break
        }
        set previous $v
        set tprevious $t
    }
    return $last
}

# Least or greatest value over [t0, t1], window ends interpolated
proc wave::extreme {wave name kind t0 t1} {
    if {$kind ni {min max}} {
        error "wave: extreme takes min or max, not $kind"
    }
    if {$t1 < $t0} {
        error "wave: window ends before it starts"
    }
    set times [Column $wave time]
    set values [Column $wave $name]
    set best [at $wave $name $t0]
    set last [at $wave $name $t1]
    set best [expr {$kind eq "min" ? min($best, $last) : max($best, $last)}]
    set i [Index $times $t0]
    set n [llength $times]
    for {incr i} {$i < $n && [lindex $times $i] < $t1} {incr i} {
        set v [lindex $values $i]
        set best [expr {$kind eq "min" ? min($best, $v) : max($best, $v)}]
    }
    return $best
}

# Trapezoidal integral over [t0, t1]
proc wave::integral {wave name t0 t1} {
    if {$t1 < $t0} {
        error "wave: window ends before it starts"
    }
    set times [Column $wave time]
    set values [Column $wave $name]
    set i [Index $times $t0]
    set tprevious $t0
    set previous [at $wave $name $t0]
    set sum 0.0
    set n [llength $times]
    for {incr i} {$i < $n && [lindex $times $i] < $t1} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($v + $previous) * ($t - $tprevious)}]
        set tprevious $t
        set previous $v
    }
    set v [at $wave $name $t1]
    return [expr {$sum + 0.5 * ($v + $previous) * ($t1 - $tprevious)}]
}

package provide wave 1.0
