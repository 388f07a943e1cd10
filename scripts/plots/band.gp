# Conversion gain over f_LO at each corner
load "scripts/plots/common.gp"
set title "Conversion gain, extracted core"
set xlabel "f_{LO} (GHz)"
set ylabel "gain (dB)"
set x2label "RF = 15.05 f_{LO} (GHz)"
set x2tics
set link x2 via 15.05*x inverse x/15.05
ok(corner) = (strcol(1) eq corner && strcol(6) eq "ok") ? column(4) : NaN
plot data using 2:(ok("tt")) with linespoints pt 7 title "tt", \
     data using 2:(ok("slow")) with linespoints pt 5 title "slow", \
     data using 2:(ok("fast")) with linespoints pt 9 title "fast", \
     3 with lines dashtype 2 linecolor "black" title "row minimum"
