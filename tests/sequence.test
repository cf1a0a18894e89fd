# Bench sequence files, initial contents and expected flags

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib wave.tcl]
source [file join $root bench lib sequence.tcl]

set cases [file join $root build tests sequence]
file mkdir $cases

proc write_case {name text} {
    set path [file join $::cases $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc preload_all {value {except {}}} {
    set text ""
    for {set word 0} {$word < 16} {incr word} {
        if {$word ne $except} {
            append text "preload $word $value\n"
        }
    }
    return $text
}

# Flags as a 16-bit value, word 0 in bit 0
proc flag_bits {flags} {
    set value 0
    set word 0
    foreach flag $flags {
        set value [expr {$value | ($flag << $word)}]
        incr word
    }
    return [format %04X $value]
}

proc show {expected} {
    lmap flags $expected {
        if {$flags eq ""} {
            string cat -
        } else {
            flag_bits $flags
        }
    }
}

proc cycle_field {cycles field} {
    lmap cycle $cycles {dict get $cycle $field}
}

set short [write_case short.txt [string cat \
    "# two clock rates\n" \
    "period 5.0\n" \
    "high 2.25   # shortest high phase\n" \
    "\n" \
    [preload_all 0000] \
    "idle settle\n" \
    "write 3 00ff first write\n" \
    "search 00FF word 3\n" \
    "period 4\n" \
    "high 1.5\n" \
    "write 3 1234\n" \
    "search 0\n"]]

# Parsing
test sequence-1.1 {operations, words, data and labels} -body {
    set cycles [sequence::load $short]
    list [cycle_field $cycles op] [cycle_field $cycles word] [cycle_field $cycles data] \
        [cycle_field $cycles label]
} -result {{idle write search write search} {{} 3 {} 3 {}} {{} 255 255 4660 0} {settle {first write} {word 3} {} {}}}

test sequence-1.2 {rising edges follow each period} -body {
    set cycles [sequence::load $short]
    list [cycle_field $cycles rise_ns] [cycle_field $cycles period_ns] [cycle_field $cycles high_ns]
} -result {{2.0 7.0 12.0 17.0 21.0} {5.0 5.0 5.0 4 4} {2.25 2.25 2.25 1.5 1.5}}

test sequence-1.3 {cycle index} -body {
    cycle_field [sequence::load $short] index
} -result {0 1 2 3 4}

test sequence-1.4 {run ends a period after the last edge} -body {
    sequence::stop_ns [sequence::load $short]
} -result 25.0

test sequence-1.5 {missing file} -body {
    sequence::load [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no sequence file*}

test sequence-1.6 {only comments} -body {
    sequence::load [write_case empty.txt "# nothing\nperiod 5\nhigh 2\n"]
} -returnCodes error -match glob -result {*holds no cycle*}

test sequence-1.7 {cycle before the period} -body {
    sequence::load [write_case no_period.txt "high 2\nidle\nperiod 5\n"]
} -returnCodes error -match glob -result {*line 2: period and high must come before*}

test sequence-1.8 {high phase as long as the period} -body {
    sequence::load [write_case long_high.txt "period 5\nhigh 5\nidle\n"]
} -returnCodes error -match glob -result {*line 3: high phase 5 ns*}

test sequence-1.9 {period that is not a time} -body {
    sequence::load [write_case bad_period.txt "period 5ns\nhigh 2\nidle\n"]
} -returnCodes error -match glob -result {*line 1: period takes one time*}

test sequence-1.10 {negative high phase} -body {
    sequence::load [write_case negative_high.txt "period 5\nhigh -2\nidle\n"]
} -returnCodes error -match glob -result {*line 2: high takes one time*}

test sequence-1.11 {unknown operation} -body {
    sequence::load [write_case unknown.txt "period 5\nhigh 2\nread 3\n"]
} -returnCodes error -match glob -result {*line 3: unknown operation read*}

test sequence-1.12 {word 16} -body {
    sequence::load [write_case word16.txt "period 5\nhigh 2\nwrite 16 0000\n"]
} -returnCodes error -match glob -result {*line 3: 16 is not a word address*}

test sequence-1.13 {five hex digits} -body {
    sequence::load [write_case wide.txt "period 5\nhigh 2\nsearch 12345\n"]
} -returnCodes error -match glob -result {*line 3: 12345 is not a 16-bit hex word*}

test sequence-1.14 {hex word with a bad digit} -body {
    sequence::load [write_case bad_digit.txt "period 5\nhigh 2\nwrite 1 12G4\n"]
} -returnCodes error -match glob -result {*12G4 is not a 16-bit hex word*}

test sequence-1.15 {write without data} -body {
    sequence::load [write_case short_write.txt "period 5\nhigh 2\nwrite 1\n"]
} -returnCodes error -match glob -result {*write takes a word and a hex value*}

test sequence-1.16 {search without key} -body {
    sequence::load [write_case short_search.txt "period 5\nhigh 2\nsearch # key left out\n"]
} -returnCodes error -match glob -result {*search takes a hex key*}

test sequence-1.17 {preload with a label} -body {
    sequence::load [write_case long_preload.txt "period 5\nhigh 2\npreload 1 0000 extra\nidle\n"]
} -returnCodes error -match glob -result {*preload takes a word and a hex value*}

test sequence-1.18 {write with a search} -body {
    set cycles [sequence::load [write_case both.txt \
        "period 5\nhigh 2\n[preload_all 0000]search 00ff\nboth 3 1234 00FF at once\n"]]
    list [cycle_field $cycles op] [cycle_field $cycles word] [cycle_field $cycles data] \
        [cycle_field $cycles key] [cycle_field $cycles label]
} -result {{search both} {{} 3} {255 4660} {255 255} {{} {at once}}}

test sequence-1.19 {write with a search but no key} -body {
    sequence::load [write_case both_short.txt "period 5\nhigh 2\nboth 3 1234\n"]
} -returnCodes error -match glob -result {*line 3: both takes a word, a hex value and a hex key*}

test sequence-1.20 {write with a search, bad key} -body {
    sequence::load [write_case both_key.txt "period 5\nhigh 2\nboth 3 1234 12X4\n"]
} -returnCodes error -match glob -result {*line 3: 12X4 is not a 16-bit hex word*}

test sequence-1.21 {write with a search to word 16} -body {
    sequence::load [write_case both_word.txt "period 5\nhigh 2\nboth 16 1234 1234\n"]
} -returnCodes error -match glob -result {*line 3: 16 is not a word address*}

# Initial contents
test sequence-2.1 {complement of the first write only} -body {
    set cycles [sequence::load [write_case first_write.txt [string cat \
        "period 5\nhigh 2\n" [preload_all 8000 3] \
        "write 3 1234\nwrite 3 FFFF\nsearch 0\n"]]]
    lmap value [sequence::initial $cycles] {format %04X $value}
} -result {8000 8000 8000 EDCB 8000 8000 8000 8000 8000 8000 8000 8000 8000 8000 8000 8000}

test sequence-2.2 {preload wins over a write} -body {
    set text "period 5\nhigh 2\n"
    for {set word 0} {$word < 16} {incr word} {
        append text "write $word [format %04X [expr {$word * 0x1111}]]\n"
    }
    append text "preload 5 0F0F\nsearch 0\n"
    set cycles [sequence::load [write_case preload_wins.txt $text]]
    lmap value [lrange [sequence::initial $cycles] 4 6] {format %04X $value}
} -result {BBBB 0F0F 9999}

test sequence-2.4 {a write with a search counts as a first write} -body {
    set cycles [sequence::load [write_case both_first.txt [string cat \
        "period 5\nhigh 2\n" [preload_all 8000 6] "both 6 00F0 8000\nwrite 6 FFFF\n"]]]
    format %04X [lindex [sequence::initial $cycles] 6]
} -result FF0F

test sequence-2.3 {word neither preloaded nor written} -body {
    set text "period 5\nhigh 2\n[preload_all 0000 9]search 0\n"
    sequence::initial [sequence::load [write_case unwritten.txt $text]]
} -returnCodes error -match glob -result {*word 9 is neither preloaded nor written*}

# Expected flags
test sequence-3.1 {empty before the first search, then held} -body {
    set cycles [sequence::load $short]
    show [sequence::expected $cycles]
} -result {- - 0008 0008 FFF7}

test sequence-3.2 {sixteen flags a cycle} -body {
    llength [lindex [sequence::expected [sequence::load $short]] end]
} -result 16

test sequence-3.3 {duplicate words both match} -body {
    set cycles [sequence::load [write_case duplicate.txt [string cat \
        "period 5\nhigh 2\n" [preload_all 0000] \
        "write 2 BEEF\nwrite 14 BEEF\nsearch BEEF\nidle\nidle\nsearch BEEE\n"]]]
    show [sequence::expected $cycles]
} -result {- - 4004 4004 4004 0000}

# The written word's flag is x in its own cycle, and the next search sees the new value
test sequence-3.4 {write with a search} -body {
    set cycles [sequence::load [write_case both_flags.txt [string cat \
        "period 5\nhigh 2\n" [preload_all 0000] \
        "write 2 BEEF\nwrite 7 BEEF\nsearch BEEF\nboth 2 1234 BEEF\nidle\nsearch BEEF\nsearch 1234\n"]]]
    set expected [sequence::expected $cycles]
    list [show [lrange $expected 0 2]] [lindex $expected 3] [lindex $expected 4] \
        [show [lrange $expected 5 end]]
} -result {{- - 0084} {0 0 x 0 0 0 0 1 0 0 0 0 0 0 0 0} {0 0 x 0 0 0 0 1 0 0 0 0 0 0 0 0} {0080 0004}}

# Expected HIT and ADDR: HIT first, then ADDR0 to ADDR3
proc flags_of {value args} {
    set flags {}
    for {set word 0} {$word < 16} {incr word} {
        lappend flags [expr {($value >> $word) & 1}]
    }
    foreach word $args {
        lset flags $word x
    }
    return $flags
}

test sequence-5.1 {no flag set} -body {
    sequence::priority [flags_of 0]
} -result {0 0 0 0 0}

test sequence-5.2 {one flag, word 13} -body {
    sequence::priority [flags_of 0x2000]
} -result {1 1 0 1 1}

test sequence-5.3 {several flags, the lowest wins in either order of the rest} -body {
    list [sequence::priority [flags_of 0x8A40]] [sequence::priority [flags_of 0x0244]] \
        [sequence::priority [flags_of 0xFFFF]] [sequence::priority [flags_of 0x8001]]
} -result {{1 0 1 1 0} {1 0 1 0 0} {1 0 0 0 0} {1 0 0 0 0}}

test sequence-5.4 {an x below the lowest match leaves the differing bits open} -body {
    list [sequence::priority [flags_of 0x0080 2]] [sequence::priority [flags_of 0x1000 3]]
} -result {{1 x 1 x 0} {1 x x x x}}

test sequence-5.5 {an x above the lowest match changes nothing} -body {
    sequence::priority [flags_of 0x0002 2 9]
} -result {1 1 0 0 0}

test sequence-5.6 {x alone leaves HIT open} -body {
    list [sequence::priority [flags_of 0 5]] [sequence::priority [flags_of 0 0]]
} -result {{x x 0 x 0} {x 0 0 0 0}}

test sequence-5.7 {two x words and no match} -body {
    sequence::priority [flags_of 0 1 3]
} -result {x x x 0 0}

test sequence-5.8 {fifteen flags} -body {
    sequence::priority [lrange [flags_of 0] 1 end]
} -returnCodes error -match glob -result {*16 flags, not 15*}

test sequence-5.9 {a flag that is not 0, 1 or x} -body {
    sequence::priority [lreplace [flags_of 0] 4 4 z]
} -returnCodes error -match glob -result {*flag z of word 4*}

# Real bench sequences
test sequence-4.1 {macro sequence} -body {
    set cycles [sequence::load [file join $root tests cases macro_sequence.txt]]
    set expected [sequence::expected $cycles]
    set found {}
    foreach cycle $cycles flags $expected {
        if {[dict get $cycle label] in {{duplicate in words 3 and 12} {misses every word}
                {word 15 after its races}}} {
            lappend found [flag_bits $flags]
        }
        if {[dict get $cycle op] eq "both"} {
            lappend found [dict get $cycle word] [sequence::priority $flags]
        }
    }
    list [llength $cycles] [sequence::stop_ns $cycles] $found
} -result {44 222.0 {1008 3 {1 x x x x} 0000 8000}}

test sequence-4.2 {hazard sequence} -body {
    set cycles [sequence::load [file join $root tests cases hazard_sequence.txt]]
    set matches {}
    foreach cycle $cycles flags [sequence::expected $cycles] {
        if {[dict get $cycle op] eq "search" && [lindex $flags 15]} {
            lappend matches [dict get $cycle index]
        }
    }
    list [llength $cycles] [format %04X [lindex [sequence::initial $cycles] 15]] $matches
} -result {21 A5A5 {1 5 8 10}}

test sequence-4.3 {power sequence} -body {
    set cycles [sequence::load [file join $root tests cases power_sequence.txt]]
    set measured 0
    foreach cycle $cycles {
        if {[dict get $cycle label] eq "measured"} {
            incr measured
        }
    }
    list [llength $cycles] $measured [format %04X [lindex [sequence::initial $cycles] 15]]
} -result {37 32 453A}

test sequence-9.1 {cycle windows in seconds, first and a later cycle} -body {
    set cycles [sequence::load [write_case windows.txt "period 5\nhigh 2.25\nidle settle\nperiod 6\nsearch A5A5\n"]]
    lmap cycle $cycles {lmap time [sequence::window $cycle] {format %.4g $time}}
} -result {{2e-09 7e-09} {7e-09 1.3e-08}}

# A clock at 1.8 V that rises through 0.9 V 50 ps into each cycle, with the second
# search's edge left out when asked
proc edge_wave {cycles {skip {}}} {
    set times {0.0}
    set clock {0.0}
    foreach cycle $cycles {
        lassign [sequence::window $cycle] start stop
        if {[dict get $cycle index] != $skip} {
            lappend times [expr {$start + 10e-12}] [expr {$start + 90e-12}] [expr {$start + 2e-9}] [expr {$start + 2.1e-9}]
            lappend clock 0.0 1.8 1.8 0.0
        }
    }
    lappend times [lindex [sequence::window [lindex $cycles end]] 1]
    lappend clock 0.0
    return [dict create time $times v(clk) $clock v(vdd) [lrepeat [llength $times] 1.8]]
}

proc load_edge_wave {wave} {
    set path [file join $::cases edges.dat]
    set fh [open $path w]
    puts $fh "time v(clk) v(vdd)"
    foreach t [dict get $wave time] c [dict get $wave v(clk)] v [dict get $wave v(vdd)] {
        puts $fh "$t $c $v"
    }
    close $fh
    return [wave::load $path]
}

test sequence-10.1 {search cycles with their clock edges, other cycles left out} -body {
    set cycles [sequence::load [write_case edges.txt "period 5\nhigh 2.25\nidle settle\nsearch A5A5\nwrite 3 1234\nsearch 1234\n"]]
    set edges [sequence::search_edges [load_edge_wave [edge_wave $cycles]] $cycles test]
    lmap edge $edges {lassign $edge cycle clock stop; list [dict get $cycle index] [format %.4g $clock] [format %.4g $stop]}
} -result {{1 7.05e-09 1.2e-08} {3 1.705e-08 2.2e-08}}

test sequence-10.2 {a search with no clock edge fails} -body {
    set cycles [sequence::load [write_case edges.txt "period 5\nhigh 2.25\nidle settle\nsearch A5A5\nwrite 3 1234\nsearch 1234\n"]]
    sequence::search_edges [load_edge_wave [edge_wave $cycles 3]] $cycles test
} -returnCodes error -result {test: cycle 3 has no clock edge}

test sequence-11.1 {ternary words and keys: value and mask, MSB first} -body {
    set cycles [sequence::load [write_case ternary.txt "period 5\nhigh 2.25\nwrite 3 1X0X_0000_1111_000x\nsearch 0000_0000_0000_0001\nsearch 00FF\n"]]
    lmap cycle $cycles {format "%04X/%04X" [dict get $cycle data] [dict get $cycle mask]}
} -result {80F0/5001 0001/0000 00FF/0000}

test sequence-11.2 {ternary rule: a bit masked in the word or in the key always matches} -body {
    set text "period 5\nhigh 2.25\n"
    append text "[preload_all 0000]"
    append text "write 0 XXXX_XXXX_XXXX_XXXX\n"
    append text "write 1 0000_0000_1111_XXXX\n"
    append text "write 2 1111_0000_0000_0000\n"
    append text "search 00F5\n"
    append text "search X111_0000_0000_0000\n"
    append text "search 0000_0000_1111_XX01\n"
    append text "search 8000\n"
    show [sequence::expected [sequence::load [write_case ternary.txt $text]]]
} -result {- - - 0003 0005 0003 0001}

test sequence-11.3 {a short or bad ternary word fails} -body {
    sequence::load [write_case ternary.txt "period 5\nhigh 2.25\nsearch 0000_XXXX_0000_000\n"]
} -returnCodes error -match glob -result {*not a 16-bit hex word}

test sequence-11.4 {a write with a search keeps the write mask and the key mask apart} -body {
    set cycles [sequence::load [write_case ternary.txt "period 5\nhigh 2.25\nboth 3 XXXX_0000_0000_0001 0000_0000_0000_00X1\n"]]
    set cycle [lindex $cycles 0]
    format "%04X/%04X %04X/%04X" [dict get $cycle data] [dict get $cycle mask] \
        [dict get $cycle key] [dict get $cycle kmask]
} -result {0001/F000 0001/0002}

test sequence-11.5 {preloaded don't cares} -body {
    set text "period 5\nhigh 2.25\n[preload_all 0000]preload 4 1X10_0101_10X0_X1X0\n"
    append text "search 0110_0101_1000_1110\nsearch 1110_0101_1000_1111\nsearch 1010_0101_1010_0110\n"
    set cycles [sequence::load [write_case ternary.txt $text]]
    list [format %04X [lindex [sequence::initial_masks $cycles] 4]] \
        [format %04X [lindex [sequence::initial $cycles] 4]] [show [sequence::expected $cycles]]
} -result {402A A584 {0000 0000 0010}}

cleanupTests
