# Power bench energies and power on synthetic supply currents

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench power.tcl]

set cases [file join $root build tests power]
file mkdir $cases

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc write_wave {path wave} {
    set names [dict keys $wave]
    set columns [lmap name $names {dict get $wave $name}]
    set text "[join $names " "]\n"
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        append text "[join [lmap column $columns {lindex $column $row}] " "]\n"
    }
    return [write_text $path $text]
}

# Piecewise-linear signals on one time grid
proc value_at {points t} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$t <= $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 v0
    }
    return $v0
}

proc build {signals stop} {
    set times [list 0.0 $stop]
    foreach points [dict values $signals] {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time $times]
    dict for {name points} $signals {
        dict set wave $name [lmap t $times {value_at $points $t}]
    }
    return $wave
}

# Each cycle draws a trapezoid from VDDML, as much charge as its current (given
# per cycle) for 1.1 ns, and 0.5 mA more from VDD on a search, over a steady
# 0.1 mA on VDD. The flags step to the expected values 1 ns after each edge.
proc power_wave {cycles ml_amps {vdd 1.8}} {
    set ml {{0.0 0.0}}
    set core {{0.0 -1e-4}}
    set level [lrepeat 16 0.0]
    for {set word 0} {$word < 16} {incr word} {
        set flag_points($word) {{0.0 0.0}}
    }
    foreach cycle $cycles flags [sequence::expected $cycles] {
        set start [expr {[dict get $cycle rise_ns] * 1e-9 + 0.2e-9}]
        set amps [dict get $ml_amps [dict get $cycle index]]
        set search [expr {[dict get $cycle op] eq "search"}]
        foreach {offset ml_level core_level} [list 0.0 0.0 -1e-4 0.1e-9 -$amps [expr {-1e-4 - $search * 5e-4}] \
                1.1e-9 -$amps [expr {-1e-4 - $search * 5e-4}] 1.2e-9 0.0 -1e-4] {
            lappend ml [list [expr {$start + $offset}] $ml_level]
            lappend core [list [expr {$start + $offset}] $core_level]
        }
        if {$search} {
            set settle [expr {$start + 0.8e-9}]
            set word 0
            foreach flag $flags {
                lappend flag_points($word) [list $settle [lindex $level $word]] \
                    [list [expr {$settle + 0.1e-9}] [expr {$flag * $vdd}]]
                lset level $word [expr {$flag * $vdd}]
                incr word
            }
        }
    }
    # the VDDML current splits over its four branches in unequal shares
    set signals [dict create v(vdd) [list [list 0.0 $vdd]] i(vvdd) $core]
    foreach {branch share} {row 0.5 replica 0.25 ref 0.15 preb 0.1} {
        dict set signals i(vvddml_$branch) [lmap point $ml {
            list [lindex $point 0] [expr {[lindex $point 1] * $share}]
        }]
    }
    for {set word 0} {$word < 16} {incr word} {
        dict set signals v(match$word) $flag_points($word)
    }
    return [build $signals [expr {[sequence::stop_ns $cycles] * 1e-9}]]
}

proc preload_all {} {
    set text "period 5.0\nhigh 2.5\n"
    for {set word 0} {$word < 16} {incr word} {
        append text [format "preload %d %04X\n" $word [expr {$word * 0x1111}]]
    }
    return $text
}

proc sequence_of {name text} {
    sequence::load [write_text [file join $::cases $name] "[preload_all]$text"]
}

set sequence_file [write_text [file join $cases sequence.txt] \
    "[preload_all]idle settle\nsearch 1111 warm-up\nsearch 2222 measured\nsearch 3333 measured\n"]
set cycles [sequence::load $sequence_file]
set amps {0 8e-3 1 4e-3 2 1e-3 3 2e-3}

proc figures {wave cycles} {
    set figures [power::measure $wave $cycles]
    list [dict get $figures searches] [format %.4g [dict get $figures ml_energy_fj]] \
        [format %.4g [dict get $figures power_mw]] [format %.4g [dict get $figures flags_correct_pct]]
}

