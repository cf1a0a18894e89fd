# Self-test controller on the transistor macro through d_cosim: tclsh bench/cosim.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here lib wave.tcl]
source [file join $here lib post.tcl]
source [file join $here lib heavy.tcl]

namespace eval cosim {
    variable root [file dirname $here]

    # times in ns
    variable period_ns 5.0
    variable high_ns 2.5
    variable edge_ns 0.1
    variable first_rise_ns 2.0
    variable reset_release_ns 5.5
    variable test_start_ns 8.0
    variable cycles 25

    # the controller's one-word checkerboard; every word starts at its complement
    variable checker 0x5555
    variable row xdut.xcore.xarray.xw%d.

    variable codemodels /usr/local/lib/ngspice
}

proc cosim::stop_ns {} {
    variable first_rise_ns
    variable period_ns
    variable cycles
    return [expr {$first_rise_ns + $cycles * $period_ns}]
}

# Logic level of a voltage, or x between 20% and 80% of the supply
proc cosim::level {value vdd} {
    if {$value > 0.8 * $vdd} {
        return 1
    }
    if {$value < 0.2 * $vdd} {
        return 0
    }
    return x
}

# Clock through 2 kohm
proc cosim::clock {} {
    variable period_ns
    variable high_ns
    variable edge_ns
    variable first_rise_ns
    variable cycles
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$first_rise_ns + $cycle * $period_ns}]
        set fall [expr {$rise + $high_ns}]
        lappend points $rise 0 [expr {$rise + $edge_ns}] 1 $fall 1 [expr {$fall + $edge_ns}] 0
    }
    set text "vclk clk_source 0 pwl("
    set count 0
    foreach {time level} $points {
        if {$count > 0 && $count % 8 == 0} {
            append text "\n+"
        }
        append text [format " %.4fn %s" $time [expr {$level ? "{vdd}" : "0"}]]
        incr count
    }
    return "$text)\nrclk clk_source clk 2k"
}

# One step from 0 to vdd with a 100 ps edge
proc cosim::step {name time_ns} {
    variable edge_ns
    return [format "v%s %s 0 pwl(0 0 %.4fn 0 %.4fn {vdd})" $name $name $time_ns [expr {$time_ns + $edge_ns}]]
}

# Cell states, each cell held by its low node as in bench/stim.tcl
proc cosim::initial_states {value} {
    variable row
    set lines {}
    for {set word 0} {$word < 16} {incr word} {
        set line ".ic"
        for {set bit 0} {$bit < 16} {incr bit} {
            set node [expr {($value >> $bit) & 1 ? "db" : "d"}]
            append line " v([format $row $word]xb${bit}_$node)=0"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc cosim::deck {header netlist} {
    variable root
    variable checker
    variable reset_release_ns
    variable test_start_ns
    set saved {v(clk) v(vdd) v(rst_n) v(test_en) v(we) v(se) v(match0) v(done) v(pass)
        v(fail0) v(fail1) v(fail2) v(fail3)}
    set lines [list "Bulseg one-word self-test through d_cosim" ""]
    foreach file [list $header $netlist [file join $root netlist cam_array.spice] \
            [file join $root netlist bulseg.spice] [file join $root bench cosim.spice]] {
        lappend lines ".include $file"
    }
    lappend lines "" "* clock, reset and test enable" [clock] \
        [step rst_n $reset_release_ns] [step test_en $test_start_ns] \
        "" "* cell states" [initial_states [expr {~$checker & 0xFFFF}]] \
        "" ".option klu" ".save [join $saved]" \
        [format ".tran 0.1n %.3fn" [stop_ns]] "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata cosim.dat [join $saved]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Lines of an ngspice or vvp log that void the run
proc cosim::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|warning|failed|abort|cannot|unable)\M|time reversal|in the past} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# bist_pass is 1 when DONE and PASS are both high at the end of the run, and DONE
# was low when the test started
proc cosim::verdict {wave stop_ns test_start_ns} {
    set last [lindex [dict get $wave time] end]
    if {$last < $stop_ns * 1e-9 * (1 - 1e-6)} {
        error [format "cosim: the run ends at %.3f ns, before %.3f ns" [expr {$last * 1e9}] $stop_ns]
    }
    set vdd [wave::at $wave v(vdd) $last]
    if {$vdd <= 0} {
        error "cosim: no supply in the run"
    }
    set done [level [wave::at $wave v(done) $last] $vdd]
    set pass [level [wave::at $wave v(pass) $last] $vdd]
    set early [level [wave::at $wave v(done) [expr {$test_start_ns * 1e-9}]] $vdd]
    set fail_word 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set value [level [wave::at $wave v(fail$bit) $last] $vdd]
        if {$value eq "x"} {
            set fail_word x
            break
        }
        set fail_word [expr {2 * $fail_word + $value}]
    }
    set rise [wave::cross $wave v(done) [expr {$vdd / 2}] rise [expr {$test_start_ns * 1e-9}]]
    return [dict create bist_pass [expr {$done eq "1" && $pass eq "1" && $early eq "0"}] \
        done $done pass $pass done_at_start $early fail_word $fail_word \
        done_ns [expr {$rise eq "" ? "" : $rise * 1e9}]]
}

proc cosim::run {command log {whole_macro 0}} {
    if {$whole_macro} {
        set status [catch {heavy::run $command $log} message]
    } else {
        set status [catch {exec {*}$command >& $log} message]
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$status} {
        puts stderr [join [lrange [split [string trimright $text] \n] end-39 end] \n]
        error "cosim: [lindex $command 0] failed: $message"
    }
    return $text
}

proc cosim::main {directory} {
    variable root
    variable codemodels
    variable test_start_ns
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "cosim: $name is not set or not readable"
        }
    }
    foreach file [list [file join $codemodels ivlng.so] [file join $codemodels ivlng.vpi] \
            [file join $codemodels libvvp.so] [file join $root rtl bist.sv] \
            [file join $root tb cosim_top.sv]] {
        if {![file readable $file]} {
            error "cosim: no $file"
        }
    }
    foreach tool {iverilog ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "cosim: $tool is not installed"
        }
    }

    # logic, under the name that bench/cosim.spice loads
    set text [run [list iverilog -g2012 -s cosim_top -o [file join $directory cosim_top.vvp] \
        [file join $root tb cosim_top.sv] [file join $root rtl bist.sv]] \
        [file join $directory iverilog.log]]
    if {[string trim $text] ne ""} {
        puts stderr $text
    }

    # co-simulation
    set deck [file join $directory cosim.spice]
    set fh [open $deck w]
    puts -nonewline $fh [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    close $fh
    set here [pwd]
    cd $directory
    set status [catch {run [list ngspice -b $deck] ngspice.log 1} text]
    cd $here
    if {$status} {
        error $text
    }
    set found [problems $text]
    if {[llength $found] > 0} {
        puts stderr [join [lrange $found 0 19] \n]
        error "cosim: ngspice or vvp reported [llength $found] problem lines"
    }

    set result [verdict [wave::load [file join $directory cosim.dat]] [stop_ns] $test_start_ns]
    dict with result {
        if {$done_ns eq ""} {
            puts "cosim: DONE never rose"
        } else {
            puts [format "cosim: DONE rose at %.2f ns" $done_ns]
        }
        puts "cosim: at the end DONE $done, PASS $pass, FAIL_WORD $fail_word, DONE at the start $done_at_start"
    }
    puts "bist_pass = [dict get $result bist_pass]"
}

if {[post::invoked [info script]]} {
    post::run cosim cosim::main
}
