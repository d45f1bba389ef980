# ----------------------------------------------------------------------------
# trim.gp: the trim bench's three trims at typical
# ----------------------------------------------------------------------------
# Makes doc/trim.png from the trim bench (logic through d_cosim) through
# make plots; data, output and stamp are given with -e.

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output

set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.86
set xrange [0:9.1]
set grid xtics ytics
set format x ""

# ---- output ----
set tmargin at screen 0.93
set bmargin at screen 0.56
set title "Offset trim at typ: as drawn, then +40 mV and -40 mV planted"
set ylabel "v(outp,outn) (mV)"
set ytics 50
plot data using ($1*1e6):($2*1e3) with lines lw 1.2 lc rgb "#1f4e9a" notitle

# ---- code ----
unset title
set tmargin at screen 0.54
set bmargin at screen 0.30
set ylabel "DAC code"
set yrange [0:63]
set ytics 16
plot data using ($1*1e6):3 with steps lw 1.2 lc rgb "#000000" notitle

# ---- reset and done ----
set tmargin at screen 0.28
set bmargin at screen 0.11
set format x "%g"
set xlabel "time (us)" offset 0,0.5
set ylabel "logic"
set yrange [-0.2:1.3]
set ytics ("0" 0, "1" 1)
set key outside right top vertical font ",8" samplen 2
set label 1 stamp at screen 0.99, 0.02 right font ",7" tc rgb "#808080"
plot data using ($1*1e6):5 with lines lw 1.2 dt 2 lc rgb "#808080" title "rst_n", \
     data using ($1*1e6):4 with lines lw 1.2 lc rgb "#c0392b" title "done"
unset multiplot
