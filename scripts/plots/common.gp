# Shared plot settings
set terminal pngcairo size 640,400 font ",10"
set output image
set datafile separator ","
set grid
set key bottom right
