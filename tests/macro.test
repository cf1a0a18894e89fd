# Macro bench figures on synthetic flags and matchlines

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench macro.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests macro]
file mkdir $cases

# Flags, matchlines, HIT and ADDR that follow the expected flags. A delay is given per
# {cycle word} or {cycle output}, counted from the clock at 50%; "never" leaves the node
# where it is, as does an x.
proc macro_wave {cycles {flag_delays {}} {ml_delays {}} {vdd 1.8} {ref_levels {0.3 0.55 0.695}}
        {output_delays {}}} {
    set clock {}
    set ref {}
    foreach cycle $cycles {
        set rise [expr {[dict get $cycle rise_ns] * 1e-9 + 50e-12}]
        lappend clock [list $rise $vdd] [list [expr {$rise + [dict get $cycle high_ns] * 1e-9}] 0]
        # REF lifted in the low phase, shared down early in the high phase, and kicked
        # up at the strobe, so its lowest point in the high phase is the cycle's level
        set index [expr {[llength $ref] / 5}]
        set fraction [expr {$index < [llength $ref_levels] ? [lindex $ref_levels $index] : 0.7}]
        lappend ref [list [expr {$rise + 0.3e-9}] [expr {($fraction + 0.3) * $vdd}]] \
            [list [expr {$rise + 0.5e-9}] [expr {$fraction * $vdd}]] \
            [list [expr {$rise + 1.2e-9}] [expr {($fraction + 0.2) * $vdd}]] \
            [list [expr {$rise + 1.4e-9}] [expr {($fraction + 0.03) * $vdd}]] \
            [list [expr {$rise + 3e-9}] [expr {($fraction + 0.3) * $vdd}]]
    }
    set level [lrepeat 16 0]
    for {set word 0} {$word < 16} {incr word} {
        set flag_changes($word) {}
        set ml_changes($word) {}
    }
    set outputs {hit addr0 addr1 addr2 addr3}
    set output_level [lrepeat 5 0]
    foreach name $outputs {
        set output_changes($name) {}
    }
    foreach cycle $cycles flags [sequence::expected $cycles] {
        if {[dict get $cycle op] ni {search both}} {
            continue
        }
        set index [dict get $cycle index]
        set clock50 [expr {[dict get $cycle rise_ns] * 1e-9 + 50e-12}]
        set precharge [expr {$clock50 + [dict get $cycle high_ns] * 1e-9 + 0.5e-9}]
        foreach name $outputs value [sequence::priority $flags] {
            set delay 0.8e-9
            if {[dict exists $output_delays "$index $name"]} {
                set delay [dict get $output_delays "$index $name"]
            }
            set position [lsearch $outputs $name]
            if {$value ne "x" && $value != [lindex $output_level $position] && $delay ne "never"} {
                lappend output_changes($name) [list [expr {$clock50 + $delay}] [expr {$value * $vdd}]]
                lset output_level $position $value
            }
        }
        for {set word 0} {$word < 16} {incr word} {
            set flag [lindex $flags $word]
            if {$flag eq "x"} {
                continue
            }
            set delay 0.5e-9
            if {[dict exists $flag_delays "$index $word"]} {
                set delay [dict get $flag_delays "$index $word"]
            }
            if {$flag != [lindex $level $word] && $delay ne "never"} {
                lappend flag_changes($word) [list [expr {$clock50 + $delay}] [expr {$flag * $vdd}]]
                lset level $word $flag
            }
            set delay 0.3e-9
            if {[dict exists $ml_delays "$index $word"]} {
                set delay [dict get $ml_delays "$index $word"]
            }
            if {$flag && $delay ne "never"} {
                lappend ml_changes($word) [list [expr {$clock50 + $delay}] 0] [list $precharge $vdd]
            }
        }
    }
    set signals [dict create v(vdd) [list [list 0.0 $vdd]] v(clk) [edges 0 $clock] \
        v(xdut.ref) [edges [expr {([lindex $ref_levels 0] + 0.3) * $vdd}] $ref]]
    for {set word 0} {$word < 16} {incr word} {
        dict set signals v(match$word) [edges 0 $flag_changes($word)]
        dict set signals v(xdut.ml$word) [edges $vdd $ml_changes($word)]
    }
    foreach name $outputs {
        dict set signals v($name) [edges 0 $output_changes($name)]
    }
    return [build $signals [expr {[sequence::stop_ns $cycles] * 1e-9}]]
}

proc preload_all {} {
    set text ""
    for {set word 0} {$word < 16} {incr word} {
        append text [format "preload %d %04X\n" $word [expr {$word * 0x1111}]]
    }
    return $text
}

