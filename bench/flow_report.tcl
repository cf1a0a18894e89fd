# Worst slacks and route violations from one run of the OpenROAD flow scripts

package require json

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Corner and slack of each path in one report_checks section (delay max for setup,
# min for hold), in report order
proc flow_report::path_slacks {text delay} {
    set paths {}
    set inside 0
    set found 0
    set corner ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp "^\\S+ report_checks -path_delay $delay\$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^=+$} $line]} {
            break
        }
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            continue
        }
        if {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} $line -> slack]} {
                error "unparsed slack line '$line'"
            }
            if {$corner eq ""} {
                error "slack $slack before any corner in the $delay section"
            }
            lappend paths [list $corner $slack]
            set corner ""
        }
    }
    if {!$found} {
        error "no report_checks -path_delay $delay section"
    }
    if {![llength $paths]} {
        error "no path in the report_checks -path_delay $delay section"
    }
    return $paths
}

# The path of least slack, as {corner slack}
proc flow_report::worst {paths} {
    set worst [lindex $paths 0]
    foreach path $paths {
        if {[lindex $path 1] < [lindex $worst 1]} {
            set worst $path
        }
    }
    return $worst
}

proc flow_report::metric {path key} {
    set metrics [json::json2dict [flow_report::read_text $path]]
    if {![dict exists $metrics $key]} {
        error "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$key in $path is not a number: $value"
    }
    return $value
}

# Setup and hold slack over every corner from the finish metrics, checked against the
# worst paths of the finish report, which gives their corners. The report rounds to
# 10 ps, so they must agree within 6 ps.
proc flow_report::figures {finish_report finish_metrics route_metrics} {
    set text [flow_report::read_text $finish_report]
    set figures {}
    foreach {name delay key} {
        setup max finish__timing__setup__ws
        hold  min finish__timing__hold__ws
    } {
        lassign [flow_report::worst [flow_report::path_slacks $text $delay]] corner reported
        set slack [flow_report::metric $finish_metrics $key]
        if {abs($slack - $reported) > 0.006} {
            error "$name slack $slack in $finish_metrics but $reported in $finish_report"
        }
        dict set figures ${name}_slack_ns $slack
        dict set figures ${name}_corner $corner
    }

    set violations [flow_report::metric $route_metrics detailedroute__route__drc_errors]
    if {![string is entier -strict $violations] || $violations < 0} {
        error "route violation count $violations in $route_metrics"
    }
    dict set figures route_violations $violations
    return $figures
}
