# Files and piecewise-linear traces for the bench tests

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# A wave as the benches' wrdata writes it, one column per signal
proc write_wave {path wave} {
    set names [dict keys $wave]
    set columns [lmap name $names {dict get $wave $name}]
    set text "[join $names " "]\n"
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        append text "[join [lmap column $columns {lindex $column $row}] " "]\n"
    }
    return [write_text $path $text]
}

# Piecewise-linear signals on one time grid
proc value_at {points t} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$t <= $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 v0
    }
    return $v0
}

proc build {signals stop} {
    set times [list 0.0 $stop]
    foreach points [dict values $signals] {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time $times]
    dict for {name points} $signals {
        dict set wave $name [lmap t $times {value_at $points $t}]
    }
    return $wave
}

# 100 ps edges centred on each change time
proc edges {start changes} {
    set points [list [list 0.0 $start]]
    set level $start
    foreach change $changes {
        lassign $change time next
        lappend points [list [expr {$time - 50e-12}] $level] [list [expr {$time + 50e-12}] $next]
        set level $next
    }
    return $points
}
