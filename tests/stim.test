# Bench stimulus generator output on a short sequence

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set stim [file join $root bench stim.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests stim]
file mkdir $cases

# Generated deck with continuation lines joined
proc generate {sequence args} {
    set output [file join $::cases [file rootname [file tail $sequence]].spice]
    file delete $output
    exec tclsh $::stim $sequence $output {*}$args
    return [string map [list "\n+" ""] [read_text $output]]
}

proc generate_ternary {sequence args} {
    set output [file join $::cases [file rootname [file tail $sequence]].spice]
    file delete $output
    exec tclsh $::stim -ternary $sequence $output {*}$args
    return [string map [list "\n+" ""] [read_text $output]]
}

proc pwl_points {deck pin} {
    if {![regexp -line "^v$pin ${pin}_source 0 pwl\\((.*)\\)\$" $deck -> points]} {
        error "no source for $pin"
    }
    return [string trim $points]
}

# Stored words read back from the .ic lines, db held low for a 1
proc ic_words {deck} {
    set words {}
    foreach {-> line} [regexp -all -line -inline {^\.ic (.*)$} $deck] {
        set value 0
        foreach {-> bit node} [regexp -all -inline {\.xb(\d+)_(db?)\)=0} $line] {
            if {$node eq "db"} {
                set value [expr {$value | (1 << $bit)}]
            }
        }
        lappend words [format %04X $value]
    }
    return $words
}

set text "period 5.0\nhigh 2.0\n"
for {set word 2} {$word < 16} {incr word} {
    append text "preload $word 0F0F\n"
}
append text "write 0 0001\nwrite 1 8000 second\nsearch 0001\nidle\n"
set sequence [write_text [file join $cases short.txt] $text]

# Edges
test stim-1.1 {clock edges} -body {
    pwl_points [generate $sequence] clk
} -result {0 0 2.0000n 0 2.1000n {vdd} 4.0000n {vdd} 4.1000n 0 7.0000n 0 7.1000n {vdd} 9.0000n {vdd} 9.1000n 0 12.0000n 0 12.1000n {vdd} 14.0000n {vdd} 14.1000n 0 17.0000n 0 17.1000n {vdd} 19.0000n {vdd} 19.1000n 0}

test stim-1.2 {enables just after the previous falling edge} -body {
    set deck [generate $sequence]
    list [pwl_points $deck we] [pwl_points $deck se]
} -result {{0 0 0.5000n 0 0.6000n {vdd} 9.1000n {vdd} 9.2000n 0} {0 0 9.1000n 0 9.2000n {vdd} 14.1000n {vdd} 14.2000n 0}}

test stim-1.3 {address and data on writes only} -body {
    set deck [generate $sequence]
    list [pwl_points $deck waddr0] [pwl_points $deck waddr1] [pwl_points $deck wdata0] [pwl_points $deck wdata15]
} -result {{0 0 4.1000n 0 4.2000n {vdd}} {0 0} {0 0 0.5000n 0 0.6000n {vdd} 4.1000n {vdd} 4.2000n 0} {0 0 4.1000n 0 4.2000n {vdd}}}

test stim-1.4 {key on searches only} -body {
    set deck [generate $sequence]
    list [pwl_points $deck key0] [pwl_points $deck key15]
} -result {{0 0 9.1000n 0 9.2000n {vdd}} {0 0}}

