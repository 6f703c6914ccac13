# ------------------------------------------------------------------------------
# loop_gain.gp  loop gain and phase at full and no load
# ------------------------------------------------------------------------------

load "scripts/plots/style.gp"

set title "Loop gain at tt, high range, ESR 20 mOhm (".source.")" noenhanced
set logscale x
set format x "10^{%L}"
set xrange [1:1e9]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set y2label "phase (deg)"
set ytics nomirror
set y2range [-315:45]
set y2tics 45
set key bottom left

plot data."/loop_full_load.dat" using 1:2 with lines lt 1 title "gain, 10 mA", \
     data."/loop_no_load.dat" using 1:2 with lines lt 3 title "gain, no load", \
     data."/loop_full_load.dat" using 1:3 axes x1y2 with lines lt 1 dt 2 title "phase, 10 mA", \
     data."/loop_no_load.dat" using 1:3 axes x1y2 with lines lt 3 dt 2 title "phase, no load"
