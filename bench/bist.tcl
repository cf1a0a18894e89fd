# Self-test bench around the macro model: tclsh bench/bist.tcl [RUN_FOLDER]

namespace eval bist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# signoff's run folder, or the one named for a hand run
proc bist::run_folder {arguments usage} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } else {
        error "usage: $usage, or set SIGNOFF_DIR"
    }
    file mkdir $folder
    return [file normalize $folder]
}

# Compile with Icarus and run; returns the simulation's output
proc bist::simulate {folder name sources {plusargs {}}} {
    variable root
    set image [file join $folder $name.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "compile of $name failed:\n$message"
    }
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $image {*}$plusargs >& $log} message]} {
        error "simulation of $name failed:\n[bist::read_text $log]\n$message"
    }
    return [bist::read_text $log]
}

proc bist::read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The one figure line, which must be there exactly once
proc bist::figure {output name} {
    set lines [regexp -all -inline -line "^$name = \\d+\$" $output]
    if {[llength $lines] != 1} {
        error "expected one '$name = N' line, found [llength $lines]"
    }
    return [lindex $lines 0]
}

# Model parameters at the pin table's limits. Stages add up to a flag 2.5 ns after CLK
# rises and ADDR 3.3 ns after, with sense done and matchlines recovered within the
# shortest phase (2.25 ns).
# Set-up and hold are not characterised, so we take windows that leave every input
# 0.25 ns either side of the falling edge, where the controller launches it.
proc bist::write_params {path} {
    set params {
        corner            limits
        vdd_v             1.62
        t_slen_ns         0.20
        t_searchline_ns   0.30
        t_chain_ns        0.40
        t_m1b_ns          0.15
        t_ml_ns           0.15
        t_m2_ns           0.35
        t_strobe_ns       0.35
        t_latch_ns        0.50
        t_flag_ns         0.25
        t_encode_ns       0.80
        t_preb_ns         0.25
        t_precharge_ns    2.00
        t_setup_ns        2.25
        t_hold_ns         2.25
        hazard_margin_mv  250
        e_fixed_fj        100
        e_miss0_fj        20
        e_miss1_fj        30
        e_miss2_fj        40
        e_miss3_fj        50
        e_race_fj         75
        e_match_fj        75
        e_idle_fj         10
    }
    set channel [open $path w]
    puts $channel "# written by bench/bist.tcl"
    foreach {name value} $params {
        puts $channel [format "%-17s %s" $name $value]
    }
    close $channel
}

proc bist::main {arguments} {
    set folder [bist::run_folder $arguments "tclsh bench/bist.tcl RUN_FOLDER"]
    set params [file join $folder bulseg_params.txt]
    bist::write_params $params

    set output [bist::simulate $folder bist {tb/bist_tb.sv rtl/bist.sv model/bulseg_model.sv model/bulseg.sv} \
        [list +bulseg_params=$params]]
    set figure [bist::figure $output failures]

    foreach line [split $output \n] {
        if {[string match "run *" $line]} {
            puts $line
        }
    }
    puts "model warnings: [regexp -all -line {^WARNING.*bulseg:} $output]"
    puts $figure
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bist::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
