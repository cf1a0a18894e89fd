# Flow report figures of the self-test controller on made-up report excerpts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench flow_report.tcl]

namespace eval bist_flow_test {
    variable cases [file join $::root tests cases]
    variable work [file join $::root build tests bist_flow]
    file mkdir $work

    variable report [file join $cases bist_flow_finish.rpt]
    variable metrics [file join $cases bist_flow_report.json]
    variable route [file join $cases bist_flow_route.json]

    # A copy of a case file with some text replaced
    proc variant {source name changes} {
        variable work
        set text [string map $changes [flow_report::read_text $source]]
        set path [file join $work $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }
}

namespace eval bist_flow_test {
    test known_answer {worst slacks with their corners and the final route count} -body {
        flow_report::figures $report $metrics $route
    } -result {setup_slack_ns -0.1234 setup_corner slow hold_slack_ns 0.0791 hold_corner fast route_violations 3}

    test setup_paths {the max section alone, not the register-to-register one after it} -body {
        flow_report::path_slacks [flow_report::read_text $report] max
    } -result {{fast 0.41} {slow -0.12}}

    test hold_paths {the min section} -body {
        flow_report::path_slacks [flow_report::read_text $report] min
    } -result {{slow 0.31} {fast 0.08}}

    test worst_second {the worst path after a better one} -body {
        flow_report::worst {{fast 0.41} {slow -0.12}}
    } -result {slow -0.12}

    test worst_first {the worst path before a better one} -body {
        flow_report::worst {{slow -0.12} {fast 0.41}}
    } -result {slow -0.12}

    test corners_swapped {the worst paths first and at the other corners} -body {
        set swapped [variant $report swapped.rpt {
            "0.41   slack (MET)" "-0.12   slack (VIOLATED)"
            "-0.12   slack (VIOLATED)" "0.41   slack (MET)"
            "0.31   slack (MET)" "0.08   slack (MET)"
            "0.08   slack (MET)" "0.31   slack (MET)"
        }]
        set figures [flow_report::figures $swapped $metrics $route]
        list [dict get $figures setup_corner] [dict get $figures hold_corner]
    } -result {fast slow}

    test no_setup_section {a report without the max section fails} -body {
        set cut [variant $report no_max.rpt {"report_checks -path_delay max\n" "report_checks\n"}]
        flow_report::figures $cut $metrics $route
    } -returnCodes error -result {no report_checks -path_delay max section}

    test garbled_slack {an unreadable slack fails} -body {
        set garbled [variant $report garbled.rpt {"0.08   slack" "0.O8   slack"}]
        flow_report::figures $garbled $metrics $route
    } -returnCodes error -match glob -result {unparsed slack line*}

    test no_corner {a path without its corner fails} -body {
        set bare [variant $report bare.rpt {"Corner: fast\n" ""}]
        flow_report::figures $bare $metrics $route
    } -returnCodes error -match glob -result {slack * before any corner*}

    test sign_mismatch {metrics and report must agree in sign} -body {
        set flipped [variant $metrics flipped.json {"-0.1234" "0.1234"}]
        flow_report::figures $report $flipped $route
    } -returnCodes error -match glob -result {setup slack 0.1234 in * but -0.12 in *}

    test doubled {metrics and report must agree in size} -body {
        set doubled [variant $metrics doubled.json {"0.0791" "0.1582"}]
        flow_report::figures $report $doubled $route
    } -returnCodes error -match glob -result {hold slack 0.1582 in *}

    test missing_metric {a metrics file without the hold slack fails} -body {
        set short [variant $metrics short.json {"\t\"finish__timing__hold__ws\": 0.0791,\n" ""}]
        flow_report::figures $report $short $route
    } -returnCodes error -match glob -result {no finish__timing__hold__ws in *}

    test garbled_metric {a metric that is not a number fails} -body {
        set text [variant $route text.json {"\"detailedroute__route__drc_errors\": 3" "\"detailedroute__route__drc_errors\": \"x3\""}]
        flow_report::figures $report $metrics $text
    } -returnCodes error -match glob -result {detailedroute__route__drc_errors in * is not a number: x3}

    test fractional_count {a route count that is not a whole number fails} -body {
        set odd [variant $route odd.json {"\"detailedroute__route__drc_errors\": 3" "\"detailedroute__route__drc_errors\": 2.5"}]
        flow_report::figures $report $metrics $odd
    } -returnCodes error -match glob -result {route violation count 2.5 in *}

    test missing_file {a run without its finish report fails} -body {
        flow_report::figures [file join $work none.rpt] $metrics $route
    } -returnCodes error -match glob -result {missing report *none.rpt}
}

cleanupTests
