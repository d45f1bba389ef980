# ----------------------------------------------------------------------------
# zt.gp: channel closed-loop transimpedance at four corners
# ----------------------------------------------------------------------------
# Makes doc/channel_zt.png from the zt bench (extracted core) through
# make plots; data, output, corners and stamp are given with -e.

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output
colors = "#000000 #1f4e9a #c0392b #2e8b3a"

set title "Channel transimpedance, source 1 kOhm || 2 pF, 0.5 pF loads, extracted OTA"
set logscale x
set xrange [1e4:1e9]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "transimpedance (dBOhm)"
set yrange [30:80]
set grid xtics mxtics ytics
set key bottom left font ",8" samplen 2
set arrow 1 from 1e6, graph 0 to 1e6, graph 1 nohead dt 2 lc rgb "#808080"
set arrow 2 from 5e6, graph 0 to 5e6, graph 1 nohead dt 2 lc rgb "#808080"
set label 1 "1 MHz" at 1e6, graph 0.06 offset 0.5,0 font ",8" tc rgb "#606060"
set label 2 "5 MHz" at 5e6, graph 0.06 offset 0.5,0 font ",8" tc rgb "#606060"
set label 3 stamp at screen 0.99, 0.02 right font ",7" tc rgb "#808080"
plot for [i=1:words(corners)] data index i-1 using 1:2 with lines lw 1.5 \
     lc rgb word(colors, i) title word(corners, i)
