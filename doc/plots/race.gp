# Race on the farthest NOR bit after two searches that charged VG (hazard bench, tt)
# gnuplot -c doc/plots/race.gp HAZARD_DAT OUTPUT_PNG
set terminal png size 900,480
set output ARG2
set title "Word 15: miss with VG charged, then race on bit 15 (extracted rows, tt)"
set xlabel "time (ns)"
set ylabel "V"
set xrange [66.5:77]
set yrange [-0.1:2.3]
set grid
set key outside right
plot ARG1 every ::1 using ($1*1e9):2 with lines title "CLK", \
     ARG1 every ::1 using ($1*1e9):3 with lines title "SAE", \
     ARG1 every ::1 using ($1*1e9):8 with lines lw 2 title "ML", \
     ARG1 every ::1 using ($1*1e9):9 with lines lw 2 title "REF", \
     ARG1 every ::1 using ($1*1e9):10 with lines title "M2", \
     ARG1 every ::1 using ($1*1e9):11 with lines title "VG", \
     ARG1 every ::1 using ($1*1e9):6 with lines title "MATCH15"
