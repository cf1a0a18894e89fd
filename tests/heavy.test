# Start gate of the whole-macro runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib heavy.tcl]
source [file join $root tests lib traces.tcl]

set cases [file join $root build tests heavy]
file mkdir $cases
set heavy::lock [file join $cases start.lock]
set heavy::queue [file join $cases queue]
set heavy::free_kb 1
set heavy::grown_kb 1
set heavy::polls 20
set heavy::poll_ms 10

set script [file join $cases echo.tcl]
set fh [open $script w]
puts $fh {puts "ran [lindex $argv 0]"; exit [lindex $argv 1]}
close $fh

test heavy-1 {a run writes its log and frees the lock} -body {
    set log [file join $cases ok.log]
    heavy::run [list tclsh $script first 0] $log
    list [string trim [read_text $log]] [file exists $heavy::lock]
} -result {{ran first} 0}

test heavy-2 {a failing run is an error, and the lock is freed} -body {
    set code [catch {heavy::run [list tclsh $script second 3] [file join $cases fail.log]} message]
    list $code [string match "heavy: tclsh failed*" $message] [file exists $heavy::lock]
} -result {1 1 0}

test heavy-3 {a lock left by a process that has gone is taken over} -body {
    set fh [open $heavy::lock w]
    puts $fh 999999999
    close $fh
    heavy::run [list tclsh $script third 0] [file join $cases stale.log]
    string trim [read_text [file join $cases stale.log]]
} -result {ran third}

test heavy-4 {a lock held by a live process is waited for, then given up} -body {
    set fh [open $heavy::lock w]
    puts $fh 1
    close $fh
    set code [catch {heavy::run [list tclsh $script fourth 0] [file join $cases held.log]} message]
    file delete $heavy::lock
    list $code $message [glob -nocomplain -directory $heavy::queue *]
} -result {1 {heavy: no turn with 1 kB free after 20 polls} {}}

test heavy-5 {no run starts while memory is short} -body {
    set heavy::free_kb 1000000000000
    set code [catch {heavy::run [list tclsh $script fifth 0] [file join $cases short.log]} message]
    set heavy::free_kb 1
    list $code [string match "*free after 20 polls" $message] [file exists [file join $cases short.log]] [file exists $heavy::lock]
} -result {1 1 0 0}

# Claims of waiting runs; process 1 stands for a live run that waits
proc claim {owner since kb} {
    file mkdir $heavy::queue
    set fh [open [file join $heavy::queue $owner] w]
    puts $fh "$since $kb"
    close $fh
}

test heavy-17 {an older waiting run that fits goes first} -body {
    claim 1 0 1
    set code [catch {heavy::run [list tclsh $script later 0] [file join $cases later.log]} message]
    list $code $message [file exists [file join $cases later.log]]
} -cleanup {
    file delete [file join $heavy::queue 1]
} -result {1 {heavy: no turn with 1 kB free after 20 polls} 0}

test heavy-18 {a larger waiting run holds back a smaller one, even while it cannot fit} -body {
    claim 1 [expr {[clock milliseconds] + 60000}] 1000000000000
    file delete [file join $cases held_back.log]
    set code [catch {heavy::run [list tclsh $script smaller 0] [file join $cases held_back.log]} message]
    list $code $message [file exists [file join $cases held_back.log]] [file exists [file join $heavy::queue [pid]]]
} -cleanup {
    file delete [file join $heavy::queue 1]
} -result {1 {heavy: no turn with 1 kB free after 20 polls} 0 0}

test heavy-19 {a claim left by a process that has gone is removed} -body {
    claim 999999999 0 1
    heavy::run [list tclsh $script orphan 0] [file join $cases orphan.log]
    list [string trim [read_text [file join $cases orphan.log]]] [file exists [file join $heavy::queue 999999999]]
} -result {{ran orphan} 0}

test heavy-20 {a younger waiting run does not hold back an older one} -body {
    claim 1 [expr {[clock milliseconds] + 60000}] 1
    heavy::run [list tclsh $script older 0] [file join $cases older.log]
    string trim [read_text [file join $cases older.log]]
} -cleanup {
    file delete [file join $heavy::queue 1]
} -result {ran older}

test heavy-21 {a larger waiting run goes first, however long it has waited} -body {
    claim 1 [expr {[clock milliseconds] + 60000}] 2
    set code [catch {heavy::run [list tclsh $script smallest 0] [file join $cases smallest.log]} message]
    list $code $message
} -cleanup {
    file delete [file join $heavy::queue 1]
} -result {1 {heavy: no turn with 1 kB free after 20 polls}}

# ngspice runs and their logs
set good [file join $cases good.sp]
set fh [open $good w]
puts $fh "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end"
close $fh
set bad [file join $cases bad.sp]
set fh [open $bad w]
puts $fh "no such cell\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end"
close $fh

test heavy-9 {a deck runs in its folder with its log there, beside the gate and through it} -body {
    file delete [file join $cases good.log] [file join $cases gated.log]
    heavy::spice tester $cases good.sp good.log 0
    heavy::spice tester $cases good.sp gated.log 1
    list [file exists [file join $cases good.log]] [file exists [file join $cases gated.log]] [file exists $heavy::lock]
} -result {1 1 0}

test heavy-10 {a deck ngspice cannot run is an error named by who asked} -body {
    set code [catch {heavy::spice tester $cases bad.sp bad.log 0} message]
    list $code [string match "tester: ngspice failed on bad.sp*" $message]
} -result {1 1}

