# A bench deck too large for signoff to start on every core at once, run at the
# corner signoff gives through the start gate of the whole-macro runs, then its
# post-processor: tclsh bench/heavy_deck.tcl DECK POST...
#
# The ternary macro holds about 5.8 GB once its devices are expanded, so five corners
# and the power run started together would need about 35 GB. Each run here waits for
# 12 GB free and keeps the start gate until it has grown to nearly its full size, so
# at most two run at once and the other six cores keep room for hazard runs of about
# 1.3 GB. At 7 GB three ran at once, the hazard runs that signoff started beside them
# took the rest, and the kernel stopped one of the three.

set here [file dirname [file normalize [info script]]]
source [file join $here lib heavy.tcl]
source [file join $here lib post.tcl]

namespace eval heavy_deck {
    variable free_kb 12000000
    variable grown_kb 5000000

    # A run may wait behind two others of about 12 minutes each, so it polls for up
    # to 40 minutes rather than the gate's 10
    variable polls 4800
}

# The deck's body after its title line, under the corner's header and the cells, with
# every .include made absolute from the deck's own folder
proc heavy_deck::Deck {deck header netlist} {
    if {![file readable $deck]} {
        error "heavy_deck: no deck $deck"
    }
    set fh [open $deck r]
    set lines [split [read $fh] \n]
    close $fh
    set folder [file dirname [file normalize $deck]]
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $folder $path]]"
        }
        append text $line\n
    }
    return $text
}

proc heavy_deck::main {directory deck args} {
    variable free_kb
    variable grown_kb
    variable polls
    if {[llength $args] == 0} {
        error "usage: tclsh bench/heavy_deck.tcl DECK POST..."
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "heavy_deck: $name is not set"
        }
    }
    set run [file join $directory run.sp]
    set fh [open $run w]
    puts -nonewline $fh [Deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    close $fh

    set heavy::free_kb $free_kb
    set heavy::grown_kb $grown_kb
    set heavy::polls $polls
    heavy::spice heavy_deck $directory [file tail $run] run.log

    # the post-processor reads the run folder as it would under signoff
    set ::env(SIGNOFF_DIR) $directory
    puts [exec {*}$args 2>@1]
}

if {[post::invoked [info script]]} {
    post::run heavy_deck heavy_deck::main {*}$argv
}
