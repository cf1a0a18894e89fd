# Data for the datasheet's bar plots from a sign-off run:
# tclsh doc/plots/figures.tcl VALUES_CSV POWER_TT_LOG OUTPUT_FOLDER

package require csv

lassign $argv values_csv power_log output
if {$output eq ""} {
    puts stderr "usage: tclsh doc/plots/figures.tcl VALUES_CSV POWER_TT_LOG OUTPUT_FOLDER"
    exit 2
}
file mkdir $output

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# clock to flag at each corner, transistors and model
set corners {tt ss_cold ff_hot sf_cold fs_hot}
set found [dict create]
foreach line [lrange [split [string trim [slurp $values_csv]] \n] 1 end] {
    lassign [csv::split $line] row where value
    if {$row in {clk_to_flag model_clk_to_flag} && $where in $corners} {
        dict set found $row $where $value
    }
}
set text "# corner macro model (ns), from $values_csv\n"
foreach corner $corners {
    foreach row {clk_to_flag model_clk_to_flag} {
        if {![dict exists $found $row $corner]} {
            puts stderr "figures: $values_csv has no $row at $corner"
            exit 1
        }
    }
    append text "$corner [dict get $found clk_to_flag $corner] [dict get $found model_clk_to_flag $corner]\n"
}
set fh [open [file join $output clk_to_flag.dat] w]
puts -nonewline $fh $text
close $fh

# the power bench's ledger: a word's share of a random search by VDDML branch at tt
set figures [dict create]
foreach line [split [slurp $power_log] \n] {
    if {[regexp {^(ml_[a-z]+_fj) = ([-0-9.eE+]+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
set fh [open [file join $output energy.dat] w]
puts $fh "# branch fJ, from $power_log"
foreach {name label} {ml_preb_fj "PREB drivers" ml_replica_fj "replica row" ml_ref_fj "REF generator" ml_rows_fj "word rows"} {
    if {![dict exists $figures $name]} {
        puts stderr "figures: $power_log has no $name"
        exit 1
    }
    puts $fh [format "\"%s\" %.1f" $label [dict get $figures $name]]
}
close $fh
