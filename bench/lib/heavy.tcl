# Whole-macro ngspice runs started by our own command benches, one start at a time
# and only while memory lasts

# Each such run holds about 3.4 GB once its devices are expanded, and signoff runs
# as many benches as there are cores, so on a 24 GB machine eight of them at once
# were stopped by the kernel. A run here waits for a start lock and for enough free
# memory, and keeps the lock until its own memory has grown, so that the next
# start sees what this one takes.
namespace eval heavy {
    variable lock [file join /tmp bulseg-heavy-start.lock]
    variable free_kb 7500000
    variable grown_kb 2500000
    variable polls 1200
    variable poll_ms 500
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

# The lock file holds its owner's process id, so a lock left by a stopped run is
# taken over
proc heavy::Acquire {} {
    variable lock
    variable polls
    variable poll_ms
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} fh]} {
            puts $fh [pid]
            close $fh
            return
        }
        if {![catch {open $lock r} fh]} {
            set owner [string trim [read $fh]]
            close $fh
            if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
                file delete $lock
                continue
            }
        }
        after $poll_ms
    }
    error "heavy: the start lock $lock was not free after $polls polls"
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

# Runs a command with its output in log; a non-zero exit is an error
proc heavy::run {command log} {
    variable free_kb
    variable grown_kb
    variable polls
    variable poll_ms
    Acquire
    try {
        set poll 0
        while {[Meminfo MemAvailable] < $free_kb} {
            if {[incr poll] >= $polls} {
                error "heavy: less than $free_kb kB free after $polls polls"
            }
            after $poll_ms
        }
        set channel [open |[list {*}$command >& $log] w]
        set process [lindex [pid $channel] 0]
        for {set poll 0} {$poll < $polls} {incr poll} {
            set resident [Resident $process]
            if {$resident < 0 || $resident >= $grown_kb} {
                break
            }
            after $poll_ms
        }
    } finally {
        Release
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
