# Hazard bench figures: matchline distance from REF over the sense window

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval hazard {
    variable word 15

    # strobe path: name, trace, edge
    variable stages {
        slen_ns v(slen) rise
        searchline_ns sline rise
        replica_m1_ns replica_m1 fall
        replica_m1b_ns replica_m1b rise
        m2r_ns v(m2r) fall
        detector_ns v(xtiming.det) rise
        sae_ns v(sae) rise
    }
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
        lassign [sequence::window $cycle] start stop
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

# Time from the latches' decision to PREB at 50% on its way down, least over the
# searches. A latch has decided once its outputs are half the supply apart, and
# the slower of the two latches on the trace counts.
proc hazard::sense_lead {wave cycles} {
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set least {}
    foreach cycle $cycles {
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        lassign [sequence::window $cycle] start stop
        set open [wave::cross $wave v(sae) $half rise $start $stop]
        if {$open eq ""} {
            # the margin rows already fail such a search
            continue
        }
        set decided {}
        foreach trace {split split0} {
            set ends {}
            foreach direction {rise fall} level [list $half [expr {-$half}]] {
                set time [wave::cross $wave $trace $level $direction $open $stop]
                if {$time ne ""} {
                    lappend ends $time
                }
            }
            # a latch that never decides counts as deciding at the end of the cycle,
            # which puts it after precharge and fails the row with a figure
            lappend decided [expr {[llength $ends] ? [tcl::mathfunc::min {*}$ends] : $stop}]
        }
        set precharge [wave::cross $wave v(preb) $half fall $open $stop]
        if {$precharge eq ""} {
            error "hazard: cycle [dict get $cycle index]: PREB never falls"
        }
        set lead [expr {$precharge - [tcl::mathfunc::max {*}$decided]}]
        if {$least eq "" || $lead < $least} {
            set least $lead
        }
    }
    if {$least eq ""} {
        error "hazard: no search was strobed"
    }
    return [expr {$least * 1e9}]
}

# REF's window. For every strobed search: REF and ML at the decision as fractions of
# the supply, and REF's fall from its level at the clock edge to the lowest point
# before the strobe. Gives REF's lowest and highest level at the decision, the
# lowest ML of a search whose flag is 0 (the race), REF's largest swing and the
# latest full-match decision after CLK.
proc hazard::reference {wave cycles} {
    variable word
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set levels {}
    set misses {}
    set swings {}
    set matches {}
    set expected [dict create]
    foreach cycle $cycles flags [sequence::expected $cycles] {
        dict set expected [dict get $cycle index] [lindex $flags $word]
    }
    foreach edge [sequence::search_edges $wave $cycles hazard] {
        lassign $edge cycle clock stop
        set start [lindex [sequence::window $cycle] 0]
        set window [window $wave $half $start $stop]
        if {$window eq ""} {
            continue
        }
        lassign $window open decision
        set ref [wave::at $wave v(ref) $decision]
        lappend levels [expr {$ref / $vdd}]
        if {[dict get $expected [dict get $cycle index]]} {
            lappend matches [expr {($decision - $clock) * 1e9}]
        } else {
            lappend misses [expr {($ref + [wave::at $wave margin $decision]) / $vdd}]
        }
        set shared [wave::extreme $wave v(ref) min $clock $open]
        lappend swings [expr {([wave::at $wave v(ref) $clock] - $shared) / $vdd}]
    }
    if {[llength $misses] == 0 || [llength $matches] == 0} {
        error "hazard: REF's window needs strobed searches that miss and that match"
    }
    return [dict create \
        ref_low_frac [tcl::mathfunc::min {*}$levels] \
        ref_high_frac [tcl::mathfunc::max {*}$levels] \
        ref_swing_frac [tcl::mathfunc::max {*}$swings] \
        race_ml_frac [tcl::mathfunc::min {*}$misses] \
        match_decision_ns [tcl::mathfunc::max {*}$matches]]
}

# Latest time after CLK of each stage of the strobe path over the searches, all
# at 50% of the supply
proc hazard::stages {wave cycles} {
    variable stages
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set latest [dict create]
    foreach edge [sequence::search_edges $wave $cycles hazard] {
        lassign $edge cycle clock stop
        set start [lindex [sequence::window $cycle] 0]
        if {[wave::cross $wave v(sae) $half rise $start $stop] eq ""} {
            continue
        }
        foreach {name signal direction} $stages {
            set time [wave::cross $wave $signal $half $direction $clock $stop]
            if {$time eq ""} {
                error "hazard: cycle [dict get $cycle index]: $signal never crosses"
            }
            set delay [expr {($time - $clock) * 1e9}]
            if {![dict exists $latest $name] || $delay > [dict get $latest $name]} {
                dict set latest $name $delay
            }
        }
    }
    if {[dict size $latest] == 0} {
        error "hazard: no search was strobed"
    }
    return $latest
}

proc hazard::main {directory sequence_file} {
    set wave [wave::load [file join $directory hazard.dat]]
    set cycles [sequence::load $sequence_file]
    set figures [measure $wave $cycles]
    foreach note [dict get $figures notes] {
        puts "note: $note"
    }
    lassign [dict get $figures worst] margin index label
    puts "least margin in cycle $index ($label)"
    dict set figures sense_lead_ns [sense_lead $wave $cycles]
    set window [reference $wave $cycles]
    set stage_times [stages $wave $cycles]
    set figures [dict merge $figures $window $stage_times]
    post::print $figures [list margin_mv match_margin_mv sense_lead_ns {*}[dict keys $window] \
        {*}[dict keys $stage_times]]
}

# the ternary bench gives its own sequence
if {[post::invoked [info script]]} {
    post::run hazard hazard::main [post::sequence_argument hazard.tcl $argv \
        [file join $here .. tests cases hazard_sequence.txt]]
}
