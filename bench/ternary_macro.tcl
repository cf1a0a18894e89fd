# Ternary macro bench figures, by the binary macro bench's procedures and the ternary rule

set here [file dirname [file normalize [info script]]]
source [file join $here macro.tcl]

namespace eval ternary_macro {}

proc ternary_macro::main {directory sequence_file} {
    set wave [wave::load [file join $directory ternary_macro.dat]]
    set figures [macro::measure $wave [sequence::load $sequence_file]]
    foreach miss [concat [lrange [dict get $figures misses] 0 19] [lrange [dict get $figures hit_addr_misses] 0 19]] {
        puts "miss: $miss"
    }
    post::print $figures {flags_checked flags_correct_pct clk_to_flag_ns match_delay_ns
        hit_addr_checked hit_addr_correct_pct clk_to_addr_ns}
}

if {[post::invoked [info script]]} {
    post::run ternary_macro ternary_macro::main [file join $here .. tests cases ternary_macro_sequence.txt]
}
