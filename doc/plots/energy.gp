# Matchline energy of one word in a random search: gnuplot -c doc/plots/energy.gp DATA OUTPUT_PNG
set terminal png size 760,380 noenhanced
set output ARG2
set title "VDDML energy per word per random search by branch, tt (power bench)"
set ylabel "fJ"
set style data histograms
set style fill solid 0.7 border -1
set style histogram clustered gap 1
set yrange [0:*]
set grid ytics
unset key
plot ARG1 using 2:xtic(1)
