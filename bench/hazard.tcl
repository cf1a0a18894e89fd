# Hazard bench figures: matchline distance from REF over the sense window

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval hazard {
    variable word 15
}

# Sense window of one search: SAE at 50% until the latch's internal outputs are
# half the supply apart; empty when SAE never rises
proc hazard::window {wave half start stop} {
    set open [wave::cross $wave v(sae) $half rise $start $stop]
    if {$open eq ""} {
        return {}
    }
    set ends {}
    foreach direction {rise fall} level [list $half [expr {-$half}]] {
        set time [wave::cross $wave split $level $direction $open $stop]
        if {$time ne ""} {
            lappend ends $time
        }
    }
    set close [expr {[llength $ends] ? [tcl::mathfunc::min {*}$ends] : $stop}]
    return [list $open $close]
}

# Least ML - REF over the window of each search whose flag must be 0, and least
# REF - ML for each true match; a search with no strobe counts as -VDD
proc hazard::measure {wave cycles} {
    variable word
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set miss_margins {}
    set match_margins {}
    set worst {}
    set notes {}
    foreach cycle $cycles flags [sequence::expected $cycles] {
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        set start [expr {[dict get $cycle rise_ns] * 1e-9}]
        set stop [expr {$start + [dict get $cycle period_ns] * 1e-9}]
        set window [window $wave $half $start $stop]
        set flag [lindex $flags $word]
        if {$window eq ""} {
            set margin [expr {-$vdd}]
            lappend notes "cycle [dict get $cycle index]: no strobe"
        } else {
            lassign $window open close
            if {$flag} {
                set margin [expr {-[wave::extreme $wave margin max $open $close]}]
            } else {
                set margin [wave::extreme $wave margin min $open $close]
            }
        }
        if {$flag} {
            lappend match_margins $margin
        } else {
            lappend miss_margins $margin
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin [dict get $cycle index] [dict get $cycle label]]
            }
        }
    }
    if {[llength $miss_margins] == 0 || [llength $match_margins] == 0} {
        error "hazard: the sequence needs searches that miss and searches that match"
    }
    return [dict create \
        margin_mv [expr {[tcl::mathfunc::min {*}$miss_margins] * 1e3}] \
        match_margin_mv [expr {[tcl::mathfunc::min {*}$match_margins] * 1e3}] \
        worst $worst notes $notes]
}

proc hazard::main {directory sequence_file} {
    set figures [measure [wave::load [file join $directory hazard.dat]] [sequence::load $sequence_file]]
    foreach note [dict get $figures notes] {
        puts "note: $note"
    }
    lassign [dict get $figures worst] margin index label
    puts "least margin in cycle $index ($label)"
    post::print $figures {margin_mv match_margin_mv}
}

if {[post::invoked [info script]]} {
    post::run hazard hazard::main [file join $here .. tests cases hazard_sequence.txt]
}
