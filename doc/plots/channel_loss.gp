# Channel SDD21 against frequency
#
# Run the channel bench first, then from the repository root:
#   gnuplot -e "data='runs/tmp/chan/channel_ac.txt'" doc/plots/channel_loss.gp

if (!exists("data")) data = 'channel_ac.txt'
if (!exists("output")) output = 'doc/plots/channel_loss.png'

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Channel SDD21, victim pair"
set xlabel "Frequency (GHz)"
set ylabel "SDD21 (dB)"
set xrange [0:20]
set yrange [-35:0]
set xtics 2
set ytics 5
set grid
set key off

# Mark the Nyquist frequency
set arrow from 8,-35 to 8,0 nohead dashtype 2 linecolor rgb "gray40"
set label "8 GHz" at 8.2,-2

# The load sees half the open-circuit drive, so SDD21 is 2h
plot data every ::1 using ($1/1e9):(20*log10(2*sqrt($2**2 + $3**2))) with lines linewidth 2 linecolor rgb "#1f5fa8"
