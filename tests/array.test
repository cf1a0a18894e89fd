# Array bench figures on synthetic M2 traces

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench array.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests array]
file mkdir $cases

set sequence_file [write_text [file join $cases sequence.txt] \
    "period 5.0\nhigh 2.25\nidle settle\nsearch 25A5 race far\nsearch 25A5 again\n"]
set cycles [sequence::load $sequence_file]

# Each search: CLK crosses 50% 50 ps after its rise starts, word w's M2 falls
# through 50% at fall(w) ns after that and M2R at replica ns, all back at the rail
# 3 ns after the rise; falls and replica are per search
proc array_wave {cycles falls replica {vdd 1.8}} {
    set signals [dict create v(clk) [list {0.0 0.0}] v(m2r) [list [list 0.0 $vdd]]]
    for {set word 0} {$word < 16} {incr word} {
        dict set signals v(xarray.xw${word}_m2) [list [list 0.0 $vdd]]
    }
    set search 0
    foreach cycle $cycles {
        set start [expr {[dict get $cycle rise_ns] * 1e-9}]
        dict lappend signals v(clk) [list $start 0.0] [list [expr {$start + 0.1e-9}] $vdd] \
            [list [expr {$start + 2.25e-9}] $vdd] [list [expr {$start + 2.35e-9}] 0.0]
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        set clock [expr {$start + 0.05e-9}]
        set names [list v(m2r)]
        set times [list [lindex $replica $search]]
        for {set word 0} {$word < 16} {incr word} {
            lappend names v(xarray.xw${word}_m2)
            lappend times [lindex $falls $search $word]
        }
        foreach name $names at $times {
            set cross [expr {$clock + $at * 1e-9}]
            dict lappend signals $name [list [expr {$cross - 50e-12}] $vdd] [list [expr {$cross + 50e-12}] 0.0] \
                [list [expr {$start + 2.9e-9}] 0.0] [list [expr {$start + 3e-9}] $vdd]
        }
        incr search
    }
    set times [list 0.0 [expr {[sequence::stop_ns $cycles] * 1e-9}]]
    foreach points [dict values $signals] {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time $times v(vdd) [lrepeat [llength $times] $vdd]]
    dict for {name points} $signals {
        dict set wave $name [lmap t $times {value_at $points $t}]
    }
    return $wave
}

proc figures {falls replica} {
    set result [array_bench::measure [array_wave $::cycles $falls $replica] $::cycles]
    list [format %.4g [dict get $result m2_spread_pct]] [format %.4g [dict get $result replica_lag_ps]]
}

set even [lrepeat 16 0.5]
set spread [lreplace $even 7 7 0.51]

test array-1.1 {equal rows, replica 100 ps behind} -body {
    figures [list $even $even] {0.6 0.6}
} -result {0 100}

test array-1.2 {one slow row, known answer} -body {
    figures [list $spread $even] {0.6 0.6}
} -result {1.998 90}

test array-1.3 {worst spread and least lag, in either order} -body {
    list [figures [list $spread $even] {0.6 0.55}] [figures [list $even $spread] {0.55 0.6}]
} -result {{1.998 50} {1.998 50}}

test array-1.4 {replica ahead of the slowest row} -body {
    figures [list $spread $spread] {0.48 0.6}
} -result {1.998 -30}

test array-2.1 {a row whose M2 never falls} -body {
    set wave [array_wave $cycles [list $even $even] {0.6 0.6}]
    dict set wave v(xarray.xw3_m2) [lrepeat [llength [dict get $wave time]] 1.8]
    array_bench::measure $wave $cycles
} -returnCodes error -match glob -result {*M2 of word 3 never falls*}

test array-2.2 {no replica trace} -body {
    array_bench::measure [dict remove [array_wave $cycles [list $even $even] {0.6 0.6}] v(m2r)] $cycles
} -returnCodes error -match glob -result {*no signal v(m2r)*}

test array-2.3 {no search} -body {
    set idle [sequence::load [write_text [file join $cases idle.txt] "period 5.0\nhigh 2.25\nidle settle\n"]]
    array_bench::measure [array_wave $idle {} {}] $idle
} -returnCodes error -match glob -result {*no search*}

test array-3.1 {script with an empty run folder} -body {
    set folder [file join $cases empty_run]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench array.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no waveform file*array.dat" $message]
} -result {1 1}

cleanupTests
