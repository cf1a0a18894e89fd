# Model bench: block runs at one corner, the model's parameter file, the model and the
# transistor macro on one short sequence

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib sequence.tcl]
source [file join $here lib post.tcl]
source [file join $here hazard.tcl]
source [file join $here macro.tcl]
source [file join $here power.tcl]
source [file join $here lib heavy.tcl]

namespace eval model {
    variable root [file normalize [file join $here ..]]

    # the kinds of search that the model prices, by their label in the core sequence
    variable kinds {match race miss0 miss1 miss2 miss3}

    # parameter file order, as the model reads it
    variable names {
        t_slen_ns t_searchline_ns t_chain_ns t_m1b_ns t_ml_ns t_m2_ns t_strobe_ns
        t_latch_ns t_flag_ns t_encode_ns t_preb_ns t_precharge_ns t_setup_ns t_hold_ns
        hazard_margin_mv e_fixed_fj e_miss0_fj e_miss1_fj e_miss2_fj e_miss3_fj
        e_race_fj e_match_fj e_idle_fj
    }

    # Flag states that the encoder run steps through, one hex word of MATCH each. Every
    # step moves the lowest match: from none to the top word and back down the whole
    # priority chain, across the middle where every ADDR bit flips, and with most
    # flags changing at once as in a real search.
    variable encoder_flags {0000 8000 8001 8000 0180 0100 0000 0001 0002 fffc ffff 0000}
    variable encoder_step_ns 3.0
    variable encoder_edge_ns 0.05

    # each step's ML levels settle while SAE is low, then one strobe
    variable encoder_strobe_ns 1.0
    variable encoder_release_ns 2.5

    # Every tap takes the farthest tap's wire and every output its wire and next stage,
    # as the macro netlist and its bench load them
    variable tap_wire_ff 12
    variable output_load_ff 18
}

# What each view runs and writes. The ternary view has no whole-macro run: the ternary
# macro takes about 6 GB, and its own bench measures it.
proc model::View {view} {
    switch -- $view {
        full - timing {
            return [dict create ternary 0 macro [expr {$view eq "full"}] \
                core_sequence model_core_sequence.txt sequence model_sequence.txt \
                params bulseg_params.txt plusarg bulseg_params shell bulseg.sv]
        }
        ternary {
            return [dict create ternary 1 macro 0 \
                core_sequence model_ternary_core_sequence.txt sequence model_ternary_sequence.txt \
                params bulseg_ternary_params.txt plusarg bulseg_ternary_params shell bulseg_ternary.sv]
        }
    }
    error "model: unknown view $view"
}

proc model::Environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set"
    }
    return $::env($name)
}

proc model::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# One ngspice run; an error line, a non-zero exit or a missing data file fails it
proc model::Spice {directory deck data {whole_macro 0}} {
    heavy::spice model $directory $deck [file rootname $deck].log $whole_macro
    if {![file exists [file join $directory $data]]} {
        error "model: $deck wrote no $data"
    }
}

proc model::Includes {header netlist} {
    return ".include $header\n.include $netlist\n"
}

proc model::Control {data vectors {threads {set num_threads=1}}} {
    return ".control\n$threads\nset wr_singlescale\nset wr_vecnames\nrun\n$vectors\nwrdata $data\n.endc\n.end\n"
}

