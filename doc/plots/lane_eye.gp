# Lane eye at the slicer inputs
#
# After `make lane`, from the repository root:
#   make plots

if (!exists("data")) data = 'build/plots/lane_eye.dat'
if (!exists("output")) output = 'doc/plots/lane_eye.png'

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Slicer input, tt, neighbours switching (schematic, make lane)"
set xlabel "Time within two UI (ps)"
set ylabel "Differential (mV)"
set xrange [0:125]
set xtics 12.5
set grid
set key off

plot data using 1:2 with dots linecolor rgb "#1f5fa8"
