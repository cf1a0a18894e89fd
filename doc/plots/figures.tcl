# Data for the datasheet's bar plots from a sign-off run:
# tclsh doc/plots/figures.tcl VALUES_CSV MODEL_TT_LOG OUTPUT_FOLDER

package require csv
source [file join [file dirname [file normalize [info script]]] .. .. bench model.tcl]

lassign $argv values_csv model_log output
if {$output eq ""} {
    puts stderr "usage: tclsh doc/plots/figures.tcl VALUES_CSV MODEL_TT_LOG OUTPUT_FOLDER"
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

# a word's share of the matchline energy in a random search, from the model bench at tt
set figures [dict create]
foreach line [split [slurp $model_log] \n] {
    if {[regexp {^(e_[a-z0-9]+_fj) = ([-0-9.eE+]+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {e_fixed_fj e_miss0_fj e_miss1_fj e_miss2_fj e_miss3_fj e_race_fj e_match_fj} {
    if {![dict exists $figures $name]} {
        puts stderr "figures: $model_log has no $name"
        exit 1
    }
}
set shares [model::random_word_shares $figures]
set fh [open [file join $output energy.dat] w]
puts $fh "# item fJ, from $model_log"
puts $fh [format "\"PREB, replica, REF\" %.1f" [dict get $shares fixed]]
puts $fh [format "\"row, NAND miss\" %.1f" [dict get $shares miss]]
puts $fh [format "\"row, NAND match\" %.1f" [dict get $shares match]]
close $fh
