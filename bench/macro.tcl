# Macro bench figures: flag, HIT and ADDR checks against the sequence, clock to flag
# and to ADDR, match delay

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval macro {}

# Figures from one run: every flag at the end of each cycle once a search has run,
# clock (50%) to flag (50%) for every flag that must change, clock to a matching ML at
# 50%, and after each search HIT and ADDR against the lowest matching word, with clock
# to their last crossing. A flag left x by a write in the searching cycle is not judged,
# nor are HIT and ADDR in that cycle. A bench that holds only some words names them and
# its matchline node as a format of the word; HIT and ADDR are then left out, since the
# encoder needs every word's flag.
proc macro::measure {wave cycles {words {}} {matchline v(xdut.ml%d)}} {
    set whole [expr {$words eq ""}]
    if {$whole} {
        for {set word 0} {$word < 16} {incr word} {
            lappend words $word
        }
    }
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set expected [sequence::expected $cycles]
    set outputs {v(hit) v(addr0) v(addr1) v(addr2) v(addr3)}

    set checked 0
    set correct 0
    set clk_to_flag {}
    set match_delay {}
    set misses {}
    set output_checked 0
    set output_correct 0
    set clk_to_addr {}
    set output_misses {}
    set previous {}
    set previous_outputs {}
    foreach cycle $cycles flags $expected {
        lassign [sequence::window $cycle] rise stop
        set sample [expr {$stop - 50e-12}]
        set clock [wave::cross $wave v(clk) $half rise [expr {$rise - 50e-12}] $stop]
        if {$clock eq ""} {
            error "macro: no clock edge in cycle [dict get $cycle index]"
        }
        if {$flags eq ""} {
            continue
        }
        set index [dict get $cycle index]
        set op [dict get $cycle op]
        set search [expr {$op in {search both}}]
        foreach word $words {
            set flag [lindex $flags $word]
            set node v(match$word)
            if {$flag eq "x"} {
                continue
            }
            set seen [wave::level $wave $node $sample $vdd]
            incr checked
            if {$seen eq $flag} {
                incr correct
            } else {
                lappend misses "cycle $index word $word: $seen, not $flag"
            }
            set before [lindex $previous $word]
            if {$search && $before ne "" && $before ne "x" && $before ne $flag} {
                set edge [expr {$flag ? "rise" : "fall"}]
                set time [wave::cross $wave $node $half $edge $clock $stop]
                lappend clk_to_flag [expr {$time eq "" ? $stop - $clock : $time - $clock}]
            }
            if {$search && $flag} {
                set time [wave::cross $wave [format $matchline $word] $half fall $clock $stop]
                lappend match_delay [expr {$time eq "" ? $stop - $clock : $time - $clock}]
            }
        }
        set previous $flags

        if {!$search || !$whole} {
            continue
        }
        set wanted [sequence::priority $flags]
        if {$op eq "search"} {
            set change 0
            set last {}
            foreach node $outputs value $wanted before $previous_outputs {
                set seen [wave::level $wave $node $sample $vdd]
                incr output_checked
                if {$seen eq $value} {
                    incr output_correct
                } else {
                    set name [string toupper [string range $node 2 end-1]]
                    lappend output_misses "cycle $index $name: $seen, not $value"
                }
                set time [wave::last_cross $wave $node $half $clock $stop]
                if {$before ne "" && $before ne "x" && $before ne $value} {
                    set change 1
                    # an output that must change and never crosses counts as the whole cycle
                    if {$time eq ""} {
                        set time $stop
                    }
                }
                if {$time ne "" && ($last eq "" || $time > $last)} {
                    set last $time
                }
            }
            if {$change} {
                lappend clk_to_addr [expr {$last - $clock}]
            }
        }
        set previous_outputs $wanted
    }
    if {$checked == 0 || [llength $clk_to_flag] == 0 || [llength $match_delay] == 0} {
        error "macro: the sequence checks no flag, changes no flag or holds no match"
    }
    set figures [dict create flags_checked $checked \
        flags_correct_pct [expr {100.0 * $correct / $checked}] \
        clk_to_flag_ns [expr {[tcl::mathfunc::max {*}$clk_to_flag] * 1e9}] \
        match_delay_ns [expr {[tcl::mathfunc::max {*}$match_delay] * 1e9}] \
        misses $misses]
    if {!$whole} {
        return $figures
    }
    if {$output_checked == 0 || [llength $clk_to_addr] == 0} {
        error "macro: the sequence checks no HIT and ADDR or never changes them"
    }
    return [dict merge $figures [dict create \
        hit_addr_checked $output_checked \
        hit_addr_correct_pct [expr {100.0 * $output_correct / $output_checked}] \
        clk_to_addr_ns [expr {[tcl::mathfunc::max {*}$clk_to_addr] * 1e9}] \
        hit_addr_misses $output_misses]]
}

# REF's start-up: the clock cycles from power-up until REF's shared level (its lowest
# point in the high phase, after the share with D and before the latches' kick lifts
# it) stays within 2% of the supply of its level in the last cycle. The shared level
# moves by about 1.5% with the pattern of searches and writes at ss_cold.
proc macro::settle {wave cycles} {
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set levels {}
    foreach cycle $cycles {
        lassign [sequence::window $cycle] rise stop
        set clock [wave::cross $wave v(clk) $half rise [expr {$rise - 50e-12}] $stop]
        set fall [expr {$clock eq "" ? "" : [wave::cross $wave v(clk) $half fall $clock $stop]}]
        if {$fall eq ""} {
            error "macro: no clock high phase in cycle [dict get $cycle index]"
        }
        lappend levels [wave::extreme $wave v(xdut.ref) min $clock $fall]
    }
    if {[llength $levels] < 2} {
        error "macro: REF's start-up needs at least two cycles"
    }
    set final [lindex $levels end]
    set settled [llength $levels]
    for {set index [expr {[llength $levels] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $levels $index] - $final) > 0.02 * $vdd} {
            break
        }
        set settled $index
    }
    return $settled
}

proc macro::main {directory sequence_file} {
    set wave [wave::load [file join $directory macro.dat]]
    set cycles [sequence::load $sequence_file]
    set figures [measure $wave $cycles]
    dict set figures ref_settle_cycles [settle $wave $cycles]
    foreach miss [lrange [dict get $figures misses] 0 19] {
        puts "miss: $miss"
    }
    foreach miss [lrange [dict get $figures hit_addr_misses] 0 19] {
        puts "miss: $miss"
    }
    post::print $figures {flags_checked flags_correct_pct clk_to_flag_ns match_delay_ns ref_settle_cycles
        hit_addr_checked hit_addr_correct_pct clk_to_addr_ns}
}

if {[post::invoked [info script]]} {
    post::run macro macro::main [file join $here .. tests cases macro_sequence.txt]
}
