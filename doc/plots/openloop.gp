# ----------------------------------------------------------------------------
# openloop.gp: OTA open-loop gain and phase at four corners
# ----------------------------------------------------------------------------
# Makes doc/ota_gain.png from the ota_ol bench (extracted core) through
# make plots; data, output, corners and stamp are given with -e.

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output
colors = "#000000 #1f4e9a #c0392b #2e8b3a"

# ---- gain ----
set multiplot layout 2,1 margins 0.11,0.97,0.1,0.93 spacing 0,0.04
set title "OTA open-loop differential gain and phase, extracted core"
set logscale x
set xrange [1e3:1e10]
set format x ""
set grid xtics mxtics ytics
set ylabel "gain (dB)"
set yrange [-10:60]
set ytics 10
set arrow 1 from 10e6, graph 0 to 10e6, graph 1 nohead dt 2 lc rgb "#808080"
set label 1 "10 MHz" at 10e6, graph 0.92 offset 0.5,0 font ",8" tc rgb "#606060"
set key top right font ",8" samplen 2 spacing 1
plot for [i=1:words(corners)] data index i-1 using 1:2 with lines lw 1.5 \
     lc rgb word(colors, i) title word(corners, i)

# ---- phase ----
unset title
unset label 1
set format x "%.0s%c"
set xlabel "frequency (Hz)" offset 0,0.5
set ylabel "phase (deg)"
set autoscale y
set ytics auto
set label 2 stamp at screen 0.99, 0.02 right font ",7" tc rgb "#808080"
plot for [i=1:words(corners)] data index i-1 using 1:3 with lines lw 1.5 \
     lc rgb word(colors, i) notitle
unset multiplot
