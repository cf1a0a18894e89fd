# Self-test controller through the OpenROAD flow scripts on sky130hd: tclsh flow/bist_flow.tcl [RUN_FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench flow_report.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc run_flow {root arguments} {
    set folder [env_or SIGNOFF_DIR [lindex $arguments 0]]
    if {$folder eq "" || [llength $arguments] > 1} {
        error "usage: tclsh flow/bist_flow.tcl RUN_FOLDER, or set SIGNOFF_DIR"
    }
    file mkdir $folder
    set folder [file normalize $folder]

    set flow_home [env_or FLOW_HOME /opt/orfs/flow]
    set ::env(PDK_ROOT) [env_or PDK_ROOT /opt/pdk]

    # make would take an earlier run's steps as done
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }

    set log [file join $folder flow.log]
    set start [clock seconds]
    if {[catch {
        exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$folder FLOW_HOME=$flow_home NUM_CORES=4 finish >& $log
    } message]} {
        error "flow failed, see $log\n$message"
    }
    puts "flow: [expr {[clock seconds] - $start}] s, log in $log"

    set base [file join sky130hd bist base]
    set figures [flow_report::figures \
        [file join $folder reports $base 6_finish.rpt] \
        [file join $folder logs $base 6_report.json] \
        [file join $folder logs $base 5_2_route.json]]

    puts "worst setup path at [dict get $figures setup_corner], worst hold path at [dict get $figures hold_corner]"
    puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
    puts "route_violations = [dict get $figures route_violations]"
}

if {[catch {run_flow $root $argv} message]} {
    puts stderr $message
    exit 1
}
