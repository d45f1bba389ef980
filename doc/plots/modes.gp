# ----------------------------------------------------------------------------
# modes.gp: channel transimpedance in the three bandwidth modes
# ----------------------------------------------------------------------------
# Makes doc/modes_zt.png from the zt bench at typ (extracted OTA) through
# make plots; data, output, modes and stamp are given with -e.

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output
colors = "#000000 #1f4e9a #c0392b"

set title "Channel transimpedance at typ in each mode, source 1 kOhm || 2 pF, 0.5 pF loads"
set logscale x
set xrange [1e5:1e9]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "transimpedance (dBOhm)"
set yrange [40:76]
set grid xtics mxtics ytics
set key bottom left font ",8" samplen 2
set arrow 1 from graph 0, first 69.0 to graph 1, first 69.0 nohead dt 2 lc rgb "#808080"
set label 1 "72.0 - 3 dB" at graph 0.02, first 69.6 font ",8" tc rgb "#606060"
set label 3 stamp at screen 0.99, 0.02 right font ",7" tc rgb "#808080"
plot for [i=1:words(modes)] data index i-1 using 1:2 with lines lw 1.5 \
     lc rgb word(colors, i) title word(modes, i)." MHz mode"
