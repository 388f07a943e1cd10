# S11 at the band ends and centre at each corner
load "scripts/plots/common.gp"
set title "S11 at rf\\_in, clock running, extracted core"
set xlabel "RF (GHz)"
set ylabel "S11 (dB)"
set key outside right top
set xrange [8.8:12.3]
set yrange [-35:0]
at(corner) = (strcol(1) eq corner && strcol(4) eq "ok") ? column(3) : NaN
plot data using 2:(at("tt")) with linespoints pt 7 title "tt", \
     data using 2:(at("slow")) with linespoints pt 5 title "slow", \
     data using 2:(at("fast")) with linespoints pt 9 title "fast", \
     -10 with lines dashtype 2 linecolor "black" title "row maximum"
