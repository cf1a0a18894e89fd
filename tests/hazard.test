# Hazard bench margins on synthetic matchline and latch traces

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench hazard.tcl]
source [file join $root bench hazard_step.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests hazard]
file mkdir $cases

# One search cycle: SAE at 50% 1 ns after the clock, the latch split through
# VDD/2 300 ps later (up on a miss, down on a match), SAE low at 2 ns, when
# the latch reset kicks the split past the other threshold. The
# margin holds its baseline with one excursion inside the window and larger
# ones before and after it, so a wrong window gives a wrong answer.
#
# The strobe path crosses 50% at fixed times after the clock's 50% point (slen
# 0.2 ns, sline 0.35, m1 0.55, m1b 0.65, m2r 0.75, det 0.85, sae 0.95), the other
# latch decides 0.2 ns after SAE, the critical row's 0.3 ns after, and PREB
# falls 0.3 ns after SAE does. late
# gives, per cycle, extra time on M2R and everything after it; slow0 gives,
# per cycle, extra time for the other latch's decision.
proc hazard_wave {cycles peaks {strobes {}} {vdd 1.8} {late {}} {slow0 {}} {refs {}}} {
    set ref [list [list 0.0 [expr {0.72 * $vdd}]]]
    set sae [list {0.0 0.0}]
    set split [list {0.0 0.0}]
    set split0 [list {0.0 0.0}]
    set margin [list {0.0 0.0}]
    set clk [list {0.0 0.0}]
    set preb [list {0.0 0.0}]
    set path [dict create]
    foreach name {slen sline m1 m1b m2r det} {
        dict set path $name [list [list 0.0 [expr {$name in {m1 m2r} ? $vdd : 0.0}]]]
    }
    foreach cycle $cycles flags [sequence::expected $cycles] {
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        set index [dict get $cycle index]
        set start [expr {[dict get $cycle rise_ns] * 1e-9}]
        set extra [expr {[dict exists $late $index] ? [dict get $late $index] * 1e-9 : 0.0}]
        set open [expr {$start + 1e-9 + $extra}]
        set close [expr {$open + 0.3e-9}]
        set low [expr {$start + 2e-9}]
        if {[lindex $flags 15]} {
            lassign [list -0.6 -0.05 [expr {-$vdd}]] base outside swing
        } else {
            lassign [list 0.5 0.05 $vdd] base outside swing
        }
        set peak [dict get $peaks $index]
        set shared [expr {([dict exists $refs $index] ? [dict get $refs $index] : 0.6) * $vdd}]
        lappend ref [list [expr {$start + 0.3e-9}] [expr {0.72 * $vdd}]] \
            [list [expr {$start + 0.4e-9}] $shared] [list [expr {$low + 0.3e-9}] $shared] \
            [list [expr {$low + 0.4e-9}] [expr {0.72 * $vdd}]]
        lappend margin [list [expr {$start + 0.2e-9}] $base] \
            [list [expr {$open - 0.5e-9}] $base] [list [expr {$open - 0.4e-9}] $outside] \
            [list [expr {$open - 0.3e-9}] $base] [list [expr {$open + 0.05e-9}] $base] \
            [list [expr {$open + 0.15e-9}] $peak] [list [expr {$open + 0.25e-9}] $base] \
            [list [expr {$close + 0.1e-9}] $base] [list [expr {$close + 0.2e-9}] [expr {$outside * 0.5}]] \
            [list [expr {$close + 0.3e-9}] $base]
        lappend clk [list $start 0.0] [list [expr {$start + 0.1e-9}] $vdd] \
            [list [expr {$start + 2.25e-9}] $vdd] [list [expr {$start + 2.35e-9}] 0.0]
        lappend preb [list [expr {$start + 0.1e-9}] 0.0] [list [expr {$start + 0.2e-9}] $vdd] \
            [list [expr {$low + 0.25e-9}] $vdd] [list [expr {$low + 0.35e-9}] 0.0]
        foreach {name at} {slen 0.2 sline 0.35 m1 0.55 m1b 0.65 m2r 0.75 det 0.85} {
            set cross [expr {$start + 0.05e-9 + $at * 1e-9 + ($name in {m2r det} ? $extra : 0.0)}]
            set from [expr {$name in {m1 m2r} ? $vdd : 0.0}]
            dict lappend path $name [list [expr {$cross - 50e-12}] $from] \
                [list [expr {$cross + 50e-12}] [expr {$vdd - $from}]] \
                [list [expr {$low + 0.4e-9}] [expr {$vdd - $from}]] [list [expr {$low + 0.5e-9}] $from]
        }
        if {$index in $strobes} {
            continue
        }
        lappend sae [list [expr {$open - 50e-12}] 0.0] [list [expr {$open + 50e-12}] $vdd] \
            [list [expr {$low - 50e-12}] $vdd] [list [expr {$low + 50e-12}] 0.0]
        set decide0 [expr {$open + 0.2e-9 + ([dict exists $slow0 $index] ? [dict get $slow0 $index] * 1e-9 : 0.0)}]
        lappend split0 [list [expr {$decide0 - 0.1e-9}] 0.0] [list [expr {$decide0 + 0.1e-9}] $vdd] \
            [list [expr {$low - 50e-12}] $vdd] [list [expr {$low + 0.3e-9}] 0.0]
        lappend split [list $open 0.0] [list [expr {$open + 0.6e-9}] $swing] \
            [list [expr {$low - 50e-12}] $swing] [list [expr {$low + 0.1e-9}] [expr {-0.6 * $swing}]] \
            [list [expr {$low + 0.3e-9}] 0.0]
    }
    set signals [dict create v(vdd) [list [list 0.0 $vdd]] v(sae) $sae split $split margin $margin v(ref) $ref \
        split0 $split0 v(clk) $clk v(preb) $preb v(slen) [dict get $path slen] sline [dict get $path sline] \
        replica_m1 [dict get $path m1] replica_m1b [dict get $path m1b] \
        v(m2r) [dict get $path m2r] v(xtiming.det) [dict get $path det]]
    return [build $signals [expr {[sequence::stop_ns $cycles] * 1e-9}]]
}

