# Offset of the sense latch from the ramp in offset.spice

source [file join [file dirname [file normalize [info script]]] lib wave.tcl]
source [file join [file dirname [file normalize [info script]]] lib post.tcl]

namespace eval offset {}

# Input difference at each SAE rise and the decision that follows it
proc offset::decisions {wave} {
    foreach name {v(inp) v(inn) v(sae) v(q)} {
        if {$name ni [wave::names $wave]} {
            error "offset: the waveform has no $name"
        }
    }
    set times [dict get $wave time]
    set start [lindex $times 0]
    set stop [lindex $times end]
    set low [wave::extreme $wave v(sae) min $start $stop]
    set high [wave::extreme $wave v(sae) max $start $stop]
    if {$high - $low < 0.5} {
        error "offset: SAE never strobes"
    }
    set middle [expr {($low + $high) / 2.0}]

    set rises {}
    set falls {}
    set t $start
    while {[set rise [wave::cross $wave v(sae) $middle rise $t]] ne {}} {
        set fall [wave::cross $wave v(sae) $middle fall $rise]
        if {$fall eq {}} {
            break
        }
        lappend rises $rise
        lappend falls $fall
        set t $fall
    }

    # Q is read just before the next strobe, so a near-zero input has the
    # reset phase too, in which the SR latch keeps resolving on its own
    set result {}
    foreach rise $rises fall $falls next [lrange $rises 1 end] {
        set read [expr {$next eq {} ? $stop : $next - 0.05 * ($next - $fall)}]
        set difference [expr {[wave::at $wave v(inp) $rise] - [wave::at $wave v(inn) $rise]}]
        set level [expr {([wave::at $wave v(q) $read] - $low) / ($high - $low)}]
        if {$level > 0.25 && $level < 0.75} {
            error [format "offset: Q is undecided (%.0f%% of the supply) at %.4g s" [expr {100 * $level}] $read]
        }
        lappend result [list $difference [expr {$level >= 0.5}]]
    }
    if {[llength $result] < 2} {
        error "offset: fewer than two strobes in the waveform"
    }
    return $result
}

# Input-referred offset in mV, midway between the last 0 and the first 1 in order of input
proc offset::measure {wave} {
    set ordered [lsort -real -index 0 [decisions $wave]]
    set switches {}
    for {set index 1} {$index < [llength $ordered]} {incr index} {
        lassign [lindex $ordered [expr {$index - 1}]] below before
        lassign [lindex $ordered $index] above after
        if {$before != $after} {
            lappend switches [list $below $above $before]
        }
    }
    if {[llength $switches] == 0} {
        error "offset: the decisions never switch (all [lindex $ordered 0 1])"
    }
    if {[llength $switches] > 1} {
        error "offset: the decisions switch [llength $switches] times"
    }
    lassign [lindex $switches 0] below above before
    if {$before != 0} {
        error "offset: Q falls as the input difference rises, so the inputs or the output are swapped"
    }
    return [expr {500.0 * ($below + $above)}]
}

proc offset::measure_file {path} {
    return [measure [wave::load $path]]
}

proc offset::main {directory} {
    puts [format "offset_mv = %.3f" [measure_file [file join $directory offset.txt]]]
}

if {[post::invoked [info script]]} {
    post::run offset offset::main
}