test stim-1.5 {eight points a line} -body {
    set output [file join $cases short.spice]
    generate $sequence
    set longest 0
    foreach line [split [read_text $output] \n] {
        if {[regexp {^(v|\+)} $line]} {
            set count [regexp -all {\S+ (0|\{vdd\})} [regsub {^.*pwl\(} $line {}]]
            set longest [expr {max($longest, $count)}]
        }
    }
    set longest
} -result 8

test stim-1.6 {a write with a search drives both ports} -body {
    set both [write_text [file join $cases both.txt] [string map \
        [list "write 1 8000 second\nsearch 0001\nidle\n" "both 1 8000 0003\n"] $text]]
    set deck [generate $both]
    list [pwl_points $deck we] [pwl_points $deck se] [pwl_points $deck wdata15] \
        [pwl_points $deck waddr0] [pwl_points $deck key0] [pwl_points $deck key1] [pwl_points $deck key2]
} -result {{0 0 0.5000n 0 0.6000n {vdd} 9.1000n {vdd} 9.2000n 0} {0 0 4.1000n 0 4.2000n {vdd} 9.1000n {vdd} 9.2000n 0} {0 0 4.1000n 0 4.2000n {vdd}} {0 0 4.1000n 0 4.2000n {vdd}} {0 0 4.1000n 0 4.2000n {vdd}} {0 0 4.1000n 0 4.2000n {vdd}} {0 0}}

# Pins and run
test stim-2.1 {every pin through 2k} -body {
    set deck [generate $sequence]
    set pins {}
    foreach {-> pin source node} [regexp -all -line -inline {^r(\S+) (\S+) (\S+) 2k$} $deck] {
        if {$source eq "${pin}_source" && $node eq $pin} {
            lappend pins $pin
        }
    }
    list [llength $pins] [lrange [lsort -dictionary $pins] 0 5] [regexp -all -line {^r} $deck]
} -result {39 {clk key0 key1 key2 key3 key4} 39}

test stim-2.2 {run length} -body {
    regexp -all -line -inline {^\.tran .*$} [generate $sequence]
} -result {{.tran 0.1n 22.000n}}

test stim-2.3 {largest step and stop time as vectors too} -body {
    regexp -all -line -inline {^\.csparam .*$} [generate $sequence]
} -result {{.csparam largest_step=0.1n stop_time=22.000n}}

# Cell states
test stim-3.1 {complement of each first write, preloads as given} -body {
    ic_words [generate $sequence]
} -result {FFFE 7FFF 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F 0F0F}

test stim-3.2 {node names in the macro} -body {
    set deck [generate $sequence]
    regexp -line {^\.ic v\(xdut\.xarray\.xw1\.xb0_db\)=0 .* v\(xdut\.xarray\.xw1\.xb15_d\)=0$} $deck
} -result 1

test stim-3.3 {one word only} -body {
    set deck [generate $sequence xrow. 1]
    list [ic_words $deck] [regexp -all {v\(xrow\.xb\d+_db?\)=0} $deck] [string match *xdut* $deck]
} -result {7FFF 16 0}

test stim-3.4 {hazard bench} -body {
    set deck [generate [file join $root tests cases hazard_sequence.txt] xrow. 15]
    list [ic_words $deck] [regexp -all -line -inline {^\.tran .*$} $deck]
} -result {A5A5 {{.tran 0.1n 107.000n}}}

# Ternary macro
set text "period 5.0\nhigh 2.25\n"
for {set word 2} {$word < 16} {incr word} {
    append text "preload $word 0F0F\n"
}
set ternary [write_text [file join $cases ternary.txt] [string cat $text \
    "write 0 0000_0000_0000_0X1X\n" \
    "write 1 FFFF\n" \
    "search XXXX_XXXX_XXXX_XX10\n"]]

test stim-5.1 {X and Y cells held low by the complement of each first write} -body {
    set deck [generate_ternary $ternary]
    list [regexp -inline {v\(xdut\.xarray\.xw0\.xb0\.x\)=0 v\(xdut\.xarray\.xw0\.xb0\.yb\)=0} $deck] \
        [regexp -inline {v\(xdut\.xarray\.xw1\.xb15\.xb\)=0 v\(xdut\.xarray\.xw1\.xb15\.y\)=0} $deck] \
        [regexp -all {\.xb\d+\.(x|xb|y|yb)\)=0} $deck]
} -result {{{v(xdut.xarray.xw0.xb0.x)=0 v(xdut.xarray.xw0.xb0.yb)=0}} {{v(xdut.xarray.xw1.xb15.xb)=0 v(xdut.xarray.xw1.xb15.y)=0}} 512}

test stim-5.2 {masks on their own pins, written and searched} -body {
    set deck [generate_ternary $ternary]
    list [pwl_points $deck wmask1] [pwl_points $deck wmask2] [pwl_points $deck wmask0] \
        [pwl_points $deck kmask15] [pwl_points $deck kmask0]
} -result {{0 0} {0 0 0.5000n 0 0.6000n {vdd} 4.3500n {vdd} 4.4500n 0}\
    {0 0 0.5000n 0 0.6000n {vdd} 4.3500n {vdd} 4.4500n 0} {0 0 9.3500n 0 9.4500n {vdd}} {0 0}}

test stim-5.3 {a don't care without -ternary fails} -body {
    catch {exec tclsh $stim $ternary [file join $cases ternary.spice]} message options
    list [dict get $options -code] [string match {*needs -ternary*} $message]
} -result {1 1}

test stim-5.4 {a preloaded don't care: X=1 Y=1 in a NAND column, X=0 Y=0 in a NOR column} -body {
    set preloaded [write_text [file join $cases ternary_preload.txt] [string cat $text \
        "preload 0 0000_0000_0000_0000\n" "preload 1 X000_0000_0000_000X\n" "search 0000\n"]]
    set deck [generate_ternary $preloaded]
    list [regexp -inline {v\(xdut\.xarray\.xw1\.xb0\.xb\)=0 v\(xdut\.xarray\.xw1\.xb0\.yb\)=0} $deck] \
        [regexp -inline {v\(xdut\.xarray\.xw1\.xb15\.x\)=0 v\(xdut\.xarray\.xw1\.xb15\.y\)=0} $deck]
} -result {{{v(xdut.xarray.xw1.xb0.xb)=0 v(xdut.xarray.xw1.xb0.yb)=0}} {{v(xdut.xarray.xw1.xb15.x)=0 v(xdut.xarray.xw1.xb15.y)=0}}}

test stim-5.5 {a preloaded don't care without -ternary fails} -body {
    set preloaded [write_text [file join $cases ternary_preload.txt] [string cat $text \
        "preload 0 0000\n" "preload 1 X000_0000_0000_0000\n" "search 0000\n"]]
    catch {exec tclsh $stim $preloaded [file join $cases ternary.spice]} message options
    list [dict get $options -code] [string match {*needs -ternary*} $message]
} -result {1 1}

# Bad use
test stim-4.1 {no arguments} -body {
    catch {exec tclsh $stim} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {usage: tclsh bench/stim.tcl ?-ternary? SEQUENCE OUTPUT ?ROW WORD?}}

test stim-4.2 {word never written} -body {
    set bad [write_text [file join $cases unwritten.txt] "period 5\nhigh 2\nwrite 0 1234\nsearch 1234\n"]
    catch {exec tclsh $stim $bad [file join $cases unwritten.spice]} message
    set message
} -match glob -result {*word 1 is neither preloaded nor written*}

test stim-4.3 {missing sequence} -body {
    catch {exec tclsh $stim [file join $cases no_such.txt] [file join $cases no_such.spice]} message options
    list [dict get $options -code] [string match *no\ sequence\ file* $message]
} -result {1 1}

cleanupTests