proc preload {word15} {
    set text "period 5.0\nhigh 2.25\n"
    for {set word 0} {$word < 15} {incr word} {
        append text "preload $word 0000\n"
    }
    return "${text}preload 15 $word15\n"
}

set sequence_file [write_text [file join $cases sequence.txt] [string cat [preload A5A5] \
    "idle settle\nsearch A5A5 full match\nsearch 25A5 race far\n" \
    "search A5A4 charge sharing\nsearch A5A5 full match again\n"]]
set cycles [sequence::load $sequence_file]

proc margins {wave} {
    set figures [hazard::measure $wave $::cycles]
    list [format %.4g [dict get $figures margin_mv]] [format %.4g [dict get $figures match_margin_mv]]
}

# Sense window
test hazard-1.1 {window from SAE to the split} -body {
    set wave [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    lmap time [hazard::window $wave 0.9 12e-9 17e-9] {format %.4g $time}
} -result {1.3e-08 1.33e-08}

test hazard-1.2 {window on a match closes on the falling split} -body {
    set wave [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    lmap time [hazard::window $wave 0.9 7e-9 12e-9] {format %.4g $time}
} -result {8e-09 8.3e-09}

test hazard-1.3 {no strobe} -body {
    hazard::window [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {2}] 0.9 12e-9 17e-9
} -result {}

# Known answers
test hazard-2.1 {least miss margin last} -body {
    margins [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
} -result {280 350}

test hazard-2.2 {least miss margin first} -body {
    margins [hazard_wave $cycles {1 -0.33 2 0.26 3 0.31 4 -0.45}]
} -result {260 330}

test hazard-2.3 {lower supply} -body {
    margins [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {} 1.62]
} -result {280 350}

test hazard-2.4 {matchline on the wrong side of REF} -body {
    margins [hazard_wave $cycles {1 0.12 2 -0.07 3 0.28 4 -0.35}]
} -result {-70 -120}

test hazard-2.5 {worst search} -body {
    set figures [hazard::measure [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}] $cycles]
    lassign [dict get $figures worst] margin index label
    list [format %.4g $margin] $index $label [dict get $figures notes]
} -result {0.28 3 {charge sharing} {}}

# Missing strobes and bad input
test hazard-3.1 {miss without a strobe} -body {
    set wave [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {3}]
    set figures [hazard::measure $wave $cycles]
    list [format %.4g [dict get $figures margin_mv]] [dict get $figures notes]
} -result {-1800 {{cycle 3: no strobe}}}

test hazard-3.2 {match without a strobe} -body {
    margins [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {1} 1.62]
} -result {280 -1620}

test hazard-3.3 {sequence without a match} -body {
    set misses [sequence::load [write_text [file join $cases misses.txt] \
        "[preload A5A5]search 25A5\nsearch A5A4\n"]]
    hazard::measure [hazard_wave $misses {0 0.3 1 0.3}] $misses
} -returnCodes error -match glob -result {*searches that miss and searches that match*}

test hazard-3.4 {sequence without a miss} -body {
    set matches [sequence::load [write_text [file join $cases matches.txt] \
        "[preload A5A5]search A5A5\nsearch A5A5\n"]]
    hazard::measure [hazard_wave $matches {0 -0.3 1 -0.3}] $matches
} -returnCodes error -match glob -result {*searches that miss and searches that match*}

test hazard-3.5 {wave without the split} -body {
    hazard::measure [dict remove [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}] split] $cycles
} -returnCodes error -match glob -result {*no signal split*}

test hazard-3.6 {wave without the margin} -body {
    hazard::measure [dict remove [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}] margin] $cycles
} -returnCodes error -match glob -result {*no signal margin*}

