# Ternary write bench: its sequence, its stimulus and its figures on synthetic traces

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ternary_write.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests ternary_write]
file mkdir $cases

set sequence_file [file join $root tests cases ternary_write_sequence.txt]
set cycles [sequence::load $sequence_file]

# Clock, word 15's flag and its matchline as the bench writes them. The flag follows
# the expected flags 0.5 ns after the clock, except in the searches listed in stuck,
# where it stays low; the matchline falls 0.3 ns after the clock on every match.
proc bench_wave {cycles {stuck {}} {vdd 1.8}} {
    set clock {}
    set flag_changes {}
    set ml_changes {}
    set level 0
    foreach cycle $cycles flags [sequence::expected $cycles] {
        set rise [expr {[dict get $cycle rise_ns] * 1e-9 + 50e-12}]
        set fall [expr {$rise + [dict get $cycle high_ns] * 1e-9}]
        lappend clock [list $rise $vdd] [list $fall 0]
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        set flag [expr {[dict get $cycle index] in $stuck ? 0 : [lindex $flags 15]}]
        if {$flag != $level} {
            lappend flag_changes [list [expr {$rise + 0.5e-9}] [expr {$flag * $vdd}]]
            set level $flag
        }
        if {$flag} {
            lappend ml_changes [list [expr {$rise + 0.3e-9}] 0] [list [expr {$fall + 0.5e-9}] $vdd]
        }
    }
    set signals [dict create v(clk) [edges 0 $clock] v(vdd) [list [list 0.0 $vdd]] \
        v(match15) [edges 0 $flag_changes] v(ml15) [edges $vdd $ml_changes]]
    return [build $signals [expr {[sequence::stop_ns $cycles] * 1e-9}]]
}

proc figures {wave} {
    set figures [macro::measure $wave $::cycles {15} v(ml%d)]
    list [dict get $figures flags_checked] [format %.4g [dict get $figures flags_correct_pct]] \
        [format %.4g [dict get $figures clk_to_flag_ns]] [format %.4g [dict get $figures match_delay_ns]]
}

# The sequence
test ternary_write-1.1 {word 15's flags, searched right after each write} -body {
    set flags {}
    set writes {}
    foreach cycle $cycles expected [sequence::expected $cycles] {
        lappend flags [expr {$expected eq "" ? "-" : [lindex $expected 15]}]
        if {[dict get $cycle op] eq "write"} {
            lappend writes [format "%04X/%04X" [dict get $cycle data] [dict get $cycle mask]] \
                [dict get [lindex $cycles [expr {[dict get $cycle index] + 1}]] op]
        }
    }
    list [llength $cycles] [sequence::stop_ns $cycles] [join $flags ""] $writes
} -result {16 82.0 -101110010011101 {A584/402A search 6930/000F search 96C5/0000 search 0000/FFFF search 1838/4485 search}}

test ternary_write-1.2 {a stored 0, 1 and don't care in both segments, and key masks} -body {
    set nand {}
    set nor {}
    set kmasks {}
    foreach cycle $cycles {
        switch -- [dict get $cycle op] {
            write {
                lappend nand [format %X [expr {[dict get $cycle mask] & 0xF}]]
                lappend nor [format %03X [expr {[dict get $cycle mask] >> 4}]]
            }
            search {
                if {[dict get $cycle kmask]} {
                    lappend kmasks [format %04X [dict get $cycle kmask]]
                }
            }
        }
    }
    list $nand $nor $kmasks
} -result {{A F 0 F 5} {402 000 000 FFF 448} {000F 8003}}

test ternary_write-1.3 {word 15 starts at the complement of its first write, the other words preloaded} -body {
    list [format %04X [lindex [sequence::initial $cycles] 15]] [lsort -unique [lrange [sequence::initial $cycles] 0 14]] \
        [lsort -unique [sequence::initial_masks $cycles]] [lsort -unique [lmap cycle $cycles {dict get $cycle high_ns}]]
} -result {5A7B 0 0 {2.25 2.75}}