# Core path: critical row, replica, timing and drivers with a VDDML branch each. The
# ternary core is the ternary hazard bench's circuit, whose replica takes its NAND bits
# and far miss from unmasked dummy columns.
proc model::CoreDeck {directory header netlist {ternary 0}} {
    variable root
    if {$ternary} {
        set sequence model_ternary_core_sequence.txt
        set options -ternary
        set text "Bulseg model bench: ternary core path\n"
        append text [Includes $header $netlist]
        foreach part {ternary_row ternary_replica_row ternary_dummy_column} {
            append text ".include [file join $root netlist $part.spice]\n"
        }
        set dut ternary_hazard_dut.spice
        set m1b v(xrow.xctrl.m1b)
    } else {
        set sequence model_core_sequence.txt
        set options {}
        set text "Bulseg model bench: core path\n"
        append text [Includes $header $netlist]
        append text ".include [file join $root build stim compare.spice]\n"
        set dut hazard_dut.spice
        set m1b v(xrow.xctrl_m1b)
    }
    exec tclsh [file join $root bench stim.tcl] {*}$options [file join $root tests cases $sequence] \
        [file join $directory core_stim.spice] xrow. 15
    append text ".include [file join $directory core_stim.spice]\n\n"
    append text "vvdd vdd 0 {vdd}\nvvddml_timing vddml_timing 0 {vdd}\n"
    append text "vvddml_row vddml_row 0 {vdd}\nvvddml_replica vddml_replica 0 {vdd}\nvvddml_ref vddml_ref 0 {vdd}\n"
    append text ".include [file join $root bench $dut]\n\n.option klu\n"
    append text ".save v(clk) v(vdd) v(slen) v(sl15) v(slb15) v(xrow.m1) $m1b v(ml)\n"
    append text "+ v(m2r) v(sae) v(ref) v(preb) v(gn) v(xsa15.dp) v(xsa15.dn) v(xsa0.dp) v(xsa0.dn)\n"
    append text "+ i(vvddml_timing) i(vvddml_row) i(vvddml_replica) i(vvddml_ref)\n\n"
    append text [Control "model_core.dat v(clk) v(vdd) v(slen) sline v(xrow.m1) m1b v(ml) v(m2r) v(sae) v(ref) v(preb) v(gn) margin split split0 i(vvddml_timing) i(vvddml_row) i(vvddml_replica) i(vvddml_ref)" \
        "let sline = v(sl15) + v(slb15)\nlet m1b = $m1b\nlet margin = v(ml) - v(ref)\nlet split = v(xsa15.dp) - v(xsa15.dn)\nlet split0 = v(xsa0.dp) - v(xsa0.dn)"]
    Write [file join $directory model_core.spice] $text
}

# Sense latch and input latch on their own, driven with the core run's levels and edges
proc model::CellsDeck {directory header netlist levels {ternary 0}} {
    dict with levels {}
    set text "Bulseg model bench: sense latch and input latch\n"
    append text [Includes $header $netlist]
    append text ".param ref_level=$ref_v ml_level=$ml_v sae_edge=[expr {$sae_edge_ns * 1e-9}]\n\n"
    append text "vvdd vdd 0 {vdd}\n\n"
    append text "* a miss sets the flag low, then the matching level is strobed\n"
    append text "vref ref_source 0 {ref_level}\nrref ref_source ref 2k\ncref ref 0 250f\n"
    append text "vml ml_source 0 pwl(0 {vdd} 5n {vdd} 5.1n {ml_level})\nrml ml_source ml 2k\ncml ml 0 30f\n"
    append text "vsae sae 0 pwl(0 0 2n 0 {2e-9+sae_edge} {vdd} 3.5n {vdd} {3.5e-9+sae_edge} 0 7n 0 {7e-9+sae_edge} {vdd})\n"
    append text "xsa ref ml sae q qn vdd 0 sense_latch\ncq q 0 10f\n\n"
    append text "* input latch, transparent, into a searchline driver's data input\n"
    append text "vd d_source 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)\nrd d_source d 2k\n"
    if {$ternary} {
        append text "xin d 0 latched vdd 0 in_latch\nxsl latched 0 0 0 sl slb vdd 0 ternary_sl_driver\n\n"
    } else {
        append text "xin d 0 latched vdd 0 in_latch\nxsl latched 0 sl slb vdd 0 sl_driver\n\n"
    }
    append text ".tran 5p 10n\n.option klu\n.save v(vdd) v(sae) v(q) v(xsa.dp) v(xsa.dn) v(d) v(latched)\n\n"
    append text [Control "model_cells.dat v(vdd) v(sae) v(q) split v(d) v(latched)" \
        "let split = v(xsa.dp) - v(xsa.dn)"]
    Write [file join $directory model_cells.spice] $text
}

