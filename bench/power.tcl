# Power bench figures: VDDML energy per word per search, macro power, flag check

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]

namespace eval power {
    # VDDML branches: word rows, replica row, REF generator, PREB drivers
    variable branches {rows i(vvddml_row) replica i(vvddml_replica) ref i(vvddml_ref) preb i(vvddml_preb)}
}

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
    variable branches
    set core 0.0
    set time 0.0
    foreach {name current} $branches {
        set part($name) 0.0
    }
    foreach cycle $measured {
        lassign [sequence::window $cycle] start stop
        foreach {name current} $branches {
            set part($name) [expr {$part($name) + [energy $wave $current $vdd $start $stop]}]
        }
        set core [expr {$core + [energy $wave i(vvdd) $vdd $start $stop]}]
        set time [expr {$time + $stop - $start}]
    }
    set count [llength $measured]
    set matchline 0.0
    set ledger [dict create]
    foreach {name current} $branches {
        set matchline [expr {$matchline + $part($name)}]
        dict set ledger ml_${name}_fj [expr {$part($name) / ($count * 16) * 1e15}]
    }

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
            if {[wave::level $wave v(match$word) $sample $vdd] eq $flag} {
                incr correct
            }
            incr word
        }
    }
    return [dict merge [dict create \
        ml_energy_fj [expr {$matchline / ($count * 16) * 1e15}] \
        power_mw [expr {($matchline + $core) / $time * 1e3}] \
        searches $count \
        flags_correct_pct [expr {100.0 * $correct / $checked}]] $ledger]
}

proc power::main {directory sequence_file} {
    set figures [measure [wave::load [file join $directory power.dat]] [sequence::load $sequence_file]]
    post::print $figures {searches flags_correct_pct ml_energy_fj power_mw ml_rows_fj ml_replica_fj ml_ref_fj ml_preb_fj}
}

# the ternary bench gives its own sequence
if {[post::invoked [info script]]} {
    post::run power power::main [post::sequence_argument power.tcl $argv \
        [file join $here .. tests cases power_sequence.txt]]
}