# The stimulus
test ternary_write-2.1 {word 15 alone, held in its X and Y cells, and the mask pins} -body {
    set output [file join $cases ternary_write.spice]
    exec tclsh [file join $root bench stim.tcl] -ternary $sequence_file $output xrow. 15
    set deck [string map [list "\n+" ""] [read_text $output]]
    list [regexp -all {v\(xrow\.xb\d+\.(x|xb|y|yb)\)=0} $deck] [regexp -all -line {^\.ic } $deck] \
        [regexp -inline {v\(xrow\.xb0\.x\)=0 v\(xrow\.xb0\.yb\)=0} $deck] \
        [regexp -line -inline {^vwmask0 .*$} $deck] [regexp -line -inline {^\.tran .*$} $deck]
} -result {32 1 {{v(xrow.xb0.x)=0 v(xrow.xb0.yb)=0}} {{vwmask0 wmask0_source 0 pwl( 0 0 19.3500n 0 19.4500n {vdd} 34.3500n {vdd} 34.4500n 0 49.3500n 0 49.4500n {vdd})}} {{.tran 0.1n 82.000n}}}

# Figures
test ternary_write-3.1 {known answer, word 15 alone and no HIT or ADDR} -body {
    set wave [bench_wave $cycles]
    list [figures $wave] [lsort [dict keys [macro::measure $wave $cycles {15} v(ml%d)]]]
} -result {{15 100 0.5 0.3} {clk_to_flag_ns flags_checked flags_correct_pct match_delay_ns misses}}

test ternary_write-3.2 {words that never match after a don't care in the NAND bits} -body {
    set figures [macro::measure [bench_wave $cycles {1 3 5 11 13 15}] $cycles {15} v(ml%d)]
    list [format %.4g [dict get $figures flags_correct_pct]] [lrange [dict get $figures misses] 0 1]
} -result {46.67 {{cycle 1 word 15: 0, not 1} {cycle 3 word 15: 0, not 1}}}

test ternary_write-3.3 {lower supply} -body {
    figures [bench_wave $cycles {} 1.62]
} -result {15 100 0.5 0.3}

test ternary_write-3.4 {run without the matchline} -body {
    macro::measure [dict remove [bench_wave $cycles] v(ml15)] $cycles {15} v(ml%d)
} -returnCodes error -match glob -result {*no signal v(ml15)*}

# Files and the script
test ternary_write-4.1 {figures from a run folder} -body {
    set folder [file join $cases run]
    file mkdir $folder
    write_wave [file join $folder ternary_write.dat] [bench_wave $cycles]
    ternary_write::main $folder $sequence_file
} -output "flags_checked = 15\nflags_correct_pct = 100\nclk_to_flag_ns = 0.5\nmatch_delay_ns = 0.3\n"

test ternary_write-4.2 {misses are printed} -body {
    set folder [file join $cases run_miss]
    file mkdir $folder
    write_wave [file join $folder ternary_write.dat] [bench_wave $cycles {5}]
    ternary_write::main $folder $sequence_file
} -match glob -output "miss: cycle 5 word 15: 0, not 1\n*flags_correct_pct = 93.33\n*"

test ternary_write-4.3 {script without a run folder} -body {
    catch {exec env -u SIGNOFF_DIR tclsh [file join $root bench ternary_write.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {ternary_write: SIGNOFF_DIR is not set}}

test ternary_write-4.4 {script with no data file} -body {
    set folder [file join $cases empty_run]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench ternary_write.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no waveform file*ternary_write.dat" $message]
} -result {1 1}

test ternary_write-4.5 {script with a garbled data file} -body {
    set folder [file join $cases garbled_run]
    file mkdir $folder
    set path [write_wave [file join $folder ternary_write.dat] [bench_wave $cycles]]
    set lines [split [string trim [read_text $path]] \n]
    lset lines 40 [string map {e- x-} [lindex $lines 40]]
    write_text $path [join $lines \n]\n
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench ternary_write.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*line 41 has a field that is not a number*" $message]
} -result {1 1}

test ternary_write-4.6 {script with a run cut short} -body {
    set folder [file join $cases short_run]
    file mkdir $folder
    set path [write_wave [file join $folder ternary_write.dat] [bench_wave $cycles]]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench ternary_write.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*outside the run*" $message]
} -result {1 1}

cleanupTests