# Word 1 matches, then words 1 and 2 swap, then word 3 joins word 2
set sequence_file [write_text [file join $cases sequence.txt] [string cat \
    "period 5.0\nhigh 2.5\n" [preload_all] \
    "idle settle\nsearch 1111\nsearch 2222\nwrite 3 2222\nsearch 2222\n"]]
set cycles [sequence::load $sequence_file]

proc figures {wave} {
    set figures [macro::measure $wave $::cycles]
    list [dict get $figures flags_checked] [format %.4g [dict get $figures flags_correct_pct]] \
        [format %.4g [dict get $figures clk_to_flag_ns]] [format %.4g [dict get $figures match_delay_ns]]
}

# Known answers
test macro-2.1 {slowest flag is a falling one} -body {
    figures [macro_wave $cycles {{2 1} 1.2e-9 {2 2} 0.7e-9 {4 3} 0.9e-9}]
} -result {64 100 1.2 0.3}

test macro-2.2 {slowest flag is the last rising one} -body {
    figures [macro_wave $cycles {{2 1} 0.7e-9 {2 2} 0.9e-9 {4 3} 1.4e-9}]
} -result {64 100 1.4 0.3}

test macro-2.3 {slowest matchline last} -body {
    figures [macro_wave $cycles {} {{1 1} 0.31e-9 {2 2} 0.45e-9 {4 2} 0.38e-9 {4 3} 0.52e-9}]
} -result {64 100 0.5 0.52}

test macro-2.4 {slowest matchline first} -body {
    figures [macro_wave $cycles {} {{1 1} 0.6e-9 {2 2} 0.45e-9 {4 2} 0.38e-9 {4 3} 0.52e-9}]
} -result {64 100 0.5 0.6}

test macro-2.5 {lower supply} -body {
    figures [macro_wave $cycles {{2 2} 0.8e-9} {{4 3} 0.4e-9} 1.62]
} -result {64 100 0.8 0.4}

# Failures in the wave
test macro-3.1 {flag that never falls} -body {
    set figures [macro::measure [macro_wave $cycles {{2 1} never}] $cycles]
    list [format %.4g [dict get $figures flags_correct_pct]] \
        [format %.4g [dict get $figures clk_to_flag_ns]] [dict get $figures misses]
} -result {96.88 4.95 {{cycle 2 word 1: 1, not 0} {cycle 3 word 1: 1, not 0}}}

test macro-3.2 {matchline that never falls} -body {
    figures [macro_wave $cycles {} {{4 2} never}]
} -result {64 100 0.5 4.95}

test macro-3.3 {flag left between the rails} -body {
    set wave [macro_wave $cycles]
    dict set wave v(match7) [lmap value [dict get $wave v(match7)] {expr {0.9}}]
    set figures [macro::measure $wave $cycles]
    list [format %.4g [dict get $figures flags_correct_pct]] [lindex [dict get $figures misses] 0]
} -result {93.75 {cycle 1 word 7: x, not 0}}

test macro-3.4 {flag on the wrong word} -body {
    set wave [macro_wave $cycles]
    set swap [dict get $wave v(match2)]
    dict set wave v(match2) [dict get $wave v(match5)]
    dict set wave v(match5) $swap
    dict get [macro::measure $wave $cycles] misses
} -result {{cycle 2 word 2: 0, not 1} {cycle 2 word 5: 1, not 0} {cycle 3 word 2: 0, not 1} {cycle 3 word 5: 1, not 0} {cycle 4 word 2: 0, not 1} {cycle 4 word 5: 1, not 0}}

test macro-3.5 {no clock} -body {
    set wave [macro_wave $cycles]
    dict set wave v(clk) [lrepeat [llength [dict get $wave time]] 0.0]
    macro::measure $wave $cycles
} -returnCodes error -match glob -result {*no clock edge in cycle 0*}

test macro-3.6 {missing matchline} -body {
    macro::measure [dict remove [macro_wave $cycles] v(xdut.ml2)] $cycles
} -returnCodes error -match glob -result {*no signal v(xdut.ml2)*}

test macro-3.7 {missing flag} -body {
    macro::measure [dict remove [macro_wave $cycles] v(match15)] $cycles
} -returnCodes error -match glob -result {*no signal v(match15)*}

test macro-3.8 {run shorter than the sequence} -body {
    set wave [macro_wave $cycles]
    set keep [expr {[llength [dict get $wave time]] / 2}]
    dict for {name values} $wave {
        dict set wave $name [lrange $values 0 $keep]
    }
    macro::measure $wave $cycles
} -returnCodes error -match glob -result {*outside the run*}

