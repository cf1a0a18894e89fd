# Entry shared by the bench post-processors that signoff runs after each deck

namespace eval post {}

# True when tclsh was started on this script rather than sourcing it
proc post::invoked {script} {
    return [expr {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize $script]}]
}

# Calls main with the run folder and the given arguments; a missing run folder or
# any error exits non-zero, so that signoff never reads a figure from a broken run
proc post::run {bench main args} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$bench: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {$main $::env(SIGNOFF_DIR) {*}$args} message]} {
        puts stderr $message
        exit 1
    }
}

# The sequence file a post-processor was given, or its own when it was given none
proc post::sequence_argument {script arguments default} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh $script ?sequence?"
        exit 2
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    return $default
}

proc post::print {figures names} {
    foreach name $names {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}