# Supply energy
test power-1.1 {delivering supply gives positive energy} -body {
    set wave [dict create time {0 2e-9} i(vvdd) {-1e-3 -1e-3}]
    format %.4g [power::energy $wave i(vvdd) 1.8 0 2e-9]
} -result 3.6e-12

test power-1.2 {sinking supply gives negative energy} -body {
    set wave [dict create time {0 2e-9} i(vvdd) {0.0 2e-3}]
    format %.4g [power::energy $wave i(vvdd) 1.8 0 2e-9]
} -result -3.6e-12

# Known answers
test power-2.1 {measured searches only} -body {
    figures [power_wave $cycles $amps] $cycles
} -result {2 185.6 0.972 100}

test power-2.2 {heavier second measured search} -body {
    figures [power_wave $cycles {0 8e-3 1 4e-3 2 1e-3 3 5e-3}] $cycles
} -result {2 371.2 1.566 100}

test power-2.3 {lower supply} -body {
    figures [power_wave $cycles $amps 1.62] $cycles
} -result {2 167.1 0.8748 100}

test power-2.4 {wrong flag} -body {
    set measured [sequence_of all_measured.txt "idle\nsearch 1111 measured\nsearch 2222 measured\n"]
    set wave [power_wave $measured {0 8e-3 1 1e-3 2 2e-3}]
    dict set wave v(match1) [dict get $wave v(match0)]
    figures $wave $measured
} -result {2 185.6 0.972 96.88}

test power-2.6 {branch ledger adds up to the total} -body {
    set figures [power::measure [power_wave $cycles $amps] $cycles]
    set parts [lmap name {rows replica ref preb} {format %.4g [dict get $figures ml_${name}_fj]}]
    list {*}$parts [format %.4g [tcl::mathop::+ {*}$parts]]
} -result {92.81 46.41 27.84 18.56 185.6}

# Searches between the measured ones are not measured, so their energy must
# stay out of the figure
test power-2.5 {warm-up search between measured ones} -body {
    set mixed [sequence_of mixed.txt "idle\nsearch 1111 measured\nsearch 2222 warm-up\nsearch 3333 measured\n"]
    format %.4g [dict get [power::measure [power_wave $mixed {0 8e-3 1 1e-3 2 4e-3 3 2e-3}] $mixed] ml_energy_fj]
} -result 185.6

# Bad input
test power-3.1 {no measured search} -body {
    set unmeasured [sequence_of unmeasured.txt "idle\nsearch 1111 warm-up\nsearch 2222\n"]
    power::measure [power_wave $unmeasured {0 0 1 0 2 0}] $unmeasured
} -returnCodes error -match glob -result {*no measured search*}

test power-3.2 {missing VDDML branch} -body {
    power::measure [dict remove [power_wave $cycles $amps] i(vvddml_ref)] $cycles
} -returnCodes error -match glob -result {*no signal i(vvddml_ref)*}

test power-3.3 {missing flag} -body {
    power::measure [dict remove [power_wave $cycles $amps] v(match9)] $cycles
} -returnCodes error -match glob -result {*no signal v(match9)*}

test power-3.4 {run shorter than the sequence} -body {
    set wave [power_wave $cycles $amps]
    dict for {name values} $wave {
        dict set wave $name [lrange $values 0 end-3]
    }
    power::measure $wave $cycles
} -returnCodes error -match glob -result {*outside the run*}

# Files and the script
test power-4.1 {figures from a run folder} -body {
    set folder [file join $cases run]
    file mkdir $folder
    write_wave [file join $folder power.dat] [power_wave $cycles $amps]
    power::main $folder $sequence_file
} -output "searches = 2\nflags_correct_pct = 100\nml_energy_fj = 185.6\npower_mw = 0.972\nml_rows_fj = 92.81\nml_replica_fj = 46.41\nml_ref_fj = 27.84\nml_preb_fj = 18.56\n"

test power-4.2 {script with an empty run folder} -body {
    set folder [file join $cases empty_run]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench power.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no waveform file*power.dat" $message]
} -result {1 1}

cleanupTests