# Ports of a subcircuit in the netlist or in a file it includes
proc model::Ports {netlist cell} {
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            return [lmap port [lrange $words 2 end] {
                if {[string match *=* $port]} break
                string tolower $port
            }]
        }
        if {$keyword eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set path [file join [file dirname $netlist] $path]
            }
            if {[file readable $path] && ![catch {Ports $path $cell} ports]} {
                return $ports
            }
        }
    }
    error "model: no subcircuit $cell in $netlist"
}

# Lowest flag set and whether any is, from a hex word of flags
proc model::Encoded {flags} {
    set value [expr {"0x$flags"}]
    for {set word 0} {$word < 16} {incr word} {
        if {($value >> $word) & 1} {
            return [list 1 $word]
        }
    }
    return {0 0}
}

# PWL points of a level that follows the encoder steps: one value for a set flag and
# another for a clear one, each change ramped over the edge from the step's start
proc model::StepLevels {word set clear} {
    variable encoder_flags
    variable encoder_step_ns
    variable encoder_edge_ns
    set points {}
    set previous {}
    set step 0
    foreach flags $encoder_flags {
        set flag [expr {("0x$flags" >> $word) & 1}]
        set start [expr {$step * $encoder_step_ns}]
        if {$step == 0} {
            lappend points 0 [expr {$flag ? $set : $clear}]
        } elseif {$flag != $previous} {
            lappend points ${start}n [expr {$previous ? $set : $clear}] \
                [expr {$start + $encoder_edge_ns}]n [expr {$flag ? $set : $clear}]
        }
        set previous $flag
        incr step
    }
    return $points
}

# Priority encoder behind 16 sense latches, which give it their own tap inverters. Each
# step sets every latch's ML to the core run's matching level or to VDD and strobes
# once. The taps carry the macro's tap wire and the outputs its load.
proc model::EncoderDeck {directory header netlist levels} {
    variable encoder_flags
    variable encoder_step_ns
    variable encoder_strobe_ns
    variable encoder_release_ns
    variable tap_wire_ff
    variable output_load_ff
    dict with levels {}
    set ports [Ports $netlist priority_encoder]
    set wanted {hit addr0 addr1 addr2 addr3 vdd vss}
    for {set word 0} {$word < 16} {incr word} {
        lappend wanted matchb$word
    }
    if {[lsort $ports] ne [lsort $wanted]} {
        error "model: priority_encoder has ports {$ports}, expected {$wanted} in any order"
    }

    set text "Bulseg model bench: priority encoder on the sense latches' taps\n"
    append text [Includes $header $netlist]
    append text ".param ref_level=$ref_v ml_level=$ml_v sae_edge=[expr {$sae_edge_ns * 1e-9}]\n\n"
    append text "vvdd vdd 0 {vdd}\nvref ref_source 0 {ref_level}\nrref ref_source ref 2k\ncref ref 0 250f\n\n"

    set points {0 0}
    for {set step 0} {$step < [llength $encoder_flags]} {incr step} {
        set start [expr {$step * $encoder_step_ns}]
        set rise [expr {$start + $encoder_strobe_ns}]
        set fall [expr {$start + $encoder_release_ns}]
        lappend points ${rise}n 0 "{${rise}e-9+sae_edge}" {{vdd}} ${fall}n {{vdd}} "{${fall}e-9+sae_edge}" 0
    }
    append text "vsae sae 0 pwl([join $points])\n\n"

    append text "* ML at the matching level for a set flag\n"
    for {set word 0} {$word < 16} {incr word} {
        append text "vml$word ml${word}_source 0 pwl([join [StepLevels $word {{ml_level}} {{vdd}}]])\n"
        append text "rml$word ml${word}_source ml$word 2k\ncml$word ml$word 0 30f\n"
    }
    append text "\n"
    for {set word 0} {$word < 16} {incr word} {
        append text "xsa$word ref ml$word sae match$word matchb$word vdd 0 sense_latch\n"
        append text "cmatch$word match$word 0 10f\ncw_tap$word matchb$word 0 ${tap_wire_ff}f\n"
    }
    set nodes [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}]
    append text "\nxencoder [join $nodes] priority_encoder\n"
    foreach output {hit addr0 addr1 addr2 addr3} {
        append text "c$output $output 0 ${output_load_ff}f\n"
    }

    set stop [expr {[llength $encoder_flags] * $encoder_step_ns}]
    append text "\n.tran 10p ${stop}n\n.option klu\n"
    set vectors {v(vdd) v(sae) v(hit) v(addr0) v(addr1) v(addr2) v(addr3)}
    for {set word 0} {$word < 16} {incr word} {
        lappend vectors v(match$word)
    }
    append text ".save [join $vectors]\n\n"
    append text [Control "model_encoder.dat [join $vectors]" ""]
    Write [file join $directory model_encoder.spice] $text
}

