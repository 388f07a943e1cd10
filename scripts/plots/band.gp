# Conversion gain over f_LO at each corner
load "scripts/plots/common.gp"
set title "Conversion gain, extracted core"
set xlabel "f_{LO} (GHz), RF = 15.05 f_{LO}"
set ylabel "gain (dB)"
set xrange [0.58:0.82]
set yrange [0:*]
set key outside right top
ok(corner) = (strcol(1) eq corner && strcol(6) eq "ok") ? column(4) : NaN
plot data using 2:(ok("tt")) with linespoints pt 7 title "tt", \
     data using 2:(ok("slow")) with linespoints pt 5 title "slow", \
     data using 2:(ok("fast")) with linespoints pt 9 title "fast", \
     3 with lines dashtype 2 linecolor "black" title "row minimum"
