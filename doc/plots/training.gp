# Training trace on the model
#
# From the repository root:
#   make training-plot

if (!exists("data")) data = 'build/plots/training.dat'
if (!exists("output")) output = 'doc/plots/training.png'

set terminal png size 720,440
set output output
set title "Training at tt, +200 ppm (model, tests/cases/model_tt.params)" noenhanced
set xlabel "Time (us)"
set ylabel "DAC code"
set y2label "Phase, unwrapped (PI codes)"
set ytics nomirror
set y2tics
set yrange [-64:64]
set grid
set key bottom right

plot data using 1:3 with lines linewidth 2 title "E+", \
     data using 1:4 with lines linewidth 2 title "E-", \
     data using 1:5 with lines linewidth 2 title "D", \
     data using 1:6 axes x1y2 with lines title "phase"