# Worst delay over the steps from the first flag of a step at 50% to the last output
# crossing at 50%, glitches included, with each step's outputs settled to the lowest
# match's index. Flags are timed at MATCH, as clock to flag is. A clearing flag's MATCH
# falls about 10 ps before QS, the latch node that drives the tap, so a delay taken
# from QS would leave those picoseconds out of clock to ADDR.
proc model::Encoder {wave} {
    variable encoder_flags
    variable encoder_step_ns
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set outputs {v(hit) v(addr0) v(addr1) v(addr2) v(addr3)}
    set worst 0.0
    set previous [lindex $encoder_flags 0]
    for {set step 1} {$step < [llength $encoder_flags]} {incr step} {
        set flags [lindex $encoder_flags $step]
        set start [expr {$step * $encoder_step_ns * 1e-9}]
        set stop [expr {$start + $encoder_step_ns * 1e-9}]

        set changed [expr {"0x$flags" ^ "0x$previous"}]
        set first {}
        for {set word 0} {$word < 16} {incr word} {
            if {($changed >> $word) & 1} {
                set direction [expr {("0x$flags" >> $word) & 1 ? "rise" : "fall"}]
                set time [Cross $wave v(match$word) $direction $start $stop "encoder step to $flags"]
                if {$first eq "" || $time < $first} {
                    set first $time
                }
            }
        }

        set last {}
        foreach output $outputs {
            set time [wave::last_cross $wave $output $half $start $stop]
            if {$time ne "" && ($last eq "" || $time > $last)} {
                set last $time
            }
        }
        if {$last eq ""} {
            error "model: encoder step to $flags moved no output"
        }
        set worst [expr {max($worst, $last - $first)}]

        lassign [Encoded $flags] hit address
        set levels [lmap output $outputs {expr {[wave::at $wave $output $stop] > $half}}]
        set expected [list $hit {*}[lmap position {0 1 2 3} {expr {($address >> $position) & 1}}]]
        if {$levels ne $expected} {
            error "model: encoder gives HIT ADDR0-3 {$levels} for flags $flags, expected {$expected}"
        }
        set previous $flags
    }
    return [dict create t_encode_ns [expr {$worst * 1e9}]]
}

# The whole macro from its own netlists on the short sequence
proc model::PathDeck {directory header netlist} {
    variable root
    exec tclsh [file join $root bench stim.tcl] [file join $root tests cases model_sequence.txt] \
        [file join $directory path_stim.spice]
    set fh [open [file join $root bench macro_dut.spice] r]
    set dut [read $fh]
    close $fh
    set text "Bulseg model bench: transistor macro\n"
    append text [Includes $header $netlist]
    append text ".include [file join $root netlist cam_array.spice]\n"
    append text ".include [file join $root netlist bulseg.spice]\n"
    foreach line [split $dut \n] {
        if {![string match -nocase .include* $line]} {
            append text $line\n
        }
    }
    append text ".include [file join $directory path_stim.spice]\n\n.option klu\n"
    set nodes {v(clk) v(vdd)}
    for {set word 0} {$word < 16} {incr word} {
        lappend nodes v(match$word) v(xdut.ml$word)
    }
    lappend nodes v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
    append text ".save [join $nodes]\n\n"
    append text [Control "model_path.dat [join $nodes]" "" [heavy::threads_line]]
    Write [file join $directory model_path.spice] $text
}

