# Array bench figures: spread of the word rows' M2 falls and the replica's lag behind them

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval array_bench {
    variable words 16
}

# For every search, each word's M2 and the replica's M2R at 50% on the way down,
# timed from CLK at 50%. The spread is (slowest - fastest) / mean in percent, the
# largest over searches; the lag is M2R less the slowest M2, the least over searches.
proc array_bench::measure {wave cycles} {
    variable words
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set spread {}
    set lag {}
    foreach edge [sequence::search_edges $wave $cycles array] {
        lassign $edge cycle clock stop
        set falls {}
        for {set word 0} {$word < $words} {incr word} {
            set time [wave::cross $wave v(xarray.xw${word}_m2) $half fall $clock $stop]
            if {$time eq ""} {
                error "array: cycle [dict get $cycle index]: M2 of word $word never falls"
            }
            lappend falls [expr {$time - $clock}]
        }
        set replica [wave::cross $wave v(m2r) $half fall $clock $stop]
        if {$replica eq ""} {
            error "array: cycle [dict get $cycle index]: M2R never falls"
        }
        set slowest [tcl::mathfunc::max {*}$falls]
        set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$falls]] / $words}]
        lappend spread [expr {100.0 * ($slowest - [tcl::mathfunc::min {*}$falls]) / $mean}]
        lappend lag [expr {($replica - $clock - $slowest) * 1e12}]
    }
    if {[llength $spread] == 0} {
        error "array: the sequence has no search"
    }
    return [dict create m2_spread_pct [tcl::mathfunc::max {*}$spread] replica_lag_ps [tcl::mathfunc::min {*}$lag]]
}

proc array_bench::main {directory sequence_file} {
    set figures [measure [wave::load [file join $directory array.dat]] [sequence::load $sequence_file]]
    post::print $figures {m2_spread_pct replica_lag_ps}
}

if {[post::invoked [info script]]} {
    post::run array array_bench::main [file join $here .. tests cases array_sequence.txt]
}
