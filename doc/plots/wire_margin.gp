# Margin of each binding row at its worst corner, wire = 1 and wire = 2
#
# From the repository root:
#   make wire2

if (!exists("data")) data = 'build/plots/wire_margin.dat'
if (!exists("output")) output = 'doc/plots/wire_margin.png'

set terminal png size 760,440
set output output
set title "Binding rows, worst corner, schematic with estimated wire loads" noenhanced
set ylabel "Margin (% of the limit)"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics rotate by -40 noenhanced
set grid ytics
set key bottom left
set yrange [*<0:*]

plot data using 2:xtic(1) title "wire = 1", \
     data using 3 title "wire = 2"
