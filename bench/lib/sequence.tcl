# Bench sequences: cycles of writes and searches on a 16x16 CAM, with their clock timing

namespace eval sequence {
    variable first_rise_ns 2.0
    variable edge_ns 0.1
    variable input_delay_ns 0.1
    variable largest_step 0.1n
}

proc sequence::Hex {text line} {
    if {![regexp {^[0-9A-Fa-f]{1,4}$} $text]} {
        error "sequence: line $line: $text is not a 16-bit hex word"
    }
    return [expr {"0x$text" + 0}]
}

# A word or key: 1 to 4 hex digits, or 16 characters of 0, 1 and X, MSB first, with
# underscores allowed (0101_XXXX_0000_1X1X). Returns the value and its mask, X bits
# masked and read as 0 in the value.
proc sequence::Value {text line} {
    set bits [string map {_ {}} $text]
    if {![regexp {^[01Xx]{16}$} $bits]} {
        return [list [Hex $text $line] 0]
    }
    set value 0
    set mask 0
    foreach char [split [string toupper $bits] {}] {
        set value [expr {($value << 1) | ($char eq "1")}]
        set mask [expr {($mask << 1) | ($char eq "X")}]
    }
    return [list $value $mask]
}

proc sequence::Word {text line} {
    if {![regexp {^[0-9]{1,2}$} $text] || [scan $text %d] > 15} {
        error "sequence: line $line: $text is not a word address"
    }
    return [scan $text %d]
}

# Parse a sequence file into a list of cycle dicts
# (index, rise_ns, high_ns, period_ns, op, word, data, mask, key, kmask, label). data
# and mask are the written value and its don't cares, key and kmask the search key and
# its masked bits; a search alone also gives its key as data and kmask as mask.
proc sequence::load {path} {
    variable first_rise_ns
    if {![file readable $path]} {
        error "sequence: no sequence file $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set period {}
    set high {}
    set rise $first_rise_ns
    set cycles {}
    set preload {}
    set preload_masks {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $raw {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set label [lrange $fields 2 end]
        switch -- [lindex $fields 0] {
            period - high {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]
                        || [lindex $fields 1] <= 0} {
                    error "sequence: line $number: [lindex $fields 0] takes one time in ns"
                }
                set [lindex $fields 0] [lindex $fields 1]
                continue
            }
            preload {
                if {[llength $fields] != 3} {
                    error "sequence: line $number: preload takes a word and a hex value"
                }
                set word [Word [lindex $fields 1] $number]
                lassign [Value [lindex $fields 2] $number] value mask
                dict set preload $word $value
                dict set preload_masks $word $mask
                continue
            }
            write {
                if {[llength $fields] < 3} {
                    error "sequence: line $number: write takes a word and a hex value"
                }
                set word [Word [lindex $fields 1] $number]
                lassign [Value [lindex $fields 2] $number] data mask
                set key {}
                set kmask 0
                set label [lrange $fields 3 end]
            }
            search {
                if {[llength $fields] < 2} {
                    error "sequence: line $number: search takes a hex key"
                }
                set word {}
                lassign [Value [lindex $fields 1] $number] key kmask
                set data $key
                set mask $kmask
                set label [lrange $fields 2 end]
            }
            both {
                if {[llength $fields] < 4} {
                    error "sequence: line $number: both takes a word, a hex value and a hex key"
                }
                set word [Word [lindex $fields 1] $number]
                lassign [Value [lindex $fields 2] $number] data mask
                lassign [Value [lindex $fields 3] $number] key kmask
                set label [lrange $fields 4 end]
            }
            idle {
                set word {}
                set data {}
                set mask 0
                set key {}
                set kmask 0
                set label [lrange $fields 1 end]
            }
            default {
                error "sequence: line $number: unknown operation [lindex $fields 0]"
            }
        }
        if {$period eq "" || $high eq ""} {
            error "sequence: line $number: period and high must come before the first cycle"
        }
        if {$high >= $period} {
            error "sequence: line $number: high phase $high ns is not shorter than the period"
        }
        lappend cycles [dict create index [llength $cycles] rise_ns $rise high_ns $high \
            period_ns $period op [lindex $fields 0] word $word data $data mask $mask \
            key $key kmask $kmask label [join $label] \
            preload $preload preload_masks $preload_masks]
        set rise [expr {$rise + $period}]
    }
    if {[llength $cycles] == 0} {
        error "sequence: $path holds no cycle"
    }
    return $cycles
}