# Time of a crossing at half the supply, which must exist
proc model::Cross {wave name direction t0 t1 what} {
    set half [expr {[wave::at $wave v(vdd) 0] / 2}]
    set time [wave::cross $wave $name $half $direction $t0 $t1]
    if {$time eq ""} {
        error "model: $what: $name never crosses"
    }
    return $time
}

proc model::Labelled {cycles label} {
    foreach cycle $cycles {
        if {[dict get $cycle label] eq $label} {
            return $cycle
        }
    }
    error "model: the core sequence has no cycle labelled $label"
}

# Stage delays, REF and ML at the strobe, SAE's edge, energies and the margin from the
# core run. The stages are taken in the full match, where every node of the path moves.
proc model::Core {wave cycles} {
    variable kinds
    set vdd [wave::at $wave v(vdd) 0]
    lassign [sequence::window [Labelled $cycles match]] start stop
    set clock [Cross $wave v(clk) rise $start $stop "core clock"]
    set slen [Cross $wave v(slen) rise $clock $stop SLEN]
    set line [Cross $wave sline rise $slen $stop searchline]
    set m1 [Cross $wave v(xrow.m1) fall $line $stop M1]
    set m1b [Cross $wave m1b rise $m1 $stop M1B]
    set ml [Cross $wave v(ml) fall $m1b $stop ML]
    set m2r [Cross $wave v(m2r) fall $m1b $stop M2R]
    set sae [Cross $wave v(sae) rise $m2r $stop SAE]
    set fall [Cross $wave v(clk) fall $clock $stop "core clock"]
    set preb [Cross $wave v(preb) fall $fall $stop PREB]
    # ML can be back before PREB falls (the searchlines are off by then), and counts from
    # there. The ternary row's ML comes back only after PREB, and at ss_cold it passes 90%
    # just after the next rising edge, so the search runs on until the next SLEN.
    set next [wave::cross $wave v(slen) [expr {$vdd / 2}] rise $stop]
    if {$next eq ""} {
        set next $stop
    }
    set recovered [wave::cross $wave v(ml) [expr {0.9 * $vdd}] rise $fall $next]
    if {$recovered eq ""} {
        error "model: ML never recovers to 90% before the next search"
    }
    set gn [Cross $wave v(gn) rise $start $stop GN]
    set edge_low [wave::cross $wave v(sae) [expr {0.1 * $vdd}] rise $m2r $stop]
    set edge_high [wave::cross $wave v(sae) [expr {0.9 * $vdd}] rise $m2r $stop]
    if {$edge_low eq "" || $edge_high eq ""} {
        error "model: SAE does not swing from 10% to 90%"
    }

    set figures [dict create \
        t_slen_ns [expr {($slen - $clock) * 1e9}] \
        t_searchline_ns [expr {($line - $slen) * 1e9}] \
        t_chain_ns [expr {($m1 - $line) * 1e9}] \
        t_m1b_ns [expr {($m1b - $m1) * 1e9}] \
        t_ml_ns [expr {($ml - $m1b) * 1e9}] \
        t_m2_ns [expr {($m2r - $m1b) * 1e9}] \
        t_strobe_ns [expr {($sae - $m2r) * 1e9}] \
        t_preb_ns [expr {($preb - $fall) * 1e9}] \
        t_precharge_ns [expr {max(0.0, $recovered - $preb) * 1e9}] \
        t_gn_ns [expr {($gn - $clock) * 1e9}]]
    dict set figures levels [dict create ref_v [wave::at $wave v(ref) $sae] \
        ml_v [wave::at $wave v(ml) $sae] sae_edge_ns [expr {($edge_high - $edge_low) / 0.8 * 1e9}]]

    # energy of each VDDML branch over each labelled cycle
    set fixed {}
    foreach kind $kinds {
        lassign [sequence::window [Labelled $cycles $kind]] start stop
        dict set figures e_${kind}_fj [expr {[power::energy $wave i(vvddml_row) $vdd $start $stop] * 1e15}]
        lappend fixed [expr {[power::energy $wave i(vvddml_timing) $vdd $start $stop]
            + [power::energy $wave i(vvddml_replica) $vdd $start $stop]
            + [power::energy $wave i(vvddml_ref) $vdd $start $stop]}]
    }
    dict set figures e_fixed_fj [expr {[tcl::mathop::+ {*}$fixed] / [llength $fixed] * 1e15}]
    set idle 0.0
    set count 0
    foreach cycle $cycles {
        if {[dict get $cycle label] eq "idle"} {
            lassign [sequence::window $cycle] start stop
            set idle [expr {$idle + [power::energy $wave i(vvddml_timing) $vdd $start $stop]
                + [power::energy $wave i(vvddml_replica) $vdd $start $stop]
                + [power::energy $wave i(vvddml_ref) $vdd $start $stop]
                + 16 * [power::energy $wave i(vvddml_row) $vdd $start $stop]}]
            incr count
        }
    }
    if {$count == 0} {
        error "model: the core sequence has no idle cycle"
    }
    dict set figures e_idle_fj [expr {$idle / $count * 1e15}]

    # the hazard bench's own margin over the race and charge-sharing searches
    dict set figures hazard_margin_mv [dict get [hazard::measure $wave $cycles] margin_mv]
    return $figures
}

