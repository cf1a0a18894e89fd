# Offset measurement on synthetic ramps

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench offset.tcl]

# Strobes every 2 ns with 100 ps edges, the input difference stepped just after
# each SAE fall, Q set just before it. The difference at SAE fall is shifted by
# 3 mV so that reading it at the wrong edge gives a wrong answer.
proc synthetic {differences decisions {common 0.9} {supply 1.8}} {
    set time {}
    set inp {}
    set inn {}
    set sae {}
    set q {}
    set level 0.0
    set index 0
    foreach difference $differences decision $decisions {
        set start [expr {$index * 2e-9}]
        set late [expr {$difference + 0.003}]
        foreach {offset strobe input output} [list \
                0.0 0.0 $difference $level \
                0.95e-9 0.0 $difference $level \
                1.05e-9 $supply $difference $level \
                1.5e-9 $supply $late $level \
                1.6e-9 $supply $late $decision \
                1.95e-9 $supply $late $decision \
                1.99e-9 0.0 $late $decision] {
            lappend time [expr {$start + $offset}]
            lappend sae $strobe
            lappend inp [expr {$common + $input / 2.0}]
            lappend inn [expr {$common - $input / 2.0}]
            lappend q [expr {$output * $supply}]
        }
        set level $decision
        incr index
    }
    return [dict create time $time v(inp) $inp v(inn) $inn v(sae) $sae v(q) $q]
}

proc ramp {from step count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$from + $index * $step}]
    }
    return $result
}

proc steps {count first} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$index >= $first}]
    }
    return $result
}

proc write_wave {path wave} {
    set names [dict keys $wave]
    set fh [open $path w]
    puts $fh [join $names " "]
    set columns [lmap name $names {dict get $wave $name}]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $fh [join [lmap column $columns {lindex $column $row}] " "]
    }
    close $fh
}

set cases [file join $root build tests]
file mkdir $cases

test offset-1 {positive offset, midway between the last 0 and the first 1} -body {
    # -20 mV upward in 0.5 mV steps: strobe 47 is at +3.5 mV, strobe 46 at +3.0 mV
    format %.3f [offset::measure [synthetic [ramp -0.020 0.0005 81] [steps 81 47]]]
} -result 3.250

test offset-2 {negative offset} -body {
    format %.3f [offset::measure [synthetic [ramp -0.020 0.0005 81] [steps 81 30]]]
} -result -5.250

test offset-3 {downward ramp gives the same answer} -body {
    set differences [lreverse [ramp -0.020 0.0005 81]]
    set decisions [lreverse [steps 81 47]]
    format %.3f [offset::measure [synthetic $differences $decisions]]
} -result 3.250

test offset-4 {common mode and supply do not enter} -body {
    format %.3f [offset::measure [synthetic [ramp -0.020 0.0005 81] [steps 81 47] 0.81 1.62]]
} -result 3.250

test offset-5 {decisions that never switch} -body {
    offset::measure [synthetic [ramp -0.020 0.0005 81] [steps 81 81]]
} -returnCodes error -match glob -result {*never switch*}

test offset-6 {decisions that switch back} -body {
    set decisions [steps 81 40]
    lset decisions 60 0
    offset::measure [synthetic [ramp -0.020 0.0005 81] $decisions]
} -returnCodes error -match glob -result {*switch 3 times*}

test offset-7 {inverted output} -body {
    set decisions [lmap decision [steps 81 40] {expr {1 - $decision}}]
    offset::measure [synthetic [ramp -0.020 0.0005 81] $decisions]
} -returnCodes error -match glob -result {*swapped*}

test offset-8 {Q left between the rails} -body {
    set wave [synthetic [ramp -0.020 0.0005 81] [steps 81 47]]
    set q [dict get $wave v(q)]
    lset q 63 0.9
    lset q 64 0.9
    dict set wave v(q) $q
    offset::measure $wave
} -returnCodes error -match glob -result {*undecided*}

test offset-9 {through a written file} -body {
    set path [file join $cases offset_ramp.txt]
    write_wave $path [synthetic [ramp -0.020 0.0005 81] [steps 81 47]]
    format %.3f [offset::measure_file $path]
} -result 3.250

test offset-10 {missing file} -body {
    offset::measure_file [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test offset-11 {garbled file} -body {
    set path [file join $cases offset_garbled.txt]
    set fh [open $path w]
    puts $fh "time v(inp) v(inn) v(sae) v(q)"
    puts $fh "0 0.9 0.9 0 0"
    puts $fh "1e-9 0.9 0.9 1.8"
    puts $fh "2e-9 0.9 nan 0 0"
    close $fh
    offset::measure_file $path
} -returnCodes error -match glob -result {*fields*}

test offset-12 {file without Q} -body {
    set path [file join $cases offset_no_q.txt]
    set wave [synthetic [ramp -0.020 0.0005 81] [steps 81 47]]
    write_wave $path [dict remove $wave v(q)]
    offset::measure_file $path
} -returnCodes error -match glob -result {*no v(q)*}

test offset-13 {script exits non-zero without its file} -body {
    set folder [file join $cases offset_empty_run]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $root bench offset.tcl]} message options
    list [dict get $options -code] [string match *offset.txt* $message]
} -result {1 1}

test offset-14 {script prints the figure} -body {
    set folder [file join $cases offset_good_run]
    file mkdir $folder
    write_wave [file join $folder offset.txt] [synthetic [ramp -0.020 0.0005 81] [steps 81 30]]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root bench offset.tcl]
} -result {offset_mv = -5.250}

cleanupTests