# End of the run: one period after the last rising edge
# Start and end of one cycle in seconds, from its rising edge to the next
proc sequence::window {cycle} {
    set start [expr {[dict get $cycle rise_ns] * 1e-9}]
    return [list $start [expr {$start + [dict get $cycle period_ns] * 1e-9}]]
}

# The search cycles of a run, each with its rising clock edge at half the supply and
# the end of its window, in seconds; a search with no edge fails the run
proc sequence::search_edges {wave cycles bench} {
    set half [expr {[wave::at $wave v(vdd) 0] / 2}]
    set edges {}
    foreach cycle $cycles {
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        lassign [window $cycle] start stop
        set clock [wave::cross $wave v(clk) $half rise $start $stop]
        if {$clock eq ""} {
            error "$bench: cycle [dict get $cycle index] has no clock edge"
        }
        lappend edges [list $cycle $clock $stop]
    }
    return $edges
}

proc sequence::stop_ns {cycles} {
    set last [lindex $cycles end]
    return [expr {[dict get $last rise_ns] + [dict get $last period_ns]}]
}

# Initial word contents: a preloaded value, else the complement of the word's first
# write, so that every written bit must flip against a held state
proc sequence::initial {cycles} {
    set contents [lrepeat 16 {}]
    dict for {word value} [dict get [lindex $cycles end] preload] {
        lset contents $word $value
    }
    foreach cycle $cycles {
        if {[dict get $cycle op] in {write both}} {
            set word [dict get $cycle word]
            if {[lindex $contents $word] eq ""} {
                lset contents $word [expr {~[dict get $cycle data] & 0xFFFF}]
            }
        }
    }
    set index 0
    foreach value $contents {
        if {$value eq ""} {
            error "sequence: word $index is neither preloaded nor written"
        }
        incr index
    }
    return $contents
}

# Initial don't cares of each word, as a mask: a preloaded word's X bits, none for a
# word that is first written
proc sequence::initial_masks {cycles} {
    set masks [lrepeat 16 0]
    dict for {word mask} [dict get [lindex $cycles end] preload_masks] {
        lset masks $word $mask
    }
    return $masks
}

# Expected MATCH[15:0] after each cycle: a list, one entry a cycle, each entry 16 flags
# or empty while no search has run yet. A bit masked in the word or in the key always
# matches; without masks this is equality. The word written in a cycle that also
# searches compares its old or its new value, so its flag is x until the next search.
proc sequence::expected {cycles} {
    set contents [initial $cycles]
    set masks [initial_masks $cycles]
    set flags {}
    set result {}
    foreach cycle $cycles {
        set op [dict get $cycle op]
        if {$op in {search both}} {
            set key [dict get $cycle key]
            set care [expr {~[dict get $cycle kmask] & 0xFFFF}]
            set flags {}
            foreach value $contents mask $masks {
                lappend flags [expr {(($value ^ $key) & $care & ~$mask) == 0}]
            }
        }
        if {$op in {write both}} {
            lset contents [dict get $cycle word] [dict get $cycle data]
            lset masks [dict get $cycle word] [dict get $cycle mask]
        }
        if {$op eq "both"} {
            lset flags [dict get $cycle word] x
        }
        lappend result $flags
    }
    return $result
}

# Expected HIT, ADDR0, ADDR1, ADDR2 and ADDR3 from 16 flags (0, 1 or x): the lowest
# matching word, and HIT 0 with ADDR 0 when none matches. An output is x when the
# undefined flags leave it open, for example flags x at word 2 and 1 at word 7 give
# HIT 1 and ADDR 2 or 7.
proc sequence::priority {flags} {
    if {[llength $flags] != 16} {
        error "sequence: priority takes 16 flags, not [llength $flags]"
    }
    set candidates {}
    set word 0
    foreach flag $flags {
        if {$flag ni {0 1 x}} {
            error "sequence: flag $flag of word $word is not 0, 1 or x"
        }
        if {$flag ne "0"} {
            lappend candidates [list 1 $word]
        }
        if {$flag eq "1"} {
            break
        }
        incr word
    }
    if {$word == 16} {
        lappend candidates {0 0}
    }
    set outputs {}
    foreach bit {hit 0 1 2 3} {
        set values {}
        foreach candidate $candidates {
            lassign $candidate hit address
            lappend values [expr {$bit eq "hit" ? $hit : ($address >> $bit) & 1}]
        }
        set values [lsort -unique $values]
        lappend outputs [expr {[llength $values] == 1 ? $values : "x"}]
    }
    return $outputs
}

package provide sequence 1.0
