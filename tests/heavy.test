# Start gate of the whole-macro runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib heavy.tcl]

set cases [file join $root build tests heavy]
file mkdir $cases
set heavy::lock [file join $cases start.lock]
set heavy::free_kb 1
set heavy::grown_kb 1
set heavy::polls 20
set heavy::poll_ms 10

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

set script [file join $cases echo.tcl]
set fh [open $script w]
puts $fh {puts "ran [lindex $argv 0]"; exit [lindex $argv 1]}
close $fh

test heavy-1 {a run writes its log and frees the lock} -body {
    set log [file join $cases ok.log]
    heavy::run [list tclsh $script first 0] $log
    list [string trim [slurp $log]] [file exists $heavy::lock]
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
    string trim [slurp [file join $cases stale.log]]
} -result {ran third}

test heavy-4 {a lock held by a live process is waited for, then given up} -body {
    set fh [open $heavy::lock w]
    puts $fh 1
    close $fh
    set code [catch {heavy::run [list tclsh $script fourth 0] [file join $cases held.log]} message]
    file delete $heavy::lock
    list $code [string match "*was not free after 20 polls" $message]
} -result {1 1}

test heavy-5 {no run starts while memory is short} -body {
    set heavy::free_kb 1000000000000
    set code [catch {heavy::run [list tclsh $script fifth 0] [file join $cases short.log]} message]
    set heavy::free_kb 1
    list $code [string match "*free after 20 polls" $message] [file exists [file join $cases short.log]] [file exists $heavy::lock]
} -result {1 1 0 0}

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

test heavy-6 {a heavy deck keeps its title, takes the header and cells, and includes by absolute path} -body {
    file mkdir [file join $cases bench]
    set deck [file join $cases bench deck.spice]
    set fh [open $deck w]
    puts $fh "Title line\n.include dut.spice\n.include ../build/stim/x.spice\nr1 a 0 1k\n.end"
    close $fh
    set lines [split [heavy_deck::Deck $deck /h/header.spice /n/cells.spice] \n]
    list [lrange $lines 0 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result [list {{Title line} {.include /h/header.spice} {.include /n/cells.spice}} \
    ".include [file normalize [file join $cases bench dut.spice]]" \
    ".include [file normalize [file join $cases build stim x.spice]]" {r1 a 0 1k}]

test heavy-7 {a missing deck fails} -body {
    heavy_deck::Deck [file join $cases bench none.spice] h n
} -returnCodes error -match glob -result {heavy_deck: no deck *none.spice}

test heavy-8 {a heavy deck needs a post-processor} -body {
    heavy_deck::main $cases [file join $cases bench deck.spice]
} -returnCodes error -result {usage: tclsh bench/heavy_deck.tcl DECK POST...}

cleanupTests
