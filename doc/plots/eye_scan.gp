# Eye-scan maps from the logic's scan in the model's long runs
#
# From the repository root:
#   make eye-scan-plot

if (!exists("prefix")) prefix = 'build/plots/eye_scan'
if (!exists("output")) output = 'doc/plots/eye_scan.png'

set terminal png size 900,760
set output output
set multiplot layout 2,2 title "Eye scan in the middle of the 10^7-bit runs (model with rx_top, 192 cycles of 16 UI a cell)" noenhanced

set xlabel "PI offset from the loop's code (UI)"
set ylabel "E (DAC code)"
set cblabel "log2 of disagreeing UIs, plus 1"
set cbrange [0:12]
set palette defined (0 "white", 1 "#c6dbef", 4 "#6baed6", 8 "#2171b5", 12 "#08306b")
set xrange [-0.52:0.5]
set xtics 0.25

# Draw one map with its base code read from the file's first line
map(corner, eye) = sprintf("%s_%s_%s.map", prefix, corner, eye)
base(file) = real(system(sprintf("awk 'NR == 1 { print $2 }' %s", file)))

do for [corner in "tt ss"] {
    do for [eye in "upper lower"] {
        file = map(corner, eye)
        b = base(file)
        set yrange [b - 0.5:b + 31.5]
        set title sprintf("%s, %s eye (%s ppm)", corner, eye, eye eq "upper" ? "+200" : "-200") noenhanced
        plot file matrix skip 1 using (($1 - 16) / 32.0):($2 + b):3 with image notitle
    }
}
unset multiplot
