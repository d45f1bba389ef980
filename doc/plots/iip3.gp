# ----------------------------------------------------------------------------
# iip3.gp: the model's two-tone record and its intercepts
# ----------------------------------------------------------------------------
# Makes doc/iip3.png from runs/iip3.csv through make plots; data, output,
# corners, fund_offsets, im3_offsets, intercepts, xrange, yrange and stamp
# are given with -e.

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output
colors = "#000000 #1f4e9a #c0392b #2e8b3a #8e44ad #d35400"
n = words(corners)

set title "Two-tone IIP3 of the Verilog-A model (runs/iip3.csv)"
set xlabel "input, each tone a side (dB re 1 uA peak)"
set ylabel "output (dBV)"
eval "set xrange [" . xrange . "]"
eval "set yrange [" . yrange . "]"
set grid xtics ytics
set key top left font ",8" samplen 2 spacing 1

# ---- record and fits ----
# Points are the record, filled for the fundamental and open for IM3; the
# thin lines have slopes 1 and 3 and meet at the intercept (cross).
set label 1 stamp at screen 0.99, 0.02 right font ",7" tc rgb "#808080"
plot for [i=1:n] data index i-1 using 1:2 with points pt 7 ps 0.7 \
         lc rgb word(colors, i) title word(corners, i), \
     for [i=1:n] data index i-1 using 1:3 with points pt 6 ps 0.7 \
         lc rgb word(colors, i) notitle, \
     for [i=1:n] x + word(fund_offsets, i) with lines lw 0.8 \
         lc rgb word(colors, i) notitle, \
     for [i=1:n] 3*x + word(im3_offsets, i) with lines lw 0.8 dt 2 \
         lc rgb word(colors, i) notitle, \
     for [i=1:n] '+' using (word(intercepts, i) + 0):(word(intercepts, i) + word(fund_offsets, i)) \
         every ::0::0 with points pt 2 ps 1.5 lw 1.5 lc rgb word(colors, i) notitle, \
     NaN with points pt 7 ps 0.7 lc rgb "#808080" title "fundamental", \
     NaN with points pt 6 ps 0.7 lc rgb "#808080" title "IM3", \
     NaN with points pt 2 ps 1.5 lw 1.5 lc rgb "#808080" title "intercept"