# Latch decision and flag from the second strobe, input latch delay both ways
proc model::Cells {wave} {
    set vdd [wave::at $wave v(vdd) 0]
    set half [expr {$vdd / 2}]
    set strobe [Cross $wave v(sae) rise 6e-9 10e-9 "second strobe"]
    set decided [wave::cross $wave split [expr {-$half}] fall $strobe 10e-9]
    set other [wave::cross $wave split $half rise $strobe 10e-9]
    if {$decided eq "" && $other eq ""} {
        error "model: the sense latch never decides"
    }
    if {$decided eq "" || ($other ne "" && $other < $decided)} {
        set decided $other
    }
    set flag [Cross $wave v(q) rise $decided 10e-9 "flag"]
    if {[wave::at $wave v(q) 4.9e-9] > $half} {
        error "model: the first strobe left the flag high on a miss"
    }
    set delays {}
    foreach direction {rise fall} from {0.5e-9 3.5e-9} {
        set input [Cross $wave v(d) $direction $from 10e-9 "input pin"]
        set output [Cross $wave v(latched) $direction $input 10e-9 "input latch"]
        lappend delays [expr {$output - $input}]
    }
    return [dict create t_latch_ns [expr {($decided - $strobe) * 1e9}] \
        t_flag_ns [expr {($flag - $decided) * 1e9}] \
        t_dq_ns [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]]
}

proc model::Parameters {path corner vdd figures {ternary 0} {notes {}}} {
    variable names
    if {$ternary} {
        set text "# Bulseg ternary model parameters at $corner, generated by bench/model.tcl ternary\n"
    } else {
        set text "# Bulseg model parameters at $corner, generated by bench/model.tcl\n"
    }
    foreach note $notes {
        append text "# $note\n"
    }
    append text "corner $corner\nvdd_v $vdd\n"
    foreach name $names {
        append text [format "%s %.6g\n" $name [dict get $figures $name]]
    }
    Write $path $text
}

