# Priority encoder bench figures: outputs against the lowest matching word, and delay

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval encoder {
    # pattern slots of bench/encoder.spice, in seconds
    variable first 1e-9
    variable slot 2e-9
    variable outputs {v(hit) v(addr0) v(addr1) v(addr2) v(addr3)}
}

# Every output at the end of each slot against the flags seen at the encoder's inputs,
# and the delay from the last QS crossing of a slot to the last output crossing, in
# every slot where an output must change
proc encoder::measure {wave} {
    variable first
    variable slot
    variable outputs
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set stop [lindex [wave::Column $wave time] end]
    set slots [expr {int(($stop - $first) / $slot + 1e-6)}]
    if {$slots < 2} {
        error "encoder: the run holds fewer than two patterns"
    }

    set checked 0
    set correct 0
    set delays {}
    set misses {}
    set previous {}
    for {set index 0} {$index < $slots} {incr index} {
        set start [expr {$first + $index * $slot}]
        set end [expr {$start + $slot}]
        set sample [expr {$end - 50e-12}]
        set flags {}
        for {set word 0} {$word < 16} {incr word} {
            set input [wave::level $wave v(matchb$word) $sample $vdd]
            if {$input eq "x"} {
                error "encoder: pattern $index: MATCHB$word is between the rails"
            }
            lappend flags [expr {!$input}]
        }
        set expected [sequence::priority $flags]
        set change 0
        foreach node $outputs value $expected before $previous {
            set seen [wave::level $wave $node $sample $vdd]
            incr checked
            if {$seen eq $value} {
                incr correct
            } else {
                lappend misses "pattern $index $node: $seen, not $value"
            }
            if {$before ne "" && $before ne $value} {
                set change 1
            }
        }
        set previous $expected
        if {!$change} {
            continue
        }
        set input {}
        for {set word 0} {$word < 16} {incr word} {
            set time [wave::last_cross $wave v(qs$word) $half $start $end]
            if {$time ne "" && ($input eq "" || $time > $input)} {
                set input $time
            }
        }
        if {$input eq ""} {
            error "encoder: pattern $index changes an output but no flag"
        }
        set output $end
        set last {}
        foreach node $outputs {
            set time [wave::last_cross $wave $node $half $input $end]
            if {$time ne "" && ($last eq "" || $time > $last)} {
                set last $time
            }
        }
        if {$last ne ""} {
            set output $last
        }
        lappend delays [expr {$output - $input}]
    }
    if {[llength $delays] == 0} {
        error "encoder: no pattern changes an output"
    }
    return [dict create encoder_checked $checked \
        encoder_correct_pct [expr {100.0 * $correct / $checked}] \
        encoder_delay_ns [expr {[tcl::mathfunc::max {*}$delays] * 1e9}] \
        misses $misses]
}

proc encoder::main {directory} {
    set figures [measure [wave::load [file join $directory encoder.dat]]]
    foreach miss [lrange [dict get $figures misses] 0 19] {
        puts "miss: $miss"
    }
    post::print $figures {encoder_checked encoder_correct_pct encoder_delay_ns}
}

if {[post::invoked [info script]]} {
    post::run encoder encoder::main
}