test macro-3.9 {sequence without a search} -body {
    set quiet [sequence::load [write_text [file join $cases no_search.txt] \
        "period 5.0\nhigh 2.5\n[preload_all]idle\nwrite 1 0000\n"]]
    macro::measure [macro_wave $quiet] $quiet
} -returnCodes error -match glob -result {*checks no flag*}

test macro-3.10 {searches that never change a flag} -body {
    set same [sequence::load [write_text [file join $cases same_key.txt] \
        "period 5.0\nhigh 2.5\n[preload_all]search 1111\nsearch 1111\n"]]
    macro::measure [macro_wave $same] $same
} -returnCodes error -match glob -result {*changes no flag*}

# REF's start-up
test macro-5.1 {REF settles, known answer} -body {
    macro::settle [macro_wave $cycles] $cycles
} -result 2

test macro-5.2 {a late excursion counts} -body {
    list [macro::settle [macro_wave $cycles {} {} 1.8 {0.3 0.55 0.695 0.74 0.7}] $cycles] \
        [macro::settle [macro_wave $cycles {} {} 1.8 {0.3 0.74 0.695 0.7 0.7}] $cycles]
} -result {4 2}

test macro-5.3 {lower supply} -body {
    macro::settle [macro_wave $cycles {} {} 1.62 {0.3 0.55 0.695}] $cycles
} -result 2

test macro-5.4 {wave without REF} -body {
    macro::settle [dict remove [macro_wave $cycles] v(xdut.ref)] $cycles
} -returnCodes error -match glob -result {*no signal v(xdut.ref)*}

# The wave with one node held at a level over [t0, t1], 10 ps edges
proc hold_level {wave name t0 t1 level} {
    set times [lsort -real -unique [concat [dict get $wave time] \
        [list $t0 [expr {$t0 + 10e-12}] [expr {$t1 - 10e-12}] $t1]]]
    set result [dict create time $times]
    foreach signal [dict keys $wave] {
        if {$signal eq "time"} {
            continue
        }
        dict set result $signal [lmap t $times {
            if {$signal eq $name && $t > $t0 && $t < $t1} {
                set level
            } else {
                wave::at $wave $signal $t
            }
        }]
    }
    return $result
}

# HIT and ADDR: word 1, then word 2 (ADDR0 falls, ADDR1 rises), then words 2 and 3
proc output_figures {wave {cycles {}}} {
    if {$cycles eq ""} {
        set cycles $::cycles
    }
    set figures [macro::measure $wave $cycles]
    list [dict get $figures hit_addr_checked] [format %.4g [dict get $figures hit_addr_correct_pct]] \
        [format %.4g [dict get $figures clk_to_addr_ns]] [dict get $figures hit_addr_misses]
}

test macro-6.1 {HIT and ADDR, known answer} -body {
    output_figures [macro_wave $cycles]
} -result {15 100 0.8 {}}

test macro-6.2 {last output crossing, in either order} -body {
    list [output_figures [macro_wave $cycles {} {} 1.8 {0.3 0.55 0.695} {{2 addr0} 1.1e-9 {2 addr1} 0.9e-9}]] \
        [output_figures [macro_wave $cycles {} {} 1.8 {0.3 0.55 0.695} {{2 addr0} 0.9e-9 {2 addr1} 1.3e-9}]]
} -result {{15 100 1.1 {}} {15 100 1.3 {}}}

test macro-6.3 {the last crossing of a glitch counts} -body {
    set clock [expr {[dict get [lindex $cycles 2] rise_ns] * 1e-9 + 50e-12}]
    output_figures [hold_level [macro_wave $cycles] v(hit) [expr {$clock + 1.4e-9}] \
        [expr {$clock + 1.6e-9}] 0.0]
} -result {15 100 1.595 {}}

test macro-6.4 {output that never changes} -body {
    output_figures [macro_wave $cycles {} {} 1.8 {0.3 0.55 0.695} {{2 addr1} never}]
} -result {15 93.33 4.95 {{cycle 2 ADDR1: 0, not 1}}}

test macro-6.5 {ADDR bits swapped} -body {
    set wave [macro_wave $cycles]
    set swap [dict get $wave v(addr0)]
    dict set wave v(addr0) [dict get $wave v(addr1)]
    dict set wave v(addr1) $swap
    lindex [output_figures $wave] 3
} -result {{cycle 1 ADDR0: 0, not 1} {cycle 1 ADDR1: 1, not 0} {cycle 2 ADDR0: 1, not 0} {cycle 2 ADDR1: 0, not 1} {cycle 4 ADDR0: 1, not 0} {cycle 4 ADDR1: 0, not 1}}

