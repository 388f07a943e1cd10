# Supply-ripple rejection at each corner
load "scripts/plots/common.gp"
set title "Rejection of 20 mV pp supply ripple at 100 MHz, centred on vdd"
set ylabel "rejection (dB)"
set style fill solid 0.6
set boxwidth 0.5
set yrange [0:*]
set key top right
plot data using 0:3:xtic(1) with boxes notitle, \
     30 with lines dashtype 2 linecolor "black" title "row minimum"