# Latch decision to precharge
proc lead {args} {
    format %.4g [hazard::sense_lead [hazard_wave $::cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {*}$args] $::cycles]
}

test hazard-5.1 {decision to precharge, known answer} -body {
    lead
} -result 1

test hazard-5.2 {the slower latch counts} -body {
    lead {} 1.8 {} {2 0.3}
} -result 0.8

test hazard-5.3 {least over searches, late search first} -body {
    list [lead {} 1.8 {} {1 0.25 3 0.1}] [lead {} 1.8 {} {1 0.1 3 0.25}]
} -result {0.85 0.85}

test hazard-5.7 {a latch that never decides counts at the end of its cycle} -body {
    set wave [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    dict set wave split0 [lmap value [dict get $wave split0] {expr {0.0}}]
    format %.4g [hazard::sense_lead $wave $cycles]
} -result -2.7

test hazard-5.4 {a search without a strobe is left to the margin rows} -body {
    lead {3} 1.62
} -result 1

test hazard-5.5 {no strobe at all} -body {
    lead {1 2 3 4}
} -returnCodes error -match glob -result {*no search was strobed*}

test hazard-5.6 {wave without PREB} -body {
    hazard::sense_lead [dict remove [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}] v(preb)] $cycles
} -returnCodes error -match glob -result {*no signal v(preb)*}

# Strobe path stages
proc stage_times {args} {
    set stages [hazard::stages [hazard_wave $::cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {*}$args] $::cycles]
    dict map {name value} $stages {format %.4g $value}
}

test hazard-6.1 {stages, known answer} -body {
    stage_times
} -result {slen_ns 0.2 searchline_ns 0.35 replica_m1_ns 0.55 replica_m1b_ns 0.65 m2r_ns 0.75 detector_ns 0.85 sae_ns 0.95}

test hazard-6.2 {latest over searches, in either order} -body {
    list [dict get [stage_times {} 1.8 {1 0.2 4 0.05}] sae_ns] [dict get [stage_times {} 1.8 {1 0.05 4 0.2}] m2r_ns]
} -result {1.15 0.95}

