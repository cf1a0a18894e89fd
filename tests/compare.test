# Compare-device width read from a cam10t netlist

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench compare.tcl]

proc cell {mt1 mb1 mt2 mb2} {
    return [join [list \
        ".subckt cam10t BL BLB WL SL SLB T B VDD VSS" \
        "XMPG1 BL WL D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1" \
        "XMT1 T DB N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=$mt1 nf=1" \
        "XMB1 N1 SL B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=$mb1 nf=1" \
        "XMT2 T D N2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=$mt2 nf=1" \
        "XMB2 N2 SLB B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=$mb2 nf=1" \
        ".ends"] \n]
}

test compare-1.1 {known width} -body {
    compare_width [cell 1.5 1.5 1.5 1.5]
} -result 1.5

test compare-1.2 {another width, not the access devices'} -body {
    compare_width [cell 0.84 0.84 0.84 0.84]
} -result 0.84

test compare-2.1 {widths that differ, either device} -body {
    list [catch {compare_width [cell 1.5 1.0 1.5 1.5]} first] [catch {compare_width [cell 1.5 1.5 1.5 2]} second] \
        [string match *differ* $first] [string match *differ* $second]
} -result {1 1 1 1}

test compare-2.2 {a compare device missing} -body {
    compare_width [string map {XMB2 XMZ2} [cell 1.5 1.5 1.5 1.5]]
} -returnCodes error -match glob -result {*four compare devices*}

test compare-2.3 {empty netlist} -body {
    compare_width ""
} -returnCodes error -match glob -result {*four compare devices*}

cleanupTests
