# Co-simulation bench: deck pieces, log screening and the bist_pass verdict

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench cosim.tcl]
source [file join $root tests lib traces.tcl]

set end_case [file join $root tests cases cosim_end.dat]

# Same table with one column replaced from a time on
proc with {wave name from value} {
    set values {}
    foreach t [dict get $wave time] old [dict get $wave $name] {
        lappend values [expr {$t >= $from ? $value : $old}]
    }
    dict set wave $name $values
    return $wave
}

proc verdict {wave {stop 117.0}} {
    set result [cosim::verdict $wave $stop 8.0]
    set done_ns [dict get $result done_ns]
    if {$done_ns eq ""} {
        set done_ns none
    } else {
        set done_ns [format %.3f $done_ns]
    }
    list [dict get $result bist_pass] [dict get $result done] [dict get $result pass] \
        [dict get $result done_at_start] [dict get $result fail_word] $done_ns
}

# Deck pieces
test cosim-1.1 {clock edges, first two cycles} -body {
    lrange [split [cosim::clock] \n] 0 1
} -result {{vclk clk_source 0 pwl( 0.0000n 0 2.0000n 0 2.1000n {vdd} 4.5000n {vdd} 4.6000n 0 7.0000n 0 7.1000n {vdd} 9.5000n {vdd}} {+ 9.6000n 0 12.0000n 0 12.1000n {vdd} 14.5000n {vdd} 14.6000n 0 17.0000n 0 17.1000n {vdd} 19.5000n {vdd}}}

test cosim-1.2 {clock ends with the last falling edge, then the resistor} -body {
    set lines [split [cosim::clock] \n]
    list [lindex $lines end-1] [lindex $lines end] [regexp -all {\{vdd\}} [cosim::clock]]
} -result {{+ 119.6000n 0 122.0000n 0 122.1000n {vdd} 124.5000n {vdd} 124.6000n 0)} {rclk clk_source clk 2k} 50}

test cosim-1.3 {run length} -body {
    cosim::stop_ns
} -result 127.0

test cosim-1.4 {reset step} -body {
    cosim::step rst_n 5.5
} -result {vrst_n rst_n 0 pwl(0 0 5.5000n 0 5.6000n {vdd})}

test cosim-1.5 {held node follows each stored bit} -body {
    set lines [split [cosim::initial_states 0xAAAA] \n]
    list [llength $lines] [lrange [lindex $lines 0] 0 3] [lindex $lines 15 end]
} -result {16 {.ic v(xdut.xcore.xarray.xw0.xb0_d)=0 v(xdut.xcore.xarray.xw0.xb1_db)=0 v(xdut.xcore.xarray.xw0.xb2_d)=0} v(xdut.xcore.xarray.xw15.xb15_db)=0}

test cosim-1.6 {deck holds the project levels but not the rows} -body {
    set deck [cosim::deck /h/header.spice /h/cells.spice]
    list [regexp -all -line {^\.include .*} $deck] [regexp {cam_row} $deck] \
        [regexp -line {^\.include .*/netlist/bulseg\.spice$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^\.tran 0\.1n 127\.000n$} $deck]
} -result {5 0 1 1 1}

# Log screening
test cosim-2.1 {clean log, node names included} -body {
    cosim::problems [read_text [file join $root tests cases cosim_clean.log]]
} -result {}

test cosim-2.2 {co-simulation complaints} -body {
    cosim::problems [join {
        "Note: No compatibility mode selected!"
        "WARNING: output scheduled with impossible delay (-2e-11) at 1.2e-08/1.1e-08."
        "d_cosim failed to load simulation binary."
        "cosim_top.vvp: Unable to open input file."
        "Error: time reversal (1e-9->2e-9) in Icarus Shim VPI!"
        "fail0                                        0"
    } \n]
} -result {{WARNING: output scheduled with impossible delay (-2e-11) at 1.2e-08/1.1e-08.} {d_cosim failed to load simulation binary.} {cosim_top.vvp: Unable to open input file.} {Error: time reversal (1e-9->2e-9) in Icarus Shim VPI!}}

# Verdict
test cosim-3.1 {levels around 20% and 80%} -body {
    list [cosim::level 0.35 1.8] [cosim::level 1.45 1.8] [cosim::level 0.9 1.8] [cosim::level 1.4 1.62]
} -result {0 1 x 1}

test cosim-3.2 {passing run from file} -body {
    verdict [wave::load $end_case]
} -result {1 1 1 0 0 100.050}

test cosim-3.3 {PASS low at the end} -body {
    verdict [with [wave::load $end_case] v(pass) 50e-9 0.0]
} -result {0 1 0 0 0 100.050}

test cosim-3.4 {DONE low at the end} -body {
    verdict [with [wave::load $end_case] v(done) 0 0.0]
} -result {0 0 1 0 0 none}

test cosim-3.5 {DONE high before the test starts} -body {
    verdict [with [wave::load $end_case] v(done) 0 1.8]
} -result {0 1 1 1 0 none}

test cosim-3.6 {PASS between the rails} -body {
    verdict [with [wave::load $end_case] v(pass) 110e-9 0.9]
} -result {0 1 x 0 0 100.050}

test cosim-3.7 {failing word in bit order} -body {
    set wave [with [wave::load $end_case] v(pass) 50e-9 0.0]
    set wave [with [with $wave v(fail0) 50e-9 1.8] v(fail2) 50e-9 1.8]
    lindex [verdict $wave] 4
} -result 5

test cosim-3.8 {failing word with an undefined bit} -body {
    lindex [verdict [with [wave::load $end_case] v(fail3) 50e-9 0.9]] 4
} -result x

test cosim-3.9 {levels scale with the supply} -body {
    set wave [with [wave::load $end_case] v(vdd) 0 1.62]
    list [lindex [verdict [with $wave v(done) 100.1e-9 1.4]] 0] \
        [lindex [verdict [with [wave::load $end_case] v(done) 100.1e-9 1.4]] 0]
} -result {1 0}

test cosim-3.10 {run that stops early} -body {
    verdict [wave::load $end_case] 120.0
} -returnCodes error -match glob -result {*ends at 117.000 ns, before 120.000 ns*}

test cosim-3.11 {missing DONE} -body {
    verdict [dict remove [wave::load $end_case] v(done)]
} -returnCodes error -match glob -result {*no signal v(done)*}

test cosim-3.12 {garbled table} -body {
    verdict [wave::load [file join $root tests cases cosim_garbled.dat]]
} -returnCodes error -match glob -result {*not a number*}

test cosim-3.13 {no supply} -body {
    verdict [with [wave::load $end_case] v(vdd) 0 0.0]
} -returnCodes error -match glob -result {*no supply*}

# Failing steps
set scratch [file join $root build tests cosim]
file mkdir $scratch

test cosim-4.1 {command that exits non-zero} -body {
    cosim::run [list tclsh [file join $root tests cases no_such_script.tcl]] [file join $scratch run.log]
} -returnCodes error -match glob -result {*tclsh failed*} -errorOutput {*couldn't read file*}

test cosim-4.2 {no header from signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    cosim::main $scratch
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