# One word's share of a random search by item: the drivers and replica, split over 16
# words; the row when its NAND segment misses, where the lowest mismatching bit is
# bit k with probability 2^-(k+1); and the row when it matches, one search in 16,
# where the NOR segment misses all but one time in 4096
proc model::random_word_shares {figures} {
    set miss 0.0
    foreach k {0 1 2 3} {
        set miss [expr {$miss + [dict get $figures e_miss${k}_fj] / (2 ** ($k + 1))}]
    }
    set full [expr {1.0 / 4096}]
    return [dict create fixed [expr {[dict get $figures e_fixed_fj] / 16.0}] miss $miss \
        match [expr {((1 - $full) * [dict get $figures e_race_fj]
            + $full * [dict get $figures e_match_fj]) / 16.0}]]
}

proc model::random_word_energy {figures} {
    return [tcl::mathop::+ {*}[dict values [random_word_shares $figures]]]
}

# Vector file for the model's testbench: one line a cycle
proc model::Vectors {path cycles} {
    set last [lindex $cycles end]
    set text ""
    dict for {word value} [dict get $last preload] {
        append text [format "preload %d %04X %04X\n" $word $value [dict get $last preload_masks $word]]
    }
    foreach cycle $cycles {
        append text [format "%s %.4f %.4f %.4f %d %04X %04X\n" [dict get $cycle op] \
            [dict get $cycle rise_ns] [dict get $cycle high_ns] [dict get $cycle period_ns] \
            [expr {[dict get $cycle word] eq "" ? 0 : [dict get $cycle word]}] \
            [expr {[dict get $cycle data] eq "" ? 0 : [dict get $cycle data]}] [dict get $cycle mask]]
    }
    Write $path $text
}

