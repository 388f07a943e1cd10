# Model plots: gnuplot -e "which='harmonics'; data='...'; output='...'" scripts/plot_model.gp

set terminal pngcairo size 800,500 font ",10"
set output output
set datafile missing "?"
set grid
set key outside right top

if (which eq 'harmonics') {
    set title "hamlet-fold model, f_{LO} 0.7 GHz, IF 35 MHz, tone at IF - k f_{LO}"
    set xlabel "harmonic k"
    set ylabel "dB"
    set xrange [-31:31]
    set yrange [-40:25]
    plot data using 1:2 with linespoints pt 7 ps 0.5 title "|H_k| path 1, tt", \
         data using 1:3 with lines dt 2 title "|H_k| path 1, slow", \
         data using 1:4 with lines dt 3 title "|H_k| path 1, fast", \
         data using 1:5 with impulses lw 3 title "port to output, tt", \
         data using 1:6 with points pt 6 title "port to output, slow", \
         data using 1:7 with points pt 4 title "port to output, fast"
}

if (which eq 'rejection') {
    set title "hamlet-fold model, tone on harmonic k against the wanted tone (k = -15), no RF filtering"
    set xlabel "RF (GHz)"
    set ylabel "rejection (dB)"
    plot data using 1:5 with linespoints title "k = -3, tt", \
         data using 1:6 with linespoints title "k = -9, tt", \
         data using 1:7 with linespoints title "k = -21, tt", \
         data using 1:8 with linespoints title "k = -27, tt", \
         data using 1:13 with lines dt 2 title "k = -9, slow", \
         data using 1:20 with lines dt 3 title "k = -9, fast"
}
