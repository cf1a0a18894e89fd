# A bench deck too large for signoff to start on every core at once, run at the
# corner signoff gives through the start gate of the whole-macro runs, then its
# post-processor: tclsh bench/heavy_deck.tcl ?-free_gb N? ?-grown_gb N? DECK POST...
#
# The ternary macro holds about 5.8 GB once its devices are expanded, so five corners
# and the power run started together would need about 35 GB. Each run here waits for
# 10 GB free and keeps the start gate until it has grown to nearly its full size, so
# two run at once beside the ternary mismatch runs. At 7 GB three ran at once, the
# hazard runs that signoff started beside them took the rest, and the kernel stopped
# one of the three. At 12 GB, with the binary configuration beside, they went one at
# a time for 20 minutes, because each finished run's job slot went to a mismatch run
# and the free memory did not reach 12 GB again. The binary macro's decks hold about
# 3.7 GB and wait for 7.5 GB free.
#
# The deck is written out whole, every .include inlined from its own folder, except a
# file whose subcircuits are all in the netlist that signoff gives (the drawn rows,
# extracted, and the schematic cells): that netlist stands in for it, as it does in
# signoff's own deck runs.

set here [file dirname [file normalize [info script]]]
source [file join $here lib heavy.tcl]
source [file join $here lib post.tcl]

namespace eval heavy_deck {
    variable free_kb 10000000
    variable grown_kb 5000000
    variable polls 14400
}

# Subcircuits that a SPICE file defines, in lower case
proc heavy_deck::Subckts {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# The lines of a file with each .include inlined, or dropped where the given netlist
# defines every subcircuit that the included file does
proc heavy_deck::Inline {path given depth} {
    if {$depth > 8} {
        error "heavy_deck: includes nested deeper than 8 at $path"
    }
    if {![file readable $path]} {
        error "heavy_deck: no file $path"
    }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set folder [file dirname [file normalize $path]]
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            set included [file normalize [file join $folder [string trim $name {"'}]]]
            if {![file readable $included]} {
                error "heavy_deck: $path includes $name, which is not there"
            }
            set defined [Subckts $included]
            set left 0
            foreach subckt $defined {
                if {$subckt ni $given} {
                    incr left
                }
            }
            if {[llength $defined] > 0 && $left == 0} {
                append text "* $included: given by the netlist ([join $defined {, }])\n"
            } else {
                append text [Inline $included $given [expr {$depth + 1}]]
            }
            continue
        }
        append text $line\n
    }
    return $text
}

# The deck's body after its title line, under the corner's header and the cells, with
# every .include inlined or given by the netlist
proc heavy_deck::Deck {deck header netlist} {
    if {![file readable $deck]} {
        error "heavy_deck: no deck $deck"
    }
    if {![file readable $netlist]} {
        error "heavy_deck: no netlist $netlist"
    }
    set given [Subckts $netlist]
    set body [split [Inline $deck $given 0] \n]
    set control [lsearch -regexp $body {^\.control\s*$}]
    if {$control < 0} {
        error "heavy_deck: $deck has no .control block"
    }
    set body [linsert $body [expr {$control + 1}] [heavy::threads_line]]
    return "[lindex $body 0]\n.include $header\n.include $netlist\n[join [lrange $body 1 end] \n]"
}

proc heavy_deck::main {directory args} {
    variable free_kb
    variable grown_kb
    variable polls
    while {[string match -* [lindex $args 0]]} {
        set option [lindex $args 0]
        set value [lindex $args 1]
        if {$option ni {-free_gb -grown_gb} || ![string is double -strict $value] || $value <= 0} {
            error "heavy_deck: $option [list $value] is not -free_gb or -grown_gb with a size in GB"
        }
        set [string range $option 1 end-3]_kb [expr {int($value * 1000000)}]
        set args [lrange $args 2 end]
    }
    if {[llength $args] < 2} {
        error "usage: tclsh bench/heavy_deck.tcl ?-free_gb N? ?-grown_gb N? DECK POST..."
    }
    set args [lassign $args deck]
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