# The testbench prints "flags INDEX HEX" once a cycle, the delays it saw and the
# model's shortest phases
proc model::Simulation {text cycles} {
    set figures [dict create]
    set flags {}
    foreach line [split $text \n] {
        if {[regexp {^flags (\d+) ([0-9A-Fa-fxXzZ]{4})$} $line -> index value]} {
            lappend flags $index $value
        } elseif {[regexp {^(match_delay_ns|clk_to_flag_ns|clk_to_addr_ns|min_high_ns|min_low_ns) = ([-0-9.eE+]+)$} \
                $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {match_delay_ns clk_to_flag_ns clk_to_addr_ns min_high_ns min_low_ns} {
        if {![dict exists $figures $name]} {
            error "model: the model run printed no $name"
        }
    }
    set checked 0
    set correct 0
    foreach cycle $cycles expected [sequence::expected $cycles] {
        if {$expected eq ""} {
            continue
        }
        set index [dict get $cycle index]
        if {![dict exists $flags $index]} {
            error "model: the model run printed no flags for cycle $index"
        }
        set want 0
        foreach flag [lreverse $expected] {
            set want [expr {($want << 1) | $flag}]
        }
        incr checked
        if {[string toupper [dict get $flags $index]] eq [format %04X $want]} {
            incr correct
        }
    }
    dict set figures flags_correct_pct [expr {100.0 * $correct / $checked}]
    return $figures
}

# The timing and ternary views stop after the model's own run: they give the model's
# figures without the whole transistor macro, so a fault aimed at them stays short
proc model::main {directory {view full}} {
    variable root
    set setup [View $view]
    set ternary [dict get $setup ternary]
    set header [Environment SIGNOFF_HEADER]
    set netlist [Environment SIGNOFF_NETLIST]
    set corner [Environment SIGNOFF_CORNER]

    # blocks
    CoreDeck $directory $header $netlist $ternary
    Spice $directory model_core.spice model_core.dat
    set core_cycles [sequence::load [file join $root tests cases [dict get $setup core_sequence]]]
    set core_wave [wave::load [file join $directory model_core.dat]]
    set vdd [wave::at $core_wave v(vdd) 0]
    set figures [Core $core_wave $core_cycles]
    CellsDeck $directory $header $netlist [dict get $figures levels] $ternary
    Spice $directory model_cells.spice model_cells.dat
    set figures [dict merge $figures [Cells [wave::load [file join $directory model_cells.dat]]]]
    EncoderDeck $directory $header $netlist [dict get $figures levels]
    Spice $directory model_encoder.spice model_encoder.dat
    set figures [dict merge $figures [Encoder [wave::load [file join $directory model_encoder.dat]]]]

    # input windows from the clock buffer and the latch: data must be through the latch
    # before GN closes it, and held until it has
    dict set figures t_setup_ns [expr {[dict get $figures t_dq_ns] - [dict get $figures t_gn_ns]}]
    dict set figures t_hold_ns [dict get $figures t_gn_ns]
    set notes {}
    if {$ternary} {
        set notes {
            "Core path and energies from ternary_row, ternary_replica_row with its dummy columns,"
            "timing_ctrl and ternary_sl_driver as in the ternary hazard bench. Latches and encoder"
            "as in the binary model, since the ternary macro shares sense_latch, in_latch and"
            "priority_encoder, with the binary macro's tap wires and output load on the same"
            "104 um latch column."
        }
    }
    set params [file join $directory [dict get $setup params]]
    Parameters $params $corner $vdd $figures $ternary $notes

    # the model on the short sequence
    set cycles [sequence::load [file join $root tests cases [dict get $setup sequence]]]
    Vectors [file join $directory model_vectors.txt] $cycles
    exec iverilog -g2012 -Pmodel_bench_tb.TERNARY=$ternary -o [file join $directory model.vvp] \
        [file join $root model bulseg_model.sv] [file join $root model [dict get $setup shell]] \
        [file join $root tb model_bench_tb.sv] 2>@1
    set output [exec vvp -n [file join $directory model.vvp] +[dict get $setup plusarg]=$params \
        +vectors=[file join $directory model_vectors.txt] 2>@1]
    Write [file join $directory model.log] $output
    set model [Simulation $output $cycles]

    dict set figures match_delay_model_ns [dict get $model match_delay_ns]
    dict set figures clk_to_flag_ns [dict get $model clk_to_flag_ns]
    dict set figures clk_to_addr_ns [dict get $model clk_to_addr_ns]
    dict set figures model_flags_correct_pct [dict get $model flags_correct_pct]
    dict set figures ml_energy_fj [random_word_energy $figures]
    dict set figures min_high_ns [dict get $model min_high_ns]
    dict set figures min_low_ns [dict get $model min_low_ns]
    set names {
        match_delay_model_ns clk_to_flag_ns clk_to_addr_ns model_flags_correct_pct
        t_slen_ns t_searchline_ns t_chain_ns t_m1b_ns t_ml_ns t_m2_ns t_strobe_ns t_latch_ns
        t_flag_ns t_encode_ns t_preb_ns t_precharge_ns t_setup_ns t_hold_ns
        hazard_margin_mv e_fixed_fj e_miss0_fj e_miss1_fj e_miss2_fj e_miss3_fj e_race_fj
        e_match_fj e_idle_fj ml_energy_fj min_high_ns min_low_ns
    }
    if {![dict get $setup macro]} {
        post::print $figures $names
        return
    }

    # the transistor macro on the same sequence
    PathDeck $directory $header $netlist
    Spice $directory model_path.spice model_path.dat 1
    set path [macro::measure [wave::load [file join $directory model_path.dat]] $cycles]

    set model_delay [dict get $model match_delay_ns]
    set path_delay [dict get $path match_delay_ns]
    dict set figures match_delay_transistor_ns $path_delay
    dict set figures match_delay_error_pct [expr {100.0 * abs($model_delay - $path_delay) / $path_delay}]
    dict set figures clk_to_flag_transistor_ns [dict get $path clk_to_flag_ns]
    dict set figures clk_to_addr_transistor_ns [dict get $path clk_to_addr_ns]
    dict set figures transistor_flags_correct_pct [dict get $path flags_correct_pct]
    post::print $figures [list match_delay_error_pct match_delay_transistor_ns \
        clk_to_flag_transistor_ns clk_to_addr_transistor_ns transistor_flags_correct_pct {*}$names]
}

if {[post::invoked [info script]]} {
    post::run model model::main {*}$argv
}
