# Differential output after pd falls
load "scripts/plots/common.gp"
set title "Wake-up, tt, f_{LO} 0.7 GHz"
set xlabel "time after pd falls (ns)"
set ylabel "out\\_p - out\\_n (mV)"
plot data using 1:2 with lines notitle
