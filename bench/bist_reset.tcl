# Reset test of the self-test controller: tclsh bench/bist_reset.tcl [RUN_FOLDER]

source [file join [file dirname [file normalize [info script]]] bist.tcl]

proc bist::reset_main {arguments} {
    set folder [bist::run_folder $arguments "tclsh bench/bist_reset.tcl RUN_FOLDER"]
    set output [bist::simulate $folder bist_reset {tb/bist_reset_tb.sv rtl/bist.sv}]
    set figure [bist::figure $output unknown_outputs]

    foreach line [split $output \n] {
        if {[string match "unknown *" $line] || [string match "checks: *" $line]} {
            puts $line
        }
    }
    puts $figure
}

if {[catch {bist::reset_main $argv} message]} {
    puts stderr $message
    exit 1
}
