# Hazard margin at the hazard deck's own largest step against a fifth of it

set here [file dirname [file normalize [info script]]]
source [file join $here hazard.tcl]

namespace eval hazard_step {}

# Change of the hazard margin from the fine step to the deck's own, in percent of
# the fine step's margin
proc hazard_step::change {own fine} {
    if {$fine <= 0} {
        error "hazard_step: the margin at the fine step is $fine mV, so no change can be given"
    }
    return [expr {abs($own - $fine) / $fine * 100.0}]
}

proc hazard_step::main {directory sequence_file} {
    set cycles [sequence::load $sequence_file]
    set figures [dict create]
    foreach {name data} {margin_mv hazard.dat fine_margin_mv hazard_fine.dat} {
        set wave [wave::load [file join $directory $data]]
        dict set figures $name [dict get [hazard::measure $wave $cycles] margin_mv]
    }
    dict set figures step_change_pct [change [dict get $figures margin_mv] \
        [dict get $figures fine_margin_mv]]
    post::print $figures {margin_mv fine_margin_mv step_change_pct}
}

if {[post::invoked [info script]]} {
    post::run hazard_step hazard_step::main [file join $here .. tests cases hazard_sequence.txt]
}
