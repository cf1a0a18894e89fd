# Power bench figures: VDDML energy per word per search, macro power, flag check

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]
source [file join $here macro.tcl]

namespace eval power {}

# Energy a supply delivers over [t0, t1]; ngspice gives a source's current into its
# positive terminal, so a delivering supply reads negative
proc power::energy {wave current vdd t0 t1} {
    return [expr {-$vdd * [wave::integral $wave $current $t0 $t1]}]
}

# Energy and power over the searches labelled "measured", flags after every search
proc power::measure {wave cycles} {
    set vdd [wave::at $wave v(vdd) 0]
    set measured {}
    foreach cycle $cycles {
        if {[dict get $cycle op] eq "search" && [dict get $cycle label] eq "measured"} {
            lappend measured $cycle
        }
    }
    if {[llength $measured] == 0} {
        error "power: the sequence has no measured search"
    }
    set matchline 0.0
    set core 0.0
    set time 0.0
    foreach cycle $measured {
        lassign [sequence::window $cycle] start stop
        set matchline [expr {$matchline + [energy $wave i(vvddml) $vdd $start $stop]}]
        set core [expr {$core + [energy $wave i(vvdd) $vdd $start $stop]}]
        set time [expr {$time + $stop - $start}]
    }
    set count [llength $measured]

    set checked 0
    set correct 0
    foreach cycle $cycles flags [sequence::expected $cycles] {
        if {[dict get $cycle op] ne "search"} {
            continue
        }
        set sample [expr {([dict get $cycle rise_ns] + [dict get $cycle period_ns]) * 1e-9 - 50e-12}]
        set word 0
        foreach flag $flags {
            incr checked
            if {[macro::level $wave v(match$word) $sample $vdd] eq $flag} {
                incr correct
            }
            incr word
        }
    }
    return [dict create \
        ml_energy_fj [expr {$matchline / ($count * 16) * 1e15}] \
        power_mw [expr {($matchline + $core) / $time * 1e3}] \
        searches $count \
        flags_correct_pct [expr {100.0 * $correct / $checked}]]
}

proc power::main {directory sequence_file} {
    set figures [measure [wave::load [file join $directory power.dat]] [sequence::load $sequence_file]]
    post::print $figures {searches flags_correct_pct ml_energy_fj power_mw}
}

if {[post::invoked [info script]]} {
    post::run power power::main [file join $here .. tests cases power_sequence.txt]
}