test heavy-11 {a run that never starts says so} -body {
    set heavy::free_kb 1000000000000
    set code [catch {heavy::spice tester $cases good.sp never.log 1} message]
    set heavy::free_kb 1
    list $code [string match "tester: good.sp did not start: *free after 20 polls" $message]
} -result {1 1}

# Deck assembly of bench/heavy_deck.tcl
source [file join $root bench heavy_deck.tcl]

proc spit {path text} {
    file mkdir [file dirname $path]
    write_text $path $text
}

# A deck whose device under test includes one file of cells that the netlist gives and
# one that it does not, and a stimulus from another folder
spit [file join $cases bench deck.spice] "Title line\n.include dut.spice\n.include ../build/stim/x.spice\nr1 a 0 1k\n.control\nrun\n.endc\n.end\n"
spit [file join $cases bench dut.spice] "* dut\n.include ../netlist/row.spice\n.include ../netlist/core.spice\nxdut a b core\n"
spit [file join $cases netlist row.spice] ".subckt row A B\nr1 A B 1k\n.ends row\n.SUBCKT Ctrl A\nr1 A 0 1k\n.ends\n"
spit [file join $cases netlist core.spice] ".subckt core A B\nxr A B row\n.ends core\n"
spit [file join $cases build stim x.spice] "vclk clk 0 1\n"
spit [file join $cases cells.spice] "* extracted\n.subckt row A B\nr1 A B 2k\n.ends\n.subckt ctrl A\nr1 A 0 2k\n.ends\n"

test heavy-6 {a heavy deck keeps its title, takes the header and cells, and inlines its includes} -body {
    set netlist [file join $cases cells.spice]
    set lines [split [heavy_deck::Deck [file join $cases bench deck.spice] /h/header.spice $netlist] \n]
    list [lrange $lines 0 3] [string match "* *row.spice: given by the netlist (row, ctrl)" [lindex $lines 4]] \
        [lrange $lines 5 end]
} -result [list [list {Title line} {.include /h/header.spice} ".include [file join $cases cells.spice]" {* dut}] 1 \
    [list {.subckt core A B} {xr A B row} {.ends core} {} {xdut a b core} {} {vclk clk 0 1} {} {r1 a 0 1k} \
        .control {set num_threads=4} run .endc .end {} {}]]

test heavy-22 {a heavy deck without a .control block fails} -body {
    spit [file join $cases bench bare.spice] "Title\nr1 a 0 1k\n.end\n"
    heavy_deck::Deck [file join $cases bench bare.spice] h [file join $cases cells.spice]
} -returnCodes error -match glob -result {heavy_deck: *bare.spice has no .control block}

test heavy-12 {a file with a subcircuit that the netlist lacks is inlined, not dropped} -body {
    spit [file join $cases other.spice] "* cells\n.subckt row A B\nr1 A B 2k\n.ends\n"
    set text [heavy_deck::Deck [file join $cases bench deck.spice] /h/header.spice [file join $cases other.spice]]
    list [regexp {\.SUBCKT Ctrl A} $text] [regexp {given by the netlist} $text]
} -result {1 0}

test heavy-7 {a missing deck fails} -body {
    heavy_deck::Deck [file join $cases bench none.spice] h n
} -returnCodes error -match glob -result {heavy_deck: no deck *none.spice}

test heavy-13 {a missing included file fails} -body {
    spit [file join $cases bench broken.spice] "Title\n.include gone.spice\n"
    heavy_deck::Deck [file join $cases bench broken.spice] h [file join $cases cells.spice]
} -returnCodes error -match glob -result {heavy_deck: *broken.spice includes gone.spice, which is not there}

test heavy-14 {a missing netlist fails} -body {
    heavy_deck::Deck [file join $cases bench deck.spice] h [file join $cases none.spice]
} -returnCodes error -match glob -result {heavy_deck: no netlist *none.spice}

test heavy-8 {a heavy deck needs a post-processor} -body {
    heavy_deck::main $cases [file join $cases bench deck.spice]
} -returnCodes error -result {usage: tclsh bench/heavy_deck.tcl ?-free_gb N? ?-grown_gb N? DECK POST...}

test heavy-15 {the gate's sizes are given in GB and must be sizes} -body {
    list [catch {heavy_deck::main $cases -free_gb x [file join $cases bench deck.spice] tclsh post.tcl} a] $a \
        [catch {heavy_deck::main $cases -spare_gb 2 [file join $cases bench deck.spice] tclsh post.tcl} b] $b \
        [catch {heavy_deck::main $cases -free_gb 0 [file join $cases bench deck.spice] tclsh post.tcl} c] $c
} -result {1 {heavy_deck: -free_gb x is not -free_gb or -grown_gb with a size in GB} 1 {heavy_deck: -spare_gb 2 is not -free_gb or -grown_gb with a size in GB} 1 {heavy_deck: -free_gb 0 is not -free_gb or -grown_gb with a size in GB}}

test heavy-16 {the gate's sizes reach the start gate} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    catch {heavy_deck::main $cases -free_gb 7.5 -grown_gb 2.5 [file join $cases bench deck.spice] tclsh post.tcl} message
    list $heavy_deck::free_kb $heavy_deck::grown_kb $message
} -cleanup {
    array set ::env $saved
    set heavy_deck::free_kb 10000000
    set heavy_deck::grown_kb 5000000
} -result {7500000 2500000 {heavy_deck: SIGNOFF_HEADER is not set}}

cleanupTests
