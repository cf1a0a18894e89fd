# Model bench measurements, its testbench and the model's own function test

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]

set cases [file join $root build tests model]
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

proc near {a b {tolerance 1e-3}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Sense latch strobed twice (second strobe at 7 ns, 50% at 7.05 ns), its outputs
# splitting by half the supply after the given time and the flag crossing 50%
# after another; the input latch delays rise and fall separately
proc cells_wave {decide flag rise fall {vdd 1.8}} {
    set strobe 7.05e-9
    set decided [expr {$strobe + $decide}]
    set flagged [expr {$decided + $flag}]
    set half [expr {$vdd / 2}]
    set signals [dict create \
        v(vdd) [list [list 0 $vdd]] \
        v(sae) [list {0 0} {2e-9 0} [list 2.1e-9 $vdd] [list 3.5e-9 $vdd] {3.6e-9 0} {7e-9 0} [list 7.1e-9 $vdd]] \
        split [list {0 0} {7.05e-9 0} [list $decided [expr {-$half}]] [list [expr {$decided + 0.1e-9}] [expr {-$vdd}]]] \
        v(q) [list {0 0} [list [expr {$flagged - 0.05e-9}] 0] [list [expr {$flagged + 0.05e-9}] $vdd]] \
        v(d) [list {0 0} {1e-9 0} [list 1.1e-9 $vdd] [list 4e-9 $vdd] {4.1e-9 0}] \
        v(latched) [list {0 0} [list [expr {1.05e-9 + $rise - 0.02e-9}] 0] \
            [list [expr {1.05e-9 + $rise + 0.02e-9}] $vdd] [list [expr {4.05e-9 + $fall - 0.02e-9}] $vdd] \
            [list [expr {4.05e-9 + $fall + 0.02e-9}] 0]]]
    return [build $signals 10e-9]
}

test model-cells-1 {latch decision, flag and the slower input latch edge} -body {
    set path [write_wave [file join $cases cells1.dat] [cells_wave 0.12e-9 0.30e-9 0.20e-9 0.35e-9]]
    set figures [model::Cells [wave::load $path]]
    list [near [dict get $figures t_latch_ns] 0.12] [near [dict get $figures t_flag_ns] 0.30] \
        [near [dict get $figures t_dq_ns] 0.35]
} -result {1 1 1}

test model-cells-2 {the slower input latch edge in the other order} -body {
    set path [write_wave [file join $cases cells2.dat] [cells_wave 0.12e-9 0.30e-9 0.35e-9 0.20e-9]]
    near [dict get [model::Cells [wave::load $path]] t_dq_ns] 0.35
} -result 1

test model-cells-3 {a latch that never decides fails} -body {
    set wave [cells_wave 0.12e-9 0.30e-9 0.2e-9 0.2e-9]
    dict set wave split [lrepeat [llength [dict get $wave time]] 0.0]
    model::Cells [wave::load [write_wave [file join $cases cells3.dat] $wave]]
} -returnCodes error -match glob -result {*never decides*}

test model-energy-1 {random-search energy of one word} -body {
    set figures [dict create e_fixed_fj 160.0 e_miss0_fj 16.0 e_miss1_fj 32.0 e_miss2_fj 64.0 \
        e_miss3_fj 128.0 e_race_fj 160.0 e_match_fj 320.0]
    set expected [expr {10.0 + 8 + 8 + 8 + 8 + (160.0 * 4095 / 4096 + 320.0 / 4096) / 16}]
    near [model::random_word_energy $figures] $expected 1e-9
} -result 1

test model-energy-2 {the miss weights fall with the bit} -body {
    set base [dict create e_fixed_fj 0.0 e_miss0_fj 0.0 e_miss1_fj 0.0 e_miss2_fj 0.0 \
        e_miss3_fj 0.0 e_race_fj 0.0 e_match_fj 0.0]
    list [model::random_word_energy [dict replace $base e_miss0_fj 100.0]] \
        [model::random_word_energy [dict replace $base e_miss3_fj 100.0]]
} -result {50.0 6.25}

test model-parameters-1 {every name is written, and a missing one fails} -body {
    set figures [dict create]
    foreach name $model::names {
        dict set figures $name 1.5
    }
    set path [file join $cases params.txt]
    model::Parameters $path tt 1.8 $figures
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set written [llength [lsearch -all -regexp $lines {^[a-z_0-9]+ }]]
    dict unset figures e_idle_fj
    list $written [catch {model::Parameters $path tt 1.8 $figures}]
} -result {25 1}

test model-parameters-2 {the ternary file says what wrote it and carries its notes} -body {
    set figures [dict create]
    foreach name $model::names {
        dict set figures $name 1.5
    }
    set path [file join $cases ternary_params.txt]
    model::Parameters $path ss_cold 1.62 $figures 1 {"first note" "second note"}
    set fh [open $path r]
    set lines [lrange [split [read $fh] \n] 0 3]
    close $fh
    set lines
} -result {{# Bulseg ternary model parameters at ss_cold, generated by bench/model.tcl ternary} {# first note} {# second note} {corner ss_cold}}

# The encoder run strobes each step's flags at the step's strobe time. Each MATCH that
# changes ramps over 50 ps from there, a clearing one earlier by clear_lead, and the
# outputs cross 50% the given delay after the setting flags do. A glitch puts a second
# pair of ADDR0 crossings later in the step, 10 ps either side of the time given.
proc encoder_wave {delay {glitch_step 0} {glitch_at 0} {clear_lead 0} {vdd 1.8}} {
    set step [expr {$model::encoder_step_ns * 1e-9}]
    set strobe [expr {$model::encoder_strobe_ns * 1e-9}]
    set signals [dict create v(vdd) [list [list 0 $vdd]]]
    set outputs {v(hit) v(addr0) v(addr1) v(addr2) v(addr3)}
    set index 0
    foreach flags $model::encoder_flags {
        lassign [model::Encoded $flags] hit address
        set levels [list $hit {*}[lmap position {0 1 2 3} {expr {($address >> $position) & 1}}]]
        set start [expr {$index * $step + $strobe}]
        set middle [expr {$start + 25e-12}]
        for {set word 0} {$word < 16} {incr word} {
            set level [expr {(("0x$flags" >> $word) & 1) ? $vdd : 0.0}]
            if {$index == 0} {
                dict set signals v(match$word) [list [list 0 $level]]
            } elseif {[lindex [dict get $signals v(match$word)] end 1] != $level} {
                set begin [expr {$level > 0 ? $start : $start - $clear_lead}]
                dict lappend signals v(match$word) [list $begin [lindex [dict get $signals v(match$word)] end 1]] \
                    [list [expr {$begin + 50e-12}] $level]
            }
        }
        foreach output $outputs level $levels {
            set level [expr {$level * $vdd}]
            if {$index == 0} {
                dict set signals $output [list [list 0 $level]]
            } elseif {[lindex [dict get $signals $output] end 1] != $level} {
                set cross [expr {$middle + $delay}]
                dict lappend signals $output [list [expr {$cross - 20e-12}] [lindex [dict get $signals $output] end 1]] \
                    [list [expr {$cross + 20e-12}] $level]
            }
        }
        if {$index == $glitch_step && $index > 0} {
            set level [lindex [dict get $signals v(addr0)] end 1]
            set at [expr {$middle + $glitch_at}]
            dict lappend signals v(addr0) [list [expr {$at - 20e-12}] $level] [list $at [expr {$vdd - $level}]] \
                [list [expr {$at + 20e-12}] $level]
        }
        incr index
    }
    return [build $signals [expr {$index * $step}]]
}

test model-encoder-1 {the encoder's delay from the flags at 50% to the outputs} -body {
    set path [write_wave [file join $cases encoder1.dat] [encoder_wave 0.42e-9]]
    near [dict get [model::Encoder [wave::load $path]] t_encode_ns] 0.42
} -result 1

test model-encoder-2 {a late glitch counts as the last crossing} -body {
    set path [write_wave [file join $cases encoder2.dat] [encoder_wave 0.42e-9 3 0.7e-9]]
    near [dict get [model::Encoder [wave::load $path]] t_encode_ns] 0.71
} -result 1

test model-encoder-3 {the delay runs from the first flag of a step to move} -body {
    set path [write_wave [file join $cases encoder3.dat] [encoder_wave 0.42e-9 0 0 0.03e-9]]
    near [dict get [model::Encoder [wave::load $path]] t_encode_ns] 0.45
} -result 1

test model-encoder-4 {a wrong address fails} -body {
    set wave [encoder_wave 0.42e-9]
    dict set wave v(addr3) [lrepeat [llength [dict get $wave time]] 0.0]
    model::Encoder [wave::load [write_wave [file join $cases encoder4.dat] $wave]]
} -returnCodes error -match glob -result {*encoder gives HIT ADDR0-3 {1 1 1 1 0} for flags 8000*}

test model-encoder-5 {an encoder that never moves fails} -body {
    set wave [encoder_wave 0.42e-9]
    foreach output {v(hit) v(addr0) v(addr1) v(addr2) v(addr3)} {
        dict set wave $output [lrepeat [llength [dict get $wave time]] 0.0]
    }
    model::Encoder [wave::load [write_wave [file join $cases encoder5.dat] $wave]]
} -returnCodes error -match glob -result {*step to 8000 moved no output}

test model-encoder-6 {a flag that never moves fails} -body {
    set wave [encoder_wave 0.42e-9]
    dict set wave v(match15) [lrepeat [llength [dict get $wave time]] 0.0]
    model::Encoder [wave::load [write_wave [file join $cases encoder6.dat] $wave]]
} -returnCodes error -match glob -result {*encoder step to 8000: v(match15) never crosses}

set levels [dict create ref_v 1.1 ml_v 0.2 sae_edge_ns 0.08]

test model-encoder-7 {the deck hangs the encoder on the latches' taps by port name} -body {
    set ports "MATCHB0 MATCHB1 MATCHB2 MATCHB3 MATCHB4 MATCHB5 MATCHB6 MATCHB7 MATCHB8\n+ MATCHB9 MATCHB10 MATCHB11 MATCHB12 MATCHB13 MATCHB14 MATCHB15 VSS HIT ADDR3 ADDR2 ADDR1 ADDR0 VDD"
    write_text [file join $cases encoder_cell.spice] ".subckt priority_encoder $ports\n.ends\n"
    set netlist [write_text [file join $cases encoder_netlist.spice] "* cells\n.include encoder_cell.spice\n"]
    model::EncoderDeck $cases header.spice $netlist $levels
    set fh [open [file join $cases model_encoder.spice] r]
    set text [read $fh]
    close $fh
    list [regexp -line -inline {^xencoder .*$} $text] [regexp -line -inline {^vml15 .*$} $text] \
        [regexp -line -inline {^xsa15 .*$} $text] [regexp -line -inline {^cw_tap15 .*$} $text] \
        [regexp -line -inline {^caddr0 .*$} $text]
} -result {{{xencoder matchb0 matchb1 matchb2 matchb3 matchb4 matchb5 matchb6 matchb7 matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15 0 hit addr3 addr2 addr1 addr0 vdd priority_encoder}} {{vml15 ml15_source 0 pwl(0 {vdd} 3.0n {vdd} 3.05n {ml_level} 12.0n {ml_level} 12.05n {vdd} 27.0n {vdd} 27.05n {ml_level} 33.0n {ml_level} 33.05n {vdd})}} {{xsa15 ref ml15 sae match15 matchb15 vdd 0 sense_latch}} {{cw_tap15 matchb15 0 12f}} {{caddr0 addr0 0 18f}}}

test model-encoder-8 {a netlist without the encoder, or with other ports, fails} -body {
    set netlist [write_text [file join $cases encoder_missing.spice] ".subckt other a b\n.ends\n"]
    set wrong [write_text [file join $cases encoder_wrong.spice] ".subckt priority_encoder MATCHB0 HIT VDD VSS\n.ends\n"]
    list [catch {model::EncoderDeck $cases header.spice $netlist $levels} message] \
        [string match {model: no subcircuit priority_encoder in *encoder_missing.spice} $message] \
        [catch {model::EncoderDeck $cases header.spice $wrong $levels} message] [string match {*has ports*} $message]
} -result {1 1 1 1}

test model-core-1 {the ternary core deck takes the ternary hazard bench's circuit and masked stimuli} -body {
    model::CoreDeck $cases header.spice netlist.spice 1
    set fh [open [file join $cases model_core.spice] r]
    set text [read $fh]
    close $fh
    set fh [open [file join $cases core_stim.spice] r]
    set stimuli [read $fh]
    close $fh
    list [regexp -line {^\.include .*/netlist/ternary_row\.spice$} $text] \
        [regexp -line {^\.include .*/bench/ternary_hazard_dut\.spice$} $text] \
        [regexp -line {^let m1b = v\(xrow\.xctrl\.m1b\)$} $text] [regexp -line {^vkmask15 } $stimuli] \
        [regexp {hazard_dut\.spice|compare\.spice} [string map {ternary_hazard_dut.spice {}} $text]]
} -result {1 1 1 1 0}

test model-core-2 {the binary core deck keeps the binary circuit} -body {
    model::CoreDeck $cases header.spice netlist.spice
    set fh [open [file join $cases model_core.spice] r]
    set text [read $fh]
    close $fh
    list [regexp -line {^\.include .*/bench/hazard_dut\.spice$} $text] [regexp {ternary} $text] \
        [regexp -line {^let m1b = v\(xrow\.xctrl_m1b\)$} $text]
} -result {1 0 1}

# A three-cycle sequence: write, a search that matches word 2, a search that matches none
set sequence [write_text [file join $cases sequence.txt] "period 5.0\nhigh 2.25\n[join [lmap word {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format {preload %d %04X} $word [expr {$word * 4369}]}] \n]\nwrite 2 1234\nsearch 1234\nsearch 0001\n"]

test model-simulation-1 {flags and delays from the testbench's lines} -body {
    set cycles [sequence::load $sequence]
    set figures [model::Simulation "flags 1 0004\nflags 2 0000\nmatch_delay_ns = 0.99\nclk_to_flag_ns = 1.93\nclk_to_addr_ns = 2.33\nmin_high_ns = 1.63\nmin_low_ns = 1.0\n" $cycles]
    list [dict get $figures match_delay_ns] [dict get $figures clk_to_flag_ns] [dict get $figures clk_to_addr_ns] \
        [dict get $figures flags_correct_pct]
} -result {0.99 1.93 2.33 100.0}

test model-simulation-2 {a wrong flag counts against the model} -body {
    set cycles [sequence::load $sequence]
    dict get [model::Simulation "flags 1 0004\nflags 2 0040\nmatch_delay_ns = 0.99\nclk_to_flag_ns = 1.93\nclk_to_addr_ns = 2.33\nmin_high_ns = 1.63\nmin_low_ns = 1.0\n" $cycles] flags_correct_pct
} -result 50.0

test model-simulation-3 {a missing delay fails} -body {
    model::Simulation "flags 1 0004\nflags 2 0000\nmatch_delay_ns = 0.99\n" [sequence::load $sequence]
} -returnCodes error -match glob -result {*no clk_to_flag_ns*}

test model-simulation-4 {a missing cycle fails} -body {
    model::Simulation "flags 1 0004\nmatch_delay_ns = 0.99\nclk_to_flag_ns = 1.93\nclk_to_addr_ns = 2.33\nmin_high_ns = 1.63\nmin_low_ns = 1.0\n" [sequence::load $sequence]
} -returnCodes error -match glob -result {*no flags for cycle 2*}

# The model and the model bench's testbench on the same sequence, with the test figures:
# match delay 0.99 ns, clock to flag 1.93 ns, clock to ADDR 1.93 + 0.40 ns, shortest high
# phase 1.78 - 0.15 ns and shortest low phase 0.15 + 0.85 ns by their sums
test model-testbench-1 {the testbench sees the model's summed delays} -body {
    set cycles [sequence::load $sequence]
    set vectors [file join $cases vectors.txt]
    model::Vectors $vectors $cycles
    exec iverilog -g2012 -o [file join $cases bench.vvp] [file join $root model bulseg_model.sv] \
        [file join $root model bulseg.sv] [file join $root tb model_bench_tb.sv]
    set output [exec vvp -n [file join $cases bench.vvp] \
        +bulseg_params=[file join $root tests cases model_params.txt] +vectors=$vectors 2>@1]
    set figures [model::Simulation $output $cycles]
    list [near [dict get $figures match_delay_ns] 0.99 0.002] [near [dict get $figures clk_to_flag_ns] 1.93 0.002] \
        [near [dict get $figures clk_to_addr_ns] 2.33 0.002] [dict get $figures flags_correct_pct] \
        [near [dict get $figures min_high_ns] 1.63 1e-6] [near [dict get $figures min_low_ns] 1.0 1e-6]
} -result {1 1 1 100.0 1 1}

test model-function-1 {the model's own table of writes and searches} -body {
    exec iverilog -g2012 -o [file join $cases function.vvp] [file join $root tb model_function_tb.sv] \
        [file join $root model bulseg_model.sv] [file join $root model bulseg.sv]
    set output [exec vvp -N [file join $cases function.vvp] \
        +bulseg_params=[file join $root tests cases model_params.txt] \
        +table=[file join $root tests cases model_function.txt] 2>@1]
    regexp -line {model_function: \d+ checks, 0 failed} $output
} -result 1

test model-function-2 {the ternary model's own table, with masks} -body {
    exec iverilog -g2012 -o [file join $cases ternary_function.vvp] \
        [file join $root tb model_ternary_function_tb.sv] [file join $root tb model_function_tb.sv] \
        [file join $root model bulseg_model.sv] [file join $root model bulseg_ternary.sv]
    set output [exec vvp -N [file join $cases ternary_function.vvp] \
        +bulseg_ternary_params=[file join $root tests cases model_ternary_params.txt] \
        +table=[file join $root tests cases model_ternary_function.txt] 2>@1]
    regexp -line {model_function: \d+ checks, 0 failed} $output
} -result 1

test model-view-1 {an unknown view fails before any simulation} -body {
    model::main $cases summary
} -returnCodes error -result {model: unknown view summary}

test model-view-2 {the ternary view runs the ternary parts, writes the ternary file and skips the macro} -body {
    set setup [model::View ternary]
    list [dict get $setup ternary] [dict get $setup macro] [dict get $setup params] \
        [dict get $setup plusarg] [dict get $setup shell] [dict get $setup core_sequence]
} -result {1 0 bulseg_ternary_params.txt bulseg_ternary_params bulseg_ternary.sv model_ternary_core_sequence.txt}

test model-view-3 {the binary views differ only in the whole-macro run} -body {
    list [dict get [model::View full] macro] [dict get [model::View timing] macro] \
        [dict get [model::View timing] ternary] [dict get [model::View full] params]
} -result {1 0 0 bulseg_params.txt}

test model-view-4 {the ternary view is taken from the command line and then needs signoff's environment} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    model::main $cases ternary
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {model: SIGNOFF_HEADER is not set}

test model-view-5 {view names are exact} -body {
    model::View Ternary
} -returnCodes error -result {model: unknown view Ternary}

test model-vectors-1 {write and search lines carry their masks, preloads their don't cares} -body {
    set vectors [file join $cases ternary_vectors.txt]
    model::Vectors $vectors [sequence::load [file join $root tests cases model_ternary_sequence.txt]]
    set fh [open $vectors r]
    set lines [split [read $fh] \n]
    close $fh
    list [lsearch -inline $lines {preload 15 *}] [lsearch -inline $lines {write *}] \
        [lsearch -inline $lines {search * 0 5A58 0007}]
} -result {{preload 15 F0FF 0F00} {write 7.0000 2.2500 5.0000 3 1E2D 0002} {search 32.0000 2.2500 5.0000 0 5A58 0007}}

# The ternary model on the model bench's ternary sequence, from a file written by the
# parameter writer with the function test's figures: clock to flag 2.06 ns and clock
# to ADDR 2.46 ns
test model-testbench-2 {the ternary model runs from a written file, with masks} -body {
    set figures [dict create]
    set fh [open [file join $root tests cases model_ternary_params.txt] r]
    foreach line [split [read $fh] \n] {
        if {[regexp {^([a-z_0-9]+) ([-0-9.eE+]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $fh
    set params [file join $cases written_ternary_params.txt]
    model::Parameters $params tt 1.8 $figures 1 {"from the function test's figures"}
    set cycles [sequence::load [file join $root tests cases model_ternary_sequence.txt]]
    set vectors [file join $cases ternary_vectors.txt]
    model::Vectors $vectors $cycles
    exec iverilog -g2012 -Pmodel_bench_tb.TERNARY=1 -o [file join $cases ternary_bench.vvp] \
        [file join $root model bulseg_model.sv] [file join $root model bulseg_ternary.sv] \
        [file join $root tb model_bench_tb.sv]
    set output [exec vvp -n [file join $cases ternary_bench.vvp] +bulseg_ternary_params=$params \
        +vectors=$vectors 2>@1]
    set figures [model::Simulation $output $cycles]
    list [near [dict get $figures clk_to_flag_ns] 2.06 0.002] [near [dict get $figures clk_to_addr_ns] 2.46 0.002] \
        [dict get $figures flags_correct_pct]
} -result {1 1 100.0}

cleanupTests
