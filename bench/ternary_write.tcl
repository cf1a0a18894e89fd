# Ternary write bench figures: word 15's flag after each write, by the macro bench's check

set here [file dirname [file normalize [info script]]]
source [file join $here macro.tcl]

namespace eval ternary_write {
    variable word 15
}

proc ternary_write::main {directory sequence_file} {
    variable word
    set wave [wave::load [file join $directory ternary_write.dat]]
    set figures [macro::measure $wave [sequence::load $sequence_file] [list $word] v(ml%d)]
    foreach miss [lrange [dict get $figures misses] 0 19] {
        puts "miss: $miss"
    }
    post::print $figures {flags_checked flags_correct_pct clk_to_flag_ns match_delay_ns}
}

if {[post::invoked [info script]]} {
    post::run ternary_write ternary_write::main [file join $here .. tests cases ternary_write_sequence.txt]
}
