# Waveform table reader and measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib wave.tcl]

set cases [file join $root build tests wave]
file mkdir $cases

proc write_case {name text} {
    set path [file join $::cases $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Triangle 0 -> 1 -> 0 -> 2 -> 0 in ns steps, ramp 0 -> 10 beside it
set triangle [dict create \
    time {0 1e-9 2e-9 3e-9 4e-9} \
    v(a) {0.0 1.0 0.0 2.0 0.0} \
    v(b) {0.0 2.5 5.0 7.5 10.0}]

# Reading files
test wave-1.1 {columns by lower-case name} -body {
    set wave [wave::load [write_case good.dat "time V(A) v(b)\n0 0.1 1\n1e-9 0.2 2\n2e-9 0.4 3\n"]]
    list [lsort [dict keys $wave]] [dict get $wave v(a)] [dict get $wave time]
} -result {{time v(a) v(b)} {0.1 0.2 0.4} {0 1e-9 2e-9}}

test wave-1.2 {repeated time is kept} -body {
    set wave [wave::load [write_case step.dat "time v(a)\n0 0\n1e-9 0\n1e-9 1\n2e-9 1\n"]]
    dict get $wave v(a)
} -result {0 0 1 1}

test wave-1.3 {missing file} -body {
    wave::load [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no waveform file*}

test wave-1.4 {one sample only} -body {
    wave::load [write_case single.dat "time v(a)\n0 1\n"]
} -returnCodes error -match glob -result {*fewer than two samples*}

test wave-1.5 {no time column} -body {
    wave::load [write_case untimed.dat "v(a) v(b)\n0 1\n1 2\n"]
} -returnCodes error -match glob -result {*no time column*}

test wave-1.6 {ragged row} -body {
    wave::load [write_case ragged.dat "time v(a) v(b)\n0 1 2\n1e-9 1\n2e-9 1 2\n"]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3*}

test wave-1.7 {field that is not a number} -body {
    wave::load [write_case text.dat "time v(a)\n0 1\n1e-9 high\n"]
} -returnCodes error -match glob -result {*not a number: high*}

# string is double accepts nan, so the reader has to reject it by name
test wave-1.8 {nan field} -body {
    wave::load [write_case nan.dat "time v(a)\n0 1\n1e-9 nan\n2e-9 1\n"]
} -returnCodes error -match glob -result {*not a number: nan*}

test wave-1.9 {time going backwards} -body {
    wave::load [write_case backwards.dat "time v(a)\n0 1\n2e-9 1\n1e-9 1\n"]
} -returnCodes error -match glob -result {*line 4 goes back in time*}

# Interpolation
test wave-2.1 {between samples} -body {
    list [wave::at $triangle v(a) 0.25e-9] [wave::at $triangle v(b) 3.5e-9]
} -result {0.25 8.75}

test wave-2.2 {on samples and run ends} -body {
    list [wave::at $triangle v(a) 3e-9] [wave::at $triangle v(a) 0] [wave::at $triangle v(b) 4e-9]
} -result {2.0 0.0 10.0}

test wave-2.3 {name in upper case} -body {
    wave::at $triangle V(B) 1e-9
} -result 2.5

test wave-2.4 {after a repeated time} -body {
    set wave [dict create time {0 1e-9 1e-9 2e-9} v(a) {0 0 1 1}]
    list [wave::at $wave v(a) 0.5e-9] [wave::at $wave v(a) 1e-9] [wave::at $wave v(a) 1.5e-9]
} -result {0.0 1.0 1.0}

test wave-2.5 {before the run} -body {
    wave::at $triangle v(a) -1e-12
} -returnCodes error -match glob -result {*outside the run*}

test wave-2.6 {after the run} -body {
    wave::at $triangle v(a) 4.001e-9
} -returnCodes error -match glob -result {*outside the run*}

test wave-2.7 {unknown signal} -body {
    wave::at $triangle v(c) 1e-9
} -returnCodes error -match glob -result {*no signal v(c)*}

# Crossings
test wave-3.1 {first rise} -body {
    format %.4g [wave::cross $triangle v(a) 0.5 rise 0]
} -result 5e-10

test wave-3.2 {first fall} -body {
    format %.4g [wave::cross $triangle v(a) 0.5 fall 0]
} -result 1.5e-09

test wave-3.3 {second rise after t0} -body {
    format %.4g [wave::cross $triangle v(a) 0.5 rise 1e-9]
} -result 2.25e-09

test wave-3.4 {level reached by the second peak only} -body {
    list [format %.4g [wave::cross $triangle v(a) 1.5 rise 0]] \
        [format %.4g [wave::cross $triangle v(a) 1.5 fall 0]]
} -result {2.75e-09 3.25e-09}

test wave-3.5 {crossing after the window end} -body {
    wave::cross $triangle v(a) 1.5 rise 0 2.5e-9
} -result {}

test wave-3.6 {window end inside the rising segment} -body {
    list [format %.4g [wave::cross $triangle v(a) 1.5 rise 0 2.8e-9]] \
        [wave::cross $triangle v(a) 1.5 rise 0 2.7e-9]
} -result {2.75e-09 {}}

test wave-3.7 {t0 inside a segment} -body {
    format %.4g [wave::cross $triangle v(b) 5.0 rise 1.5e-9]
} -result 2e-09

test wave-3.8 {level never reached} -body {
    wave::cross $triangle v(a) 2.5 rise 0
} -result {}

test wave-3.9 {unknown direction} -body {
    wave::cross $triangle v(a) 0.5 up 0
} -returnCodes error -match glob -result {*rise or fall*}

test wave-3.10 {unknown signal} -body {
    wave::cross $triangle v(c) 0.5 rise 0
} -returnCodes error -match glob -result {*no signal*}

test wave-3.11 {t0 before the run} -body {
    wave::cross $triangle v(a) 0.5 rise -1e-9
} -returnCodes error -match glob -result {*outside the run*}

# Last crossing either way
test wave-6.1 {last of four crossings} -body {
    format %.4g [wave::last_cross $triangle v(a) 0.5 0 4e-9]
} -result 3.75e-09

test wave-6.2 {last crossing a rise when the window ends on the second peak} -body {
    format %.4g [wave::last_cross $triangle v(a) 0.5 0 3e-9]
} -result 2.25e-09

test wave-6.3 {higher level, crossings of the second peak only} -body {
    list [format %.4g [wave::last_cross $triangle v(a) 1.5 0 3e-9]] \
        [format %.4g [wave::last_cross $triangle v(a) 1.5 0 4e-9]]
} -result {2.75e-09 3.25e-09}

test wave-6.4 {window inside a segment} -body {
    list [wave::last_cross $triangle v(a) 0.5 2.3e-9 2.7e-9] \
        [format %.4g [wave::last_cross $triangle v(b) 5.0 1.5e-9 2.5e-9]]
} -result {{} 2e-09}

test wave-6.5 {level never reached} -body {
    wave::last_cross $triangle v(a) 2.5 0 4e-9
} -result {}

test wave-6.6 {unknown signal} -body {
    wave::last_cross $triangle v(c) 0.5 0 4e-9
} -returnCodes error -match glob -result {*no signal*}

test wave-6.7 {window before the run} -body {
    wave::last_cross $triangle v(a) 0.5 -1e-9 1e-9
} -returnCodes error -match glob -result {*outside the run*}

# Extremes
test wave-4.1 {larger peak second} -body {
    list [wave::extreme $triangle v(a) max 0 4e-9] [wave::extreme $triangle v(a) min 0.5e-9 3.5e-9]
} -result {2.0 0.0}

test wave-4.2 {larger peak first} -body {
    set wave [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(a) {0.0 2.0 0.0 1.0 0.0}]
    wave::extreme $wave v(a) max 0 4e-9
} -result 2.0

test wave-4.3 {deeper dip in either order} -body {
    set first [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(a) {1.0 -2.0 1.0 -1.0 1.0}]
    set second [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(a) {1.0 -1.0 1.0 -2.0 1.0}]
    list [wave::extreme $first v(a) min 0 4e-9] [wave::extreme $second v(a) min 0 4e-9]
} -result {-2.0 -2.0}

test wave-4.4 {window ends interpolated} -body {
    list [format %.4g [wave::extreme $triangle v(b) max 0.5e-9 2.2e-9]] \
        [format %.4g [wave::extreme $triangle v(b) min 0.5e-9 2.2e-9]]
} -result {5.5 1.25}

test wave-4.5 {peak outside the window} -body {
    list [format %.4g [wave::extreme $triangle v(a) max 1.5e-9 2.25e-9]] \
        [format %.4g [wave::extreme $triangle v(a) min 1.5e-9 2.25e-9]]
} -result {0.5 0}

test wave-4.6 {unknown kind} -body {
    wave::extreme $triangle v(a) mean 0 4e-9
} -returnCodes error -match glob -result {*min or max*}

test wave-4.7 {window reversed} -body {
    wave::extreme $triangle v(a) max 3e-9 1e-9
} -returnCodes error -match glob -result {*ends before it starts*}

test wave-4.8 {window past the run} -body {
    wave::extreme $triangle v(a) max 1e-9 5e-9
} -returnCodes error -match glob -result {*outside the run*}

# Integrals
test wave-5.1 {whole triangle} -body {
    format %.4g [wave::integral $triangle v(a) 0 4e-9]
} -result 3e-09

test wave-5.2 {ramp over part of a segment} -body {
    format %.5g [wave::integral $triangle v(b) 1e-9 1.5e-9]
} -result 1.5625e-09

test wave-5.3 {window ends inside segments} -body {
    format %.4g [wave::integral $triangle v(b) 0.5e-9 3.5e-9]
} -result 1.5e-08

test wave-5.4 {negative current} -body {
    set wave [dict create time {0 1e-9 2e-9} i(vdd) {-1e-3 -1e-3 -1e-3}]
    format %.4g [wave::integral $wave i(vdd) 0 2e-9]
} -result -2e-12

test wave-5.5 {empty window} -body {
    wave::integral $triangle v(b) 2e-9 2e-9
} -result 0.0

test wave-5.6 {window reversed} -body {
    wave::integral $triangle v(a) 3e-9 1e-9
} -returnCodes error -match glob -result {*ends before it starts*}

test wave-5.7 {window past the run} -body {
    wave::integral $triangle v(a) 0 5e-9
} -returnCodes error -match glob -result {*outside the run*}

test wave-5.8 {unknown signal} -body {
    wave::integral $triangle i(vvdd) 0 1e-9
} -returnCodes error -match glob -result {*no signal*}

# Logic levels
test wave-6.1 {levels around 20% and 80%} -body {
    set wave [dict create time {0 1e-9} v(a) {0.35 1.45}]
    list [wave::level $wave v(a) 0 1.8] [wave::level $wave v(a) 1e-9 1.8] \
        [wave::level $wave v(a) 0.5e-9 1.8] [wave::level $wave v(a) 0 1.62]
} -result {0 1 x x}

cleanupTests