test hazard-6.3 {a path node that never moves} -body {
    set wave [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    dict set wave v(m2r) [lmap value [dict get $wave v(m2r)] {expr {1.8}}]
    hazard::stages $wave $cycles
} -returnCodes error -match glob -result {*v(m2r) never crosses*}

# REF's window
proc window_ends {args} {
    set figures [hazard::reference [hazard_wave $::cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {*}$args] $::cycles]
    dict map {name value} $figures {format %.4g $value}
}

test hazard-7.1 {REF window, known answer} -body {
    window_ends
} -result {ref_low_frac 0.6 ref_high_frac 0.6 ref_swing_frac 0.12 race_ml_frac 0.8778 match_decision_ns 1.25}

test hazard-7.2 {lowest and highest REF, in either order} -body {
    list [window_ends {} 1.62 {} {} {1 0.55 3 0.65}] [window_ends {} 1.62 {} {} {1 0.65 3 0.55}]
} -result {{ref_low_frac 0.55 ref_high_frac 0.65 ref_swing_frac 0.17 race_ml_frac 0.9086 match_decision_ns 1.25} {ref_low_frac 0.55 ref_high_frac 0.65 ref_swing_frac 0.17 race_ml_frac 0.8586 match_decision_ns 1.25}}

test hazard-7.3 {latest full-match decision, in either order} -body {
    list [dict get [window_ends {} 1.8 {1 0.2 4 0.05}] match_decision_ns] \
        [dict get [window_ends {} 1.8 {1 0.05 4 0.2}] match_decision_ns]
} -result {1.45 1.45}

test hazard-7.4 {no strobed miss} -body {
    window_ends {2 3}
} -returnCodes error -match glob -result {*needs strobed searches that miss and that match*}

test hazard-7.5 {wave without REF} -body {
    hazard::reference [dict remove [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}] v(ref)] $cycles
} -returnCodes error -match glob -result {*no signal v(ref)*}

# Files and the script
test hazard-4.1 {figures from a run folder} -body {
    set folder [file join $cases run]
    file mkdir $folder
    write_wave [file join $folder hazard.dat] [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35} {4}]
    hazard::main $folder $sequence_file
} -output "note: cycle 4: no strobe\nleast margin in cycle 3 (charge sharing)\nmargin_mv = 280\nmatch_margin_mv = -1800\nsense_lead_ns = 1\nref_low_frac = 0.6\nref_high_frac = 0.6\nref_swing_frac = 0.12\nrace_ml_frac = 0.8778\nmatch_decision_ns = 1.25\nslen_ns = 0.2\nsearchline_ns = 0.35\nreplica_m1_ns = 0.55\nreplica_m1b_ns = 0.65\nm2r_ns = 0.75\ndetector_ns = 0.85\nsae_ns = 0.95\n"

test hazard-4.2 {script with an empty run folder} -body {
    set folder [file join $cases empty_run]
    file mkdir $folder
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench hazard.tcl]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no waveform file*hazard.dat" $message]
} -result {1 1}

# The margin at the deck's own step against a fifth of it
test hazard-8.1 {change, known answer} -body {
    format %.4g [hazard_step::change 580.0 520.0]
} -result 11.54

test hazard-8.2 {change in either order, relative to the fine step} -body {
    list [format %.4g [hazard_step::change 520.0 580.0]] [format %.4g [hazard_step::change 580.0 520.0]]
} -result {10.34 11.54}

test hazard-8.3 {no margin at the fine step} -body {
    hazard_step::change 300.0 0.0
} -returnCodes error -match glob -result {*margin at the fine step is 0.0 mV*}

test hazard-8.4 {figures from a run folder with both runs} -body {
    set folder [file join $cases step_run]
    file mkdir $folder
    write_wave [file join $folder hazard.dat] [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    write_wave [file join $folder hazard_fine.dat] [hazard_wave $cycles {1 -0.4 2 0.14 3 0.25 4 -0.35}]
    hazard_step::main $folder $sequence_file
} -output "margin_mv = 280\nfine_margin_mv = 140\nstep_change_pct = 100\n"

test hazard-8.5 {run folder without the fine-step run} -body {
    set folder [file join $cases step_run_half]
    file mkdir $folder
    write_wave [file join $folder hazard.dat] [hazard_wave $cycles {1 -0.4 2 0.3 3 0.28 4 -0.35}]
    hazard_step::main $folder $sequence_file
} -returnCodes error -match glob -result {*no waveform file*hazard_fine.dat}

cleanupTests
