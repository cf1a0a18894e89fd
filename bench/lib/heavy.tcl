# Whole-macro ngspice runs started by our own command benches, one start at a time
# and only while memory lasts

# Each such run holds 3.4 to 5.8 GB once its devices are expanded, and signoff runs
# as many benches as there are cores, so on a 24 GB machine eight of them at once
# were stopped by the kernel. A run here waits until enough memory is free and then
# starts under a lock, which it keeps until its own memory has grown, so that the
# next start sees what this one takes.
#
# A waiting run does not hold the lock. It leaves a claim in the queue folder, and
# the largest waiting run starts first, the one that has waited longest among equals,
# while the smaller ones wait behind it, so that the ternary whole-macro runs are not
# kept waiting by the ternary write runs. A run polls for up to two hours.
#
# The decks of heavy_deck.tcl and the model bench's whole-macro deck take four threads
# for their device evaluation (threads_line), so that the runs that hold the most memory
# end soonest; the co-simulation keeps one. Every run started here has its waiting
# threads asleep rather than spinning. The threads give the same waveforms as one.
namespace eval heavy {
    variable lock [file join /tmp bulseg-heavy-start.lock]
    variable queue [file join /tmp bulseg-heavy-queue]
    variable free_kb 7500000
    variable grown_kb 2500000
    variable polls 14400
    variable poll_ms 500
    variable threads 4
}

# The line that a whole-macro deck's .control block needs before its run
proc heavy::threads_line {} {
    variable threads
    return "set num_threads=$threads"
}

proc heavy::Meminfo {field} {
    set fh [open /proc/meminfo r]
    set text [read $fh]
    close $fh
    if {![regexp -line "^${field}:\\s+(\\d+) kB" $text -> value]} {
        error "heavy: no $field in /proc/meminfo"
    }
    return $value
}

# Resident memory of a process in kB, or -1 once it has gone
proc heavy::Resident {process} {
    if {[catch {open /proc/$process/status r} fh]} {
        return -1
    }
    set text [read $fh]
    close $fh
    if {![regexp -line {^VmRSS:\s+(\d+) kB} $text -> value]} {
        return -1
    }
    return $value
}

# One try at the lock, which holds its owner's process id, so a lock left by a
# stopped run is taken over
proc heavy::Take {} {
    variable lock
    if {![catch {open $lock {WRONLY CREAT EXCL}} fh]} {
        puts $fh [pid]
        close $fh
        return 1
    }
    if {![catch {open $lock r} fh]} {
        set owner [string trim [read $fh]]
        close $fh
        if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
            file delete $lock
        }
    }
    return 0
}

proc heavy::Release {} {
    variable lock
    if {![catch {open $lock r} fh]} {
        set owner [string trim [read $fh]]
        close $fh
        if {$owner eq [pid]} {
            file delete $lock
        }
    }
}

# Claims of the other waiting runs as {since free_kb pid}; a claim whose process has
# gone is removed
proc heavy::Others {} {
    variable queue
    set claims {}
    foreach path [glob -nocomplain -directory $queue *] {
        set owner [file tail $path]
        if {$owner eq [pid]} {
            continue
        }
        if {![string is integer -strict $owner] || ![file exists /proc/$owner]} {
            file delete $path
            continue
        }
        if {[catch {open $path r} fh]} {
            continue
        }
        set fields [string trim [read $fh]]
        close $fh
        if {[llength $fields] == 2 && [string is wide -strict [lindex $fields 0]]
                && [string is wide -strict [lindex $fields 1]]} {
            lappend claims [list {*}$fields $owner]
        }
    }
    return $claims
}

# Whether this run, waiting since since and wanting free_kb, starts now: enough is
# free, and no other waiting run wants more, or as much and has waited longer
proc heavy::Turn {since free_kb available} {
    if {$available < $free_kb} {
        return 0
    }
    foreach claim [Others] {
        lassign $claim other_since other_kb
        if {$other_kb > $free_kb || ($other_kb == $free_kb && $other_since < $since)} {
            return 0
        }
    }
    return 1
}

# Runs a command with its output in log; a non-zero exit is an error
proc heavy::run {command log} {
    variable queue
    variable free_kb
    variable grown_kb
    variable polls
    variable poll_ms
    file mkdir $queue
    set claim [file join $queue [pid]]
    set since [clock milliseconds]
    set fh [open $claim w]
    puts $fh "$since $free_kb"
    close $fh
    set started 0
    set locked 0
    try {
        for {set poll 0} {$poll < $polls} {incr poll} {
            if {[Take]} {
                set locked 1
                if {[Turn $since $free_kb [Meminfo MemAvailable]]} {
                    file delete $claim
                    set channel [open |[list env OMP_WAIT_POLICY=PASSIVE {*}$command >& $log] w]
                    set started 1
                    break
                }
                Release
                set locked 0
            }
            after $poll_ms
        }
        if {!$started} {
            error "heavy: no turn with $free_kb kB free after $polls polls"
        }
        set process [lindex [pid $channel] 0]
        for {set poll 0} {$poll < $polls} {incr poll} {
            set resident [Resident $process]
            if {$resident < 0 || $resident >= $grown_kb} {
                break
            }
            after $poll_ms
        }
    } finally {
        file delete $claim
        if {$locked} {
            Release
        }
    }
    if {[catch {close $channel} message]} {
        error "heavy: [lindex $command 0] failed: $message"
    }
}

# Runs ngspice on a deck in its own folder, through the start gate when whole_macro
# is set, with its output in log. A run that did not start, a non-zero exit and an
# Error line in the log are all errors, named by who asked.
proc heavy::spice {who directory deck log {whole_macro 1}} {
    set here [pwd]
    cd $directory
    if {$whole_macro} {
        set status [catch {run [list ngspice -b $deck] $log} message]
    } else {
        set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    }
    cd $here
    if {$status && ![file exists [file join $directory $log]]} {
        error "$who: $deck did not start: $message"
    }
    set fh [open [file join $directory $log] r]
    set text [read $fh]
    close $fh
    if {$status || [regexp -line {^(Error|ERROR)[: ].*$} $text line]} {
        error "$who: ngspice failed on $deck: [expr {[info exists line] ? $line : $message}]"
    }
}

package provide heavy 1.0