test macro-6.6 {HIT missing from the run} -body {
    macro::measure [dict remove [macro_wave $cycles] v(hit)] $cycles
} -returnCodes error -match glob -result {*no signal v(hit)*}

test macro-6.7 {searches that never change HIT or ADDR} -body {
    set same [sequence::load [write_text [file join $cases same_output.txt] \
        "period 5.0\nhigh 2.5\n[preload_all]search 1111\nwrite 3 1111\nsearch 1111\n"]]
    macro::measure [macro_wave $same] $same
} -returnCodes error -match glob -result {*never changes them*}

# A write to word 2 while it is searched: its flag, HIT and ADDR are left out there,
# and the next search's change of HIT or ADDR is still timed
set both_file [write_text [file join $cases both.txt] [string cat \
    "period 5.0\nhigh 2.5\n" [preload_all] \
    "idle settle\nsearch 1111\nboth 2 0000 2222\nsearch 1111\nsearch 0000\n"]]
set both_cycles [sequence::load $both_file]

test macro-6.8 {write with a search, known answer} -body {
    set figures [macro::measure [macro_wave $both_cycles] $both_cycles]
    list [dict get $figures flags_checked] [dict get $figures hit_addr_checked] \
        [format %.4g [dict get $figures clk_to_addr_ns]] [dict get $figures misses] \
        [dict get $figures hit_addr_misses]
} -result {63 15 0.8 {} {}}

test macro-6.9 {the written word's flag and the outputs are not judged in that cycle} -body {
    set wave [macro_wave $both_cycles]
    set clock [expr {[dict get [lindex $both_cycles 2] rise_ns] * 1e-9 + 50e-12}]
    foreach name {v(match2) v(hit) v(addr1)} level {1.8 0.0 1.8} {
        set wave [hold_level $wave $name [expr {$clock + 1e-9}] [expr {$clock + 4.98e-9}] $level]
    }
    set figures [macro::measure $wave $both_cycles]
    list [dict get $figures flags_correct_pct] [dict get $figures hit_addr_correct_pct] \
        [format %.4g [dict get $figures clk_to_flag_ns]]
} -result {100.0 100.0 0.5}

test macro-6.10 {the next search times a change from a defined output only} -body {
    output_figures [macro_wave $both_cycles {} {} 1.8 {0.3 0.55 0.695} {{3 addr0} 1.7e-9}] $both_cycles
} -result {15 100 1.7 {}}

# Files and the script
test macro-4.1 {figures from a run folder} -body {
    set folder [file join $cases run]
    file mkdir $folder
    write_wave [file join $folder macro.dat] [macro_wave $cycles {{2 1} 1.2e-9} {{2 2} 0.45e-9}]
    macro::main $folder $sequence_file
} -output "flags_checked = 64\nflags_correct_pct = 100\nclk_to_flag_ns = 1.2\nmatch_delay_ns = 0.45\nref_settle_cycles = 2\nhit_addr_checked = 15\nhit_addr_correct_pct = 100\nclk_to_addr_ns = 0.8\n"

test macro-4.2 {misses are printed} -body {
    set folder [file join $cases run_miss]
    file mkdir $folder
    write_wave [file join $folder macro.dat] [macro_wave $cycles {{4 3} never}]
    macro::main $folder $sequence_file
} -match glob -output "miss: cycle 4 word 3: 0, not 1\n*flags_correct_pct = 98.44\n*"

test macro-4.5 {HIT and ADDR misses are printed} -body {
    set folder [file join $cases run_output_miss]
    file mkdir $folder
    write_wave [file join $folder macro.dat] [macro_wave $cycles {} {} 1.8 {0.3 0.55 0.695} {{1 hit} never}]
    macro::main $folder $sequence_file
} -match glob -output "miss: cycle 1 HIT: 0, not 1\n*hit_addr_correct_pct = 93.33\nclk_to_addr_ns = 0.8\n"

test macro-4.3 {script without a run folder} -body {
    catch {exec env -u SIGNOFF_DIR tclsh [file join $root bench macro.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {macro: SIGNOFF_DIR is not set}}

test macro-4.4 {script with an empty run folder} -body {
    set folder [file join $cases empty_run]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench macro.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no waveform file*macro.dat" $message]
} -result {1 1}

cleanupTests
